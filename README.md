# Paurex

Paurex is a 1.2 V low-dropout regulator macro on IHP SG13G2 for the analog front end of a capacitive sensor readout. It runs from 2.7 to 3.6 V between -40 and 85 C and drives 0.1 to 10 mA into an external 1 uF capacitor with 0.3 ohm ESR. It powers down between sensor bursts and wakes to a defined ready state under a small sequencer. Its main figure is the undershoot for a 0.1 to 10 mA load step with 100 ns edges, at most 40 mV, reached by adaptive reference control: a current proportional to the error, plus a copy of the load current, flows through a resistor Rf ahead of the amplifier's reference input, so the amplifier drives the pass gate harder during a step. A dynamic push-pull driver at the pass gate, enabled with the controller, works on errors larger than those of the specified step.

```
 dvdd domain                     vdd domain (sg13_hv devices)
                                                          vdd
 en ──►┌───────────┐ en_bias ┌────────┐  ibias   ┌──────────┐ gate ┌──────────┐
 clk ─►│ sequencer │─LS─────►│  bias  │─────────►│    ea    │─────►│   pass   │──► vout ──┬── 1 uF + 0.3 ohm
 rst_n►│   (SV)    │ en_amp  └────────┘          │ CASFVF   │◄─────│ Mp, Msen,│           │
       │           │─LS──────────────────┬──────►│ + driver │ ilim │ Mlim     │     ┌─────┴─────┐
 ready◄│           │ en_ctl              │  vrefp└──▲────▲──┘      └────┬─────┘     │  divider  │
       └───────────┘─LS──────┐     ┌─────▼─────┐    │    │ fb           │ isen      │ rppd, 16  │
 trim[3:0] ──────────LS x4───┼────►│  refctl   │────┘    └──────────────┼───────────│ taps      │
                             └────►│ Ia + Ic   │◄── fbgp, fbgn (taps)   │           └───────────┘
 vref (0.6 V) ────────────────────►│  in Rf    │◄───────────────────────┘
                                   └───────────┘
```

The regulator is hand-written SPICE, one block a file in `cells/`, and `cells/paurex.spice` only connects the blocks. The sequencer is synthesisable SystemVerilog in `rtl/sequencer.sv` and runs inside ngspice through d_cosim and Icarus Verilog.

| Block | Function |
|---|---|
| ea | Transconductance amplifier with cascaded flipped-voltage-follower inputs, gm = 2K/Rd = 80 uS (K 2, Rd 50 k), 48 to 49 dB of gain over the corners, and a PMOS source-follower driver onto the pass gate. Its input pair, mirrors and feedback devices are built from equal fingers (mirrors 8 by 0.55 um), and Rd is five rppd units of 1 by 37.8 um. A current limit, fed by a sense finger of the pass device, lifts the pass gate directly, so the gate is the one slow pole of its loop, and it folds back with vout: about 32 mA with the output low and 45 mA in regulation at tt. A zero at the node tracks the load: 7.35 pF of MIM in series with a PMOS in triode on the pass gate (xmz), whose conductance follows the pass device's transconductance, so the loop needs no ESR. A switch opens the zero above 18 mA of pass current, so that the wake-up ramp ends fast, and a keeper of 8 to 9 Mohm holds its nodes while it is open. en_amp low parks the node and the gate at vdd. |
| refctl | Reference controller. Taps of the amplifier's feedback devices give Ia = (vrefp - fb)2K/Rd, the sense device gives Ic = IL/N (N = 200000), and both enter Rf (5 k) at the vrefp end and leave at the vref end through taps and copies of the same 8 um finger, each tap behind a PMOS cascode, so the reference pin carries only the difference of the two ends. 2K Rf/Rd = 0.4. |
| pass | sg13_hv PMOS pass device, 1000 fingers of 1.5 um by 0.45 um, with two single-finger sense devices. |
| divider | rppd string of 240 k with 16 taps around 0.6 V and a tree of NMOS switches gated at vdd swing. Code 0 gives 1.1625 V and code 15 gives 1.2375 V in 5 mV steps. |
| bias | Beta-multiplier bias of 1.92 uA at tt. Its resistor is rppd in series with rsil, whose temperature coefficient offsets the devices' mobility, so the current holds within 2% from -40 to 85 C at tt (design note "Quiescent current at 85 C"). Its start-up acts whenever the bias is enabled, so a core with no current starts again at any time, and draws 0.11 to 0.36 uA once the core runs; powered down it draws nothing but leakage. |
| lvlshift | Level shifter from dvdd logic to vdd swing that resolves to off when dvdd is absent. |
| pushpull | Dynamic push-pull driver at the pass gate. Taps of the amplifier's two feedback devices are compared on two nodes, fbgp's copy against 40/32 and 26/32 of fbgn's, so at rest both output devices are off and the driver draws 0.6 to 1.5 uA. Once the output is 8.4 to 15.6 mV low a pull-down of 92 to 282 uA works on the gate, and once it is 11.2 to 15.3 mV high a pull-up of 109 to 268 uA, each letting go within 1.9 us; the trips lie beyond the specified step's errors at every corner (design note "Push-pull driver at the pass gate"). A copy of the limit's sense diode opens the pull-down above 17 to 23 mA of pass current, so the current limit stays in command. It is enabled with the controller. |
| sequencer | Enables the bias at once, the amplifier and pass device after 8 clocks, the controller after 104, and raises ready after 128. en low drops ready at once, then the controller and amplifier, then the bias. |

