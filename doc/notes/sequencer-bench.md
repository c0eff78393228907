# Sequencer bench

The sequencer bench (bench sequencer, `benches/sequencer.py`) holds `rtl/sequencer.sv` to the timing of the architecture's sequencer and to the output of the regulator model. It makes the model's parameters from block runs at its corner, builds the Verilator testbench `benches/sequencer_tb.sv` around the sequencer and `rtl/paurex_model.sv`, and runs the Icarus reset test `benches/sequencer_reset.sv`. It prints failures (row sequencer_bench) and reset_unknowns (row sequencer_reset), both at tt. The bench exits with an error when a build or run fails, or when a count is missing, printed twice, garbled, or differs from the number of failure or unknown lines printed.

## Timing

The clock runs at 1 MHz with rising edges at 0.5 us and every microsecond after. en changes only between edges, and a change within 10 ns of a rising edge stops the bench, because the count of edges would then be a race. Edges are counted from the change of en, or from the release of rst_n.

| Event | Rising edge |
|---|---|
| en_bias rises | third after en rises (two synchroniser flops, then the registered enable) |
| en_amp rises | 8 after en_bias |
| en_ctl rises | 104 after en_bias |
| ready rises | 128 after en_bias |
| ready falls | none, at the same instant as en |
| en_ctl and en_amp fall | first after en falls |
| en_bias falls | second after en falls, or the first if en_amp was still low |

Every transition of the four outputs is compared with this list, exactly, and a failure is dated at the first transition where the two part.

## Cases

The load is a 1 mA sink that needs some output voltage to run (1 mA times tanh(vout/50 mV)), as in the wake bench, with vref at 0.6 V and code 8. Verilator starts every variable from a random value (seed 7), and rst_n falls at 100 ns so that the asynchronous reset sees an edge.

| Case | Held to |
|---|---|
| vdd ramped from 0 to 3.3 V in 50 us with en high and rst_n low, held 20 us more | no output rises and vout stays under 50 mV while rst_n is low, then the full sequence after the release |
| 1 ms enabled after the first wake | the final value, which must move by less than 0.02% in the last 100 us |
| en low for 1.5 ms, then a new wake from near 0 V | power-down order and the full sequence |
| low pulses on en while ready: 300 ns between edges, 400 ns across an edge, 2.5 us and 20 us | ready falls with en and rises only after a full new sequence |
| en falling 4, 60 and 120 clocks into a sequence, low for 1.3 us, 300 ns and 2.3 us | the sequence starts again with its full counts |

At every rise of ready, vout must lie within 1% of the final value. From each fall of en to the next rise of en_amp, vout must not rise by 12 mV or more.

The model sets the pass gate to vdd in the step in which en_amp falls, whatever its bias does, so an en_bias that fell before en_amp would not raise the model's output. The hazard of design review case R14 is therefore covered by the order check, and the output check only confirms that nothing else raises the output.

## Reset test

Three sequencers run in Icarus, with en low, en high, and en rising 20 clocks after the release. rst_n and en stay unknown until 1.2 us with the clock running, and then rst_n falls, because Icarus resets on an edge only (design note "Limits of the sequencer co-simulation"). The outputs are sampled 1 ns after rst_n falls, at five falling clock edges in reset, and at 150 falling edges after the release. reset_unknowns counts the pairs of case and output that were unknown or high-impedance at any sample. A copy of the sequencer whose reset misses en_ctl gives 3 (`tests/test_sequencer.py`).

## Results

`signoff sim signoff/paurex.toml sequencer --corner tt` gave the following, with the model's parameters from the extracted amplifier and controller and the other blocks' schematics.

| Figure | Value |
|---|---|
| failures | 0 |
| reset_unknowns | 0 |
| vout at each of the nine rises of ready | 1.19972 V |
| final vout, 1 ms after ready | 1.19972 V |
| largest rise of vout after en fell | 0.000 mV |
| largest vout while rst_n was low | 0.000 mV |

The planted fault sequencer_bias_with_amp (`tests/faults/sequencer_bias_with_amp.patch`), which lets en_bias fall with en_amp, gave 10 failures, one at every power-down in which en_amp was up. The run takes about 53 s: 25 s of block runs, 24 s to build the Verilator testbench on one job, and under 2 s of simulation. Only Verilator 5.046 has been run. From that version on, the bench adds `--no-sched-zero-delay`, because its delays are all non-zero but not constant.
