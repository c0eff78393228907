# Paurex

Paurex is a 1.2 V low-dropout regulator macro on IHP SG13G2 for the analog front end of a capacitive sensor readout. It runs from 2.7 to 3.6 V between -40 and 85 C and drives 0.1 to 10 mA into an external 1 uF capacitor with 0.3 ohm ESR. It powers down between sensor bursts and wakes to a defined ready state under a small sequencer. Its main figure is the undershoot for a 0.1 to 10 mA load step with 100 ns edges, at most 40 mV, reached by adaptive reference control: a current proportional to the error, plus a copy of the load current, flows through a resistor Rf ahead of the amplifier's reference input, so the amplifier drives the pass gate harder during a step.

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
| ea | Transconductance amplifier with cascaded flipped-voltage-follower inputs, gm = 2K/Rd = 80 uS (K 2, Rd 50 k), about 48 dB of gain, a PMOS source-follower driver onto the pass gate, and a current limit near 40 mA from a sense finger of the pass device. en_amp low parks the node and the gate at vdd. |
| refctl | Reference controller. Taps of the amplifier's feedback devices give Ia = (vrefp - fb)2K/Rd, the sense device gives Ic = IL/N (N = 200000), and both enter Rf (5 k) at the vrefp end and leave at the vref end, so the reference pin carries no standing current. 2K Rf/Rd = 0.4. |
| pass | sg13_hv PMOS pass device, 1000 fingers of 1.5 um by 0.45 um, with two single-finger sense devices. |
| divider | rppd string of 240 k with 16 taps around 0.6 V and a tree of NMOS switches gated at vdd swing. Code 0 gives 1.1625 V and code 15 gives 1.2375 V in 5 mV steps. |
| bias | Beta-multiplier bias of 2 uA at tt, with a start-up that fires only while enabled. |
| lvlshift | Level shifter from dvdd logic to vdd swing that resolves to off when dvdd is absent. |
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

## Results

RESULTS_TABLE

## Use

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with its OSDI models and its Icarus bridge (ivlng), Icarus Verilog, Python 3 with pytest, and `signoff`, the sign-off command installed on the design machines. `signoff` judges every row of the specification. Its last line is the verdict, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | builds the sequencer for co-simulation and runs the main job, the wake and step benches at tt, printing their figures |
| `make test` | the tests of the measurement code, then `signoff run signoff/paurex.toml`, the whole sign-off at every corner |

`.ci/run` checks the tools, installs pytest where it is missing, prints the open items and runs `make test`.

The benches are plain ngspice decks in `benches/`. Their figures are computed by `benches/measure.py` from the tables that the decks write, and by `benches/trim.py` for the trim search. The rows of the specification are in `signoff/paurex.limits.toml`, a locked copy, and `signoff/paurex.toml` adds the benches and the project's own rows. Design notes are in `doc/notes/`, and the review of the plan is in `doc/design_review.rst`.