## Ports

| Port | Domain | Direction | Function |
|---|---|---|---|
| vdd | 2.7 to 3.6 V | supply | regulator supply and pass-device source |
| dvdd | 1.2 V +-10% | supply | sequencer and level-shifter inputs |
| vss | 0 V | ground | common ground |
| vref | 0.6 V | input | reference, loaded only by the controller's current mismatch |
| vout | 1.2 V | output | regulated output, 1 uF external with its ESR |
| en | dvdd | input | asynchronous enable, high to wake |
| rst_n | dvdd | input | the chip's power-on reset, active low, held low until vdd and dvdd are valid |
| clk | dvdd | input | 1 MHz clock |
| trim[3:0] | dvdd | input | static trim code; code 8 (1.2025 V) is the untrimmed default |
| ready | dvdd | output | high once the output is within 1% of its final value |

rst_n must be held low while vdd and dvdd ramp, because the sequencer counts from the clock alone.

## Layout

The amplifier and the reference controller are drawn by two short klayout scripts, `layout/ea.py` and `layout/refctl.py`, which place the kit's PCells and route them by hand-written paths; `layout/common.py` holds what both use. Each block lies in one row of PMOS and one of NMOS about a channel of Metal3 tracks. The amplifier's input pair (ABBA), its two follower feedback devices with the output mirrors that copy them (C D A B C D D C B A D C, with dummies at both ends), and the controller's taps onto both ends of Rf and its NMOS copies are in common centroid. The amplifier's load-tracking zero capacitor (xcz, 7.35 pF) is drawn as one 70 by 70 um MIM beside the block, with its bottom plate on zc, so that the plate's capacitance to the substrate stays off the amplifier's node whenever xmz holds zc. The zero's keeper xmk, a PMOS of 0.5 by 50 um, lies in the same vdd row. The amplifier covers 23443 um2, against 9285 um2 before the zero, mostly for that capacitor and the keeper, and the controller 8024 um2. `make layout` writes build/gds/ea.gds and build/gds/refctl.gds and their netlists for simulation, build/pex/ea.spice and build/pex/refctl.spice: Magic's flat extraction with wiring capacitance, in which the parallel fingers of a device are merged into one device of ng fingers as the schematic writes them (`layout/extract.py`; with the fingers apart ngspice lost the operating point, design note "Operating point with the fingers of the drawn blocks apart"). GDS and netlists are built, never committed. `doc/layout_ea.png` and `doc/layout_refctl.png` show both layouts (`make layout-views`).

Each drawn block has its own sign-off, `signoff/ea.toml` and `signoff/refctl.toml`, with DRC in the kit's deck, LVS against the schematic and a row on the block alone at tt, ss_cold and ff_hot, taken from the extraction. Both end in SIGNOFF PASS. The rows and areas come from `signoff run` on each in `.ci/run` on a clean clone of commit 9bd07f4, from the extracted layout:

| Block | Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| ea | transconductance of the mirrors, the plan's 2K/Rd | 68 to 92 uS | 84.5 uS | 78.6 uS | 91.9 uS |
| refctl | standing current in the reference pin, no mismatch | within 100 nA | 48 nA | 43 nA | 58 nA |

The planted fault ea_pair_cross_drain (`tests/faults/ea_pair_cross_drain.patch`) draws one unit of the input pair onto the other side's drain, and LVS catches it.

## Results

The figures below come from `.ci/run` on a clean clone of commit b10c07f, which ended in SIGNOFF PASS for signoff/ea.toml, signoff/paurex.toml and signoff/refctl.toml in 24.0 minutes on 8 cores. The amplifier and the controller were simulated from their extracted layout (the merged netlists above), and the pass device, divider, bias, level shifters and push-pull driver from the schematic. The corners are tt (3.3 V, 27 C), ss_cold (2.7 V, -40 C, slow resistors and capacitors), ff_hot (3.6 V, 85 C, fast resistors and capacitors) and ff_cold_slowrc (fast devices with slow resistors and capacitors, 3.6 V, -40 C), a crossing of the ranges that the project adds as a corner because the current limit once failed there. Each gives the worst value over the corners that its row covers, the corner where it occurs, and the bench that made it.

| Row | Limit | Worst | Where | Bench |
|---|---|---|---|---|
| Undershoot, 0.1 to 10 mA in 100 ns | at most 40 mV | 5.98 mV | ss_cold | step |
| Overshoot, 10 to 0.1 mA in 100 ns | at most 40 mV | 7.59 mV | ss_cold | step |
| Settling to 1% after the heavy step (stretch) | at most 5 us | 0 us, the output never leaves the 1% band | every corner | step |
| Phase margin at 0.1 mA | at least 45 deg | 73.7 deg | ff_cold_slowrc | loop |
| Phase margin at 10 mA | at least 45 deg | 80.7 deg | ss_cold | loop |
| Adaptive-reference ratio 2K Rf/Rd | at most 0.5 | 0.403 | ss_cold | arc |
| Load regulation, 0.1 to 10 mA | within 0.5 mV/mA | 0.122 mV/mA | ff_hot | loadreg |
| Error after trim, 20 mismatch samples | at most 10 mV | 5.57 mV | tt, sample 19 | trim |
| Error before trim, 20 mismatch samples (stretch) | reported | 1.3 to 17.1 mV | tt | trim |
| Supply rejection at 1 kHz and 10 mA (stretch) | at least 50 dB | 80.9 dB | ff_hot | psrr |
| Output error after wake-up, code 8, 1 mA | within 10 mV at tt, 37.5 mV elsewhere | -0.50 mV at tt, -2.11 mV at ss_cold | tt, ss_cold | wake |
| Enable to within 1% of the final output, 1 mA | at most 150 us | 56.2 us | ff_cold_slowrc | wake |
| Bias current after a slow ramp and an enable toggle | at least 0.5 uA | 1.61 uA | ff_cold_slowrc | startup |
| Quiescent current, no load | at most 60 uA at tt | 48.3 uA (58.5 uA at ff_hot) | tt | idle |
| Power-down current | at most 1 uA at ff_hot | 0.028 uA | ff_hot | idle |
| Model undershoot against the transistors | at most 15% at tt | 2.12% (5.11 against 5.22 mV) | tt | model |
| Sequencer bench and reset test | no failure, no unknown output | 0 failures, 0 unknowns | RTL, model at tt | sequencer |
| Sequencer flow: route violations, setup and hold slack, 5% derate | none, at least 0 ns | 0, 4.10 ns, 0.134 ns | slow and fast | flow |

The project adds rows of its own for faults found in the reviews and while drawing the core (`doc/design_review.rst`), from the same run:

| Row | Limit | Worst | Where | Bench |
|---|---|---|---|---|
| Phase margin at 0.1 mA, 0.01 and 1 ohm of ESR with 1 and 2.2 uF | at least 45 deg | 65.3 deg | ff_cold_slowrc, 1 uF, 0.01 ohm | loop |
| Phase margin at 10 mA, 0.01 and 1 ohm of ESR with 1 and 2.2 uF | at least 45 deg | 54.8 deg | ss_cold, 2.2 uF, 0.01 ohm | loop |
| Undershoot, 0.1 to 10 mA, 1 uF with 10 mohm | at most 40 mV | 6.62 mV | ss_cold | step |
| Overshoot, 10 to 0.1 mA, 1 uF with 10 mohm | at most 40 mV | 8.49 mV | ss_cold | step |
| Phase margin at 10 mA and 10 mohm, load term removed (stretch) | reported | 58.9 to 66.7 deg | ss_cold, 2.2 uF | loopterm |
| Phase margin at 10 mA and 10 mohm, load term doubled (stretch) | reported | 51.4 to 59.3 deg | ss_cold, 2.2 uF | loopterm |
| Least Vds - Vdsat in the amplifier, at 2.7 and 3.6 V | at least 150 mV | 173 mV | ff_hot, 3.6 V | eaop |
| Load regulation at both supply ends | within 0.5 mV/mA | 0.122 mV/mA | ff_hot, 3.6 V | loadreg |
| Output error from ready onward, 0.1 and 1 mA | within 12 mV | 2.41 mV | ff_hot, 0.1 mA | wake |
| Supply current peak-to-peak while the output ramps from 30% to 70% | at most 3 mA | 0.10 mA | ff_hot | wake |
| ready while vdd ramps with rst_n low | at most 100 mV | 0.005 mV | ff_hot | startup |
| Bias current after its core was held near zero current with the enables high | at least 0.5 uA | 1.61 uA | ff_cold_slowrc | restart |
| Bias current while the restart bench holds its core | at most 0.5 uA | 0.179 uA | ff_hot | restart |
| Power-down current with the amplifier node started at 0 V | at most 1 uA | 0.006 uA | ff_hot | parked |
| Output while vdd rises to 3.6 V without dvdd | at most 50 mV | 0.002 mV | ff_hot | nodvdd |
| Supply current while vdd is up without dvdd | at most 1 uA | 0.046 uA | ff_hot | nodvdd |
| Load at which the output has fallen 1% | at least 20 mA | 34.0 mA | ff_cold_slowrc | onset |
| Supply current peak-to-peak after a resistive step to 10.5 mA | at most 0.5 mA | 0.144 mA | ff_hot | limit |
| Supply current peak-to-peak with a 4 ohm overload on the limit | at most 0.5 mA | under 0.001 mA | ff_cold_slowrc | limit |
| Phase margin of the limit loop at the 4 ohm overload | at least 45 deg | 85.4 deg | ff_cold_slowrc | limit |
| Follower-loop overshoot after a 1 mV step on either input | at most 10% | 0.11% | ss_cold | fvf |
| Follower-loop swings across the final value | none | none | every corner | fvf |
| Error before trim, every one of 20 mismatch samples | at most 30 mV | 17.1 mV | tt, sample 14 | trim |
| Adaptive-reference ratio, every one of 20 mismatch samples | at most 0.5 | 0.417 | tt, sample 7 | arc |
| Output error at 10 mA after one plain DC sweep of an ideal load | within 37.5 mV | -4.91 mV | ss_cold | dcsweep |
| Thermal noise of one rppd and one rsil resistor over 4kTR | 0.9 to 1.1 | 1.000 | every corner | rnoise |
| Model undershoot against the transistors, 1 to 10 mA | at most 15% | 5.00% | ff_hot | model |
| Model overshoot against the transistors, 10 to 0.1 mA | at most 15% | 5.82% | ff_hot | model |
| Model undershoot against the transistors at every corner (stretch) | at most 15% | 8.16% | ff_hot | model |
| Reference pin current at 1 mA, 20 mismatch samples (stretch aim) | within 100 nA | -341 to 402 nA, 11 outside | tt | refpin |
| Amplifier gain before the adaptive reference (stretch aim) | at least 46 dB | 48.1 dB | ff_cold_slowrc | loadreg |
| Settling to within 1 mV after the heavy step (reported) | no limit | 16.5 us | ff_hot | step |
| Output noise density at 1 kHz, 0.1 and 10 mA (reported) | no limit | 574 nV/sqrt(Hz) at tt, 541 to 596 over the corners | ff_hot | noise |
| Output noise from 10 Hz to 100 kHz, 0.1 and 10 mA (reported) | no limit | 71.8 and 78.3 uV at tt, 68.0 to 81.4 over the corners | ff_hot, 10 mA | noise |
| Lowest supply at 10 mA with the output within 1% of its value at 2.7 V (reported) | no limit | 1.68 V at tt, 1.54 to 1.84 V | ss_cold | dropout |
| Dropout at that supply (reported) | no limit | 467 mV at tt, 326 to 632 mV | ss_cold | dropout |
| Push-pull driver's current at rest, 0.1 and 10 mA | at most 2 uA | 1.54 uA | ff_hot | pushpull |
| Push-pull output gate drive at the loop bench's operating points | at most 0.3 V | 0.073 V | ff_hot | loop |
| The same, every one of 20 mismatch samples | at most 0.3 V | 0.111 V | tt, sample 10 | drive |
| Undershoot with 10 mohm, both techniques held off less both on | at least 0 | 2.26 mV | ff_hot | techniques |
| Push-pull current held 20 mV off, pull-down and pull-up (stretch aim) | at least 100 uA | 92.1 uA and 109 uA | ff_hot | pushpull |
| Push-pull current 10 mV off, pull-down and pull-up (stretch aim) | at least 100 uA | 121 uA pull-down at ss_cold, 14.8 uA at ff_cold_slowrc, under 0.04 uA elsewhere | tt | pushpull |
| Push-pull release after the error falls from 20 to 2 mV (stretch aim) | at most 2 us | 1.41 us down, 1.91 us up | ff_cold_slowrc | pushpull |
| Push-pull trips (reported) | no limit | 8.4 to 15.0 mV low, 11.2 to 15.2 mV high | ss_cold low, ff_cold_slowrc high | pushpull |
| Undershoot taken off by both techniques (stretch aim) | at least 31% | 26.0%, 32.8 to 47.4% elsewhere | ff_hot, 10 mohm | techniques |
| Model undershoot and overshoot against the transistors with 10 mohm (stretch) | at most 15% | 11.9% and 6.89% | ff_hot | model |

The loop has a zero of its own at the amplifier node, which follows the pass device's transconductance (design note "Compensation for any output capacitor"), so both loads keep at least 45 degrees at every corner for an ESR from 0.01 to 1 ohm with 1 uF and with 2.2 uF (`doc/esr.rst`, `make esr` on commit 7b72b4e, extracted core). The least margin there is 54.95 degrees, at 10 mA with 2.2 uF and 0.01 ohm at ss_cold. The crossover at 10 mA lies near 210 kHz with the specified capacitor (loop at tt), against 0.8 MHz before the zero, so the step settles to within 1 mV in 14 to 17 us instead of 0.7 us, while the undershoot rises from 4.6 to 6.0 mV at worst. The controller now removes about half of the undershoot: with it disabled the undershoot is 9.60 mV at tt, 11.18 mV at ss_cold and 8.66 mV at ff_hot, against 5.20, 5.98 and 5.19 mV with it enabled (stepctl, `make datasheet` on commit 7b72b4e, extracted core). The controller's load term costs 4 to 5 degrees of the 10 mA margin with 10 mohm (loopterm).

The push-pull driver at the pass gate stays off through the specified step at every corner, because its trips lie at 8.4 to 15.0 mV of output error low and 11.2 to 15.2 mV high (pushpull). With trips near 7 mV it took turns with the amplifier on the gate at ss_cold and slowed the settling from 14 to 22 us (design note "Push-pull driver at the pass gate"). The comparison of the two techniques at every corner with 0.3 ohm and 10 mohm (techniques, table in the datasheet) shows the controller taking 26.0 to 47.4% off the undershoot, against the reference design's 31%, and the load regulation from 0.30 to 0.33 mV/mA down to 0.11 to 0.12 mV/mA, while the driver moves no figure by more than 5 uV or 0.09 us. Where the output error does reach its trips, it works: near dropout it takes the gate further down than the amplifier's driver can, so the dropout at 10 mA is 632 mV at ss_cold against 774 mV without it (dropout, against a scratch copy without the driver, design note "Push-pull driver at the pass gate"). The plan's 100 uA at 10 mV of error therefore holds only for the pull-down at ss_cold, which signoff/pending lists.

The current limit folds back with the output and, in regulation, lets the output fall 1% at 44.7 mA at tt and 34.0 mA at ff_cold_slowrc (onset). The push-pull driver's pull-down opens above 17 to 23 mA of pass current, so the limit keeps these figures with the driver enabled. Without that cut the onset moved to 124 mA at tt (design review, finding R34). The wake-up inrush peaks at the end of the output ramp, once the foldback is in: 44.8 mA at tt, 39.5 mA at ss_cold, 54.9 mA at ff_hot and 34.1 mA at ff_cold_slowrc (wake_inrush, with the driver in the regulator and enabled with the controller after the ramp). Above 18 to 32 mA of pass current a switch opens the zero, so the ramp lands within 2.4 mV of the final output by ready at 0.1 mA. The bias resistor is rppd in series with rsil, which holds the bias current flat over temperature (design note "Quiescent current at 85 C"), so the quiescent current stays under 60 uA at every corner. The push-pull driver's devices stand before the divider in the netlist and shifted the divider's mismatch draws, so the 20 trim samples of this run are other draws than those of earlier runs. The short bench of each block at four crossings of the ranges is in `doc/crossings.rst` (`make crossings` on commit 7b72b4e, extracted core, before the push-pull driver), and every row held there. It has not been run again since the driver was added. Open items, with their reasons, are listed in `signoff/pending`, which CI prints.

## Model

`rtl/paurex_model.sv` is a real-number SystemVerilog model of the regulator for chip-level simulation. It steps the equations of the output capacitor with its ESR, the divider, the reference controller (vrefp - vref = a (vrefp - fb) + k ipass + c), the amplifier (gm clipped at its slew currents and lagged by its mirrors, into a node of resistance Ro and capacitance Cn), the amplifier's load-tracking zero, the source-follower driver with its pull-up and pull-down ceiling, and the bias, every 1 ns. The pass device, the current limit and the saturation current of the zero's device xmz enter as tables from DC sweeps, because the pass current grows exponentially at light load (design review, finding R13). The zero adds the voltage across xcz as a state, and its far plate carries its own capacitance to ground. xmz's current into its far plate is its saturation current at the pass gate's source-gate voltage less that at the voltage lowered by its slope factor times the far plate's fall below vdd, so it is in triode near vdd, saturates on the load step and reverses when the far plate rises above vdd. The switch opens the branch while the pass current is above its threshold (design note "The model's load-tracking zero"). The push-pull driver enters as two node states that integrate the error past their trips and turn its pull-down and pull-up on past a knee, with the pull currents from tables against the gate and the permit's cut on the limit's grid (design note "The model's push-pull driver"). The model reads its parameters at time 0 from `+model_params=FILE`.

The model bench (`benches/model.py`, with the block runs in `benches/modelblocks.py`) makes those parameters at each corner from block runs through the sign-off's models and netlists, each block loaded with its next stage, writes them to model_params.txt in its run folder, runs the model in Icarus (`benches/model_step.sv`) and the transistors in ngspice on the same load steps, 0.1 to 10 mA and 1 to 10 mA, and prints the errors and the parameters. The node's Ro, Cn and mirror lag are read with the zero's far plate following the node, so that xcz carries no current in that run, and the zero has runs of its own (design note "Block runs of the model at the cold corner"). The model has no operating point of its own, so it wakes at 10 mA and ramps down to 0.1 mA before the load steps, which leaves the far plate within 12 mV above vdd, where the transistors' operating point has it.

| Figure | tt | ss_cold | ff_hot | ff_cold_slowrc |
|---|---|---|---|---|
| Undershoot error, 0.1 to 10 mA | 2.12% | 2.09% | 8.16% | 2.04% |
| Overshoot error, 10 to 0.1 mA | 5.38% | 4.44% | 5.82% | 4.76% |
| Undershoot error, 1 to 10 mA | 0.80% | 1.35% | 5.00% | 1.13% |
| Undershoot error, 0.1 to 10 mA with 10 mohm | 11.6% | 7.49% | 11.9% | 10.5% |
| Overshoot error, 10 to 0.1 mA with 10 mohm | 6.18% | 4.99% | 6.89% | 5.42% |
| xcz | 7.37 pF | 8.10 pF | 6.64 pF | 8.10 pF |
| Far plate's own capacitance | 48.1 fF | 48.3 fF | 48.1 fF | 48.0 fF |
| Slope factor of xmz | 1.521 | 1.514 | 1.530 | 1.480 |
| Switch threshold | 23.9 mA | 17.9 mA | 32.4 mA | 21.5 mA |
| xmz's conductance at 0.1, 1 and 10 mA (uS) | 0.0404, 0.402, 2.09 | 0.0564, 0.549, 2.59 | 0.0306, 0.314, 1.74 | 0.0182, 0.325, 2.33 |
| Push-pull trips at no pass current, model error (mV) | 8.96, -10.48 | 6.25, -11.67 | 11.75, -10.16 | 6.65, -8.51 |

These come from the model bench in the CI run named under Results, with the amplifier and the controller extracted. The drawn xcz has about 48 fF from its far plate to the substrate, which the model carries (design note "The model's load-tracking zero"); at ff_hot the model still reads 0.43 mV low, which was not traced. With 10 mohm the model's undershoot reads 0.5 to 0.8 mV low at every corner, because its output turns about 0.2 us early without the ESR's drop (design note "The model's push-pull driver"). The push-pull driver stays off in these steps in the model as in the transistors. The keeper xmk, 8.4 to 9.3 Mohm across the switch, is left out. The datasheet gives the model's equations and parameters.

The planted fault bias_resistor_half_length (`tests/faults/bias_resistor_half_length.patch`) draws both parts of the bias resistor at half their length. The beta multiplier then carries about three times its current: the model's slew current rises from 10.0 to 29.5 uA (2.95 times) and its driver ceiling from 10.2 to 31.2 uA (3.05 times), and the quiescent row catches it at 131 uA (`signoff sim` of idle and model at tt on a patched copy of commit 73d459e).

The planted fault pushpull_ratio_below_one (`tests/faults/pushpull_ratio_below_one.patch`) draws the push-pull driver's pull-down comparison with 27 units against the diode's 32, a ratio below 1, so the pull-down conducts with the output in regulation. The row pushpull_rest catches it at every corner, with 13.6 to 156 uA (the sign-off's fault check in the CI run named under Results).

## Datasheet

`doc/datasheet.rst` describes the macro as a reference manual: design, pins, operating conditions, electrical characteristics, curves, sequencing, the production trim procedure, application notes on the output capacitor, and how to start a DC or AC analysis of the macro. Its tables of characteristics and trim samples are generated from a sign-off run by `datasheet/characteristics.py` (`make datasheet-tables`), its curves in `doc/datasheet/` by `datasheet/curves.py` (`make datasheet`), and the ESR range in `doc/esr.rst` by `datasheet/esr.py` (`make esr`), each page naming the run and commit that made it.

## Sequencer flow

The sequencer (module `sequencer`, without its co-simulation wrapper) goes through the kit's stock OpenROAD-flow-scripts flow, with its design configuration and constraints in `flow/`. The clock clk runs at 1 MHz. The flow repairs timing at two Liberty corners of dvdd, slow (1.08 V, 125 C) and fast (1.32 V, -40 C), with a hold margin of 0.1 ns, and the constraints derate every cell and net delay by 5% (0.95 early, 1.05 late). en and rst_n are asynchronous to clk, and every register that they release loads its cleared value at the next edge, except the synchroniser's first stage, so their release needs no timing against clk. In place of setup and recovery checks they carry a 5 ns bound on their delay inside the block, and they have no hold or removal check. ready and the three enables leave with an output delay of 200 ns into 20 fF.

`flow/flow.py` runs the flow and then times the final routed design once for each corner, in an OpenROAD session that loads only that corner's Liberty, the same constraints and parasitics extracted by OpenRCX with the platform's rules, scaled by 1.11 at slow and 0.89 at fast. It prints the detailed router's violation count after its last pass, which must match its DRC report, and the worst setup and hold slack over both corners. It is the command bench flow, and `make flow` runs it into build/flow.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Detailed-route violations | none | 0 | final route |
| Setup slack, slow and fast, 5% derate | at least 0 | 4.10 ns | slow, rst_n to the counter's reset pins against the 5 ns bound |
| Hold slack, slow and fast, 5% derate | at least 0 | 0.134 ns | fast, en_sync to en_amp |

The figures come from the CI run named under Results (bench flow); `signoff sim signoff/paurex.toml flow` alone took 66 s of wall time on 2 cores on commit 36be4d3. The routed block has 63 cells, 14 of them registers, on a die 94.5 um square, and its clocked paths keep 799 ns of setup slack, most of the period after the 200 ns output delay.

## Use

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with its OSDI models and its Icarus bridge (ivlng), Icarus Verilog, Verilator 5 with a C++ compiler, Python 3 with pytest (and matplotlib for `make datasheet` alone), KLayout with its Python module, Magic and Netgen, OpenROAD and Yosys with OpenROAD-flow-scripts and its ihp-sg13g2 platform under `$FLOW_HOME`, and `signoff`, the sign-off command installed on the design machines. `signoff` judges every row of the specification. Its last line is the verdict, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | builds the sequencer for co-simulation and runs the main job, the wake and step benches at tt, printing their figures |
| `make layout` | draws the amplifier and the controller into build/gds/ and writes their merged extracted netlists into build/pex/ (`make` and `make test` run it first) |
| `make test` | the tests of the measurement and layout code, then `signoff run` on signoff/ea.toml, signoff/paurex.toml and signoff/refctl.toml: DRC, LVS and the row of each drawn block, and the whole sign-off of the regulator at every corner |
| `make layout-views` | redraws doc/layout_ea.png and doc/layout_refctl.png from the built GDS |
| `make crossings` | the short bench of each block once at four crossings of the ranges, outside CI (`JOBS=2` by default), and the table in `doc/crossings.rst` |
| `make esr` | the loop bench at every corner over nine values of the output capacitor's ESR from 0.01 to 1 ohm with 1 and 2.2 uF, outside CI, and the range that keeps 45 degrees in `doc/esr.rst` |
| `make datasheet` | the datasheet's curves into `doc/datasheet/`, outside CI: the load step with the controller enabled and disabled at tt, ss_cold and ff_hot, and the loop gain, supply rejection, wake-up and output noise at tt; then its tables as `make datasheet-tables` (`python3 datasheet/curves.py --only noise` runs and draws one curve alone) |
| `make spread` | the output spread at tt over the 20 trim seeds, with mismatch on in one group of devices at a time, into `build/spread/` |
| `make datasheet-tables` | the datasheet's tables from the last whole sign-off in build/signoff/paurex (`SIGNOFF_RUN` and `RUN_COMMIT` name another) |
| `make flow` | the sequencer through the OpenROAD flow and its timing at the slow and fast corners, into build/flow, outside CI |

`.ci/run` installs make, Icarus Verilog, Verilator, python3, pytest and the klayout module where they are missing (from Debian or pip), names what it cannot install, prints the open items and runs `make test`. ngspice 45 with its OSDI models and Icarus bridge, KLayout, Magic, Netgen, OpenROAD, Yosys, OpenROAD-flow-scripts, the kit and `signoff` come with the design machines and cannot be installed from a package registry.

The benches are plain ngspice decks in `benches/`. Their figures are computed by `benches/measure.py` from the tables that the decks write, and by `benches/trim.py` for the trim search. The push-pull driver's bench, pushpull, closes the loop at DC alone, so that the gate and the output keep their operating point through the transient, and then holds the output 20 mV and 2 mV off each way and ramps it. The bench drive reads the driver's output gates at the regulator's operating points for the mismatch samples, and the bench techniques runs the load step with the controller and the driver each enabled and held off. The sequencer bench, `benches/sequencer.py`, runs a Verilator testbench of the sequencer around the regulator model, whose parameters it takes from block runs at the corner, and the sequencer's reset test in Icarus (design note "Sequencer bench"). Its planted fault, sequencer_bias_with_amp, lets en_bias fall on the same clock edge as en_amp. The rows of the specification are in `signoff/paurex.limits.toml`, a locked copy, and `signoff/paurex.toml` adds the benches and the project's own rows. The decks of the datasheet alone (stepctl, psrrcurve and noisecurve) are added by `datasheet/paurex.toml`, which includes it and which CI never runs. Design notes are in `doc/notes/`, and the review of the plan is in `doc/design_review.rst`.
