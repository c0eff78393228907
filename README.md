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
| pushpull | Dynamic push-pull driver at the pass gate. Taps of the amplifier's two feedback devices are compared on two nodes, fbgp's copy against 40/32 and 26/32 of fbgn's, so at rest both output devices are off and the driver draws 0.6 to 1.5 uA. Once the output is 6.2 to 11.7 mV low at DC a pull-down works on the gate, 47 to 228 uA with the output held 20 mV low, and once it is 8.5 to 11.6 mV high a pull-up, 70 to 140 uA held 20 mV high. Drawn, its nodes carry 0.1 to 0.25 pF of wiring, so it lets go 2.7 to 10 us after the error falls under 2 mV; the trips lie beyond the specified step's errors at every corner (pushpull and model benches in the run named under Results; design notes "Push-pull driver at the pass gate" and "Layout of the push-pull driver"). A copy of the limit's sense diode opens the pull-down above 17 to 23 mA of pass current, so the current limit stays in command. It is enabled with the controller. |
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
| ready | dvdd | output | rises 128 clock cycles after the synchronised en, when the output is within 1% of its final value with the specified 1 uF and 0.3 ohm, but not at every corner with 2.2 uF at 10 mA or with a ceramic capacitor at 0.1 mA (datasheet, section Sequencing and power-down) |

rst_n must be held low while vdd and dvdd ramp, because the sequencer counts from the clock alone.

## Layout

Every leaf of the regulator is drawn by a short klayout script in `layout/`, one a block, which places the kit's PCells and routes them by hand-written paths; `layout/common.py` holds what they share. `make layout` writes each block's GDS into build/gds/ and its netlist for simulation into build/pex/: Magic's flat extraction with wiring capacitance, in which the parallel fingers of a device are merged into one device of ng fingers as the schematic writes them (`layout/extract.py`; with the fingers apart ngspice lost the operating point, design note "Operating point with the fingers of the drawn blocks apart"). GDS and netlists are built, never committed, and `doc/layout_*.png` show the seven layouts (`make layout-views`).

| Block | Area | Drawn as | Matching |
|---|---|---|---|
| ea | 23443 um2 | one row of PMOS and one of NMOS about a channel of Metal3 tracks, the zero's 7.35 pF as one 70 by 70 um MIM beside it, with its bottom plate on zc so that the plate's capacitance to the substrate stays off the amplifier's node, and the keeper xmk (0.5 by 50 um) in the vdd row | input pair ABBA; the two follower feedback devices and the output mirrors that copy them C D A B C D D C B A D C, dummies at both ends |
| refctl | 8202 um2 | four rows of taps, cascodes, copies and switches | taps onto both ends of Rf in common centroid, each NMOS copy's fingers either side of its diode (design note "Layout of the reference controller") |
| pass | 7256 um2 | 25 rows of 40 fingers of 1.5 by 0.45 um in one NWell, Metal2 straps for vdd and vout on every row and TopMetal1 trunks, sized for the wake inrush at 85 C | the two sense fingers at the middle of rows 11 and 13, about row 12, the array's centre, each between pass fingers of the same orientation and diffusion ends (design note "Pass device layout") |
| divider | 10853 um2 | the rppd string along one row, the tap steps at its centre and the tree of switches in a row below, centred under the steps | upper and lower units interleaved (upper at positions 0, 3, 4, 7, 8, 11, 12 and 15, lower between), with a dummy unit at each end |
| bias | 12765 um2 | the rppd unit and 11 rsil units of 0.5 by 200 um as straight units in series, the NMOS and PMOS rows and the 10 by 10 um kick capacitor beside the core | xn2's fingers either side of xn1 and xout (design note "Layout of the bias") |
| lvlshift | 776 um2 | one NMOS row and the PMOS devices in a dvdd well and a vdd well, with the 3 by 3 um MIM that lifts the latch with vdd over the vdd row; the regulator places it seven times | none; its default without dvdd rests on the unequal pull-ups of the latch (0.5 by 3 against 0.5 by 10 um) and on that MIM (design note "Level shifter default without dvdd") |
| pushpull | 18957 um2 | ten rows, with the taps in the bottom row towards the amplifier's mirrors | the three taps in common centroid with dummies, and the mirror as one 7 by 7 grid of pairs whose three groups share a centroid (design note "Layout of the push-pull driver") |

The areas are the sign-off's figure CELL.area_um2 in the CI run of commit f86c494, rounded to 1 um2.

The pass device's straps are sized for the wake inrush at 85 C, 54.9 mA (wake_inrush at ff_hot in the CI run of commit b10c07f, schematic pass device), and checked at 61 mA. The least margin against the kit's DC current densities is 1.64 at 54.9 mA, in the TopMetal1 trunks, and the far fingers sit about 23 mV from the ports at the inrush and 4.2 mV at 10 mA (hand estimate, design note "Pass device layout").

The extraction carries wiring capacitance, not wiring resistance. The strap resistance of the pass device is estimated by hand in its design note, and a one-off run of the regulator at tt with the pass device extracted with its resistance is compared there with the capacitance-only netlist.

Each drawn block has its own sign-off, `signoff/NAME.toml`, which takes the corners, paths and options that they share from `signoff/drawn/block.toml`, with DRC in the kit's deck, LVS against the schematic and a row on the block alone at tt, ss_cold and ff_hot, taken from the extraction; the pass device's row has the wiring capacitance and the merged fingers of build/pex/pass.spice. All seven end in SIGNOFF PASS. The rows and areas come from `signoff run` on each on commit 8d1f11f, from the extracted layout:

| Block | Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| ea | transconductance of the mirrors, the plan's 2K/Rd | 68 to 92 uS | 84.5 uS | 78.6 uS | 91.9 uS |
| refctl | standing current in the reference pin, no mismatch | within 100 nA | 48 nA | 43 nA | 58 nA |
| pass | pass current over a sense finger's, the one further from 1000, 10 mA, drains at 1.2 V | 950 to 1050 | 1000.0 | 1000.0 | 1000.1 |
| divider | fb at code 8 with the output at 1.2025 V, half a trim step either way | 598.75 to 601.25 mV | 599.97 mV | 599.98 mV | 599.97 mV |
| bias | bias current into the amplifier's input diode, 50 us after the enable | 1.2 to 2.5 uA | 1.91 uA | 1.65 uA | 2.34 uA |
| lvlshift | distance of both outputs from their rails, dvdd 1.08 V | at most 10 mV | under 0.001 mV | under 0.001 mV | under 0.001 mV |
| pushpull | driver's current at rest in the regulator, 0.1 and 10 mA | at most 2 uA | 1.16 uA | 0.94 uA | 1.54 uA |

Two planted layout faults patch a block's script and rebuild the layouts: ea_pair_cross_drain (`tests/faults/ea_pair_cross_drain.patch`) draws one unit of the input pair onto the other side's drain, and pass_sense_source_on_vout (`tests/faults/pass_sense_source_on_vout.patch`) draws the source strips of both sense fingers on vout instead of vdd; LVS catches both. The planted faults limit_sense_two_fingers, bias_resistor_half_length and pushpull_ratio_below_one patch a schematic and its layout together and rebuild the layouts too.

## Results

The figures below come from `signoff run signoff/paurex.toml` on commit b7b436d, which ended in SIGNOFF PASS in 19.8 minutes on 8 cores. Every block of the regulator was simulated from its extracted layout, the merged netlists above with their wiring capacitance; the sign-off's table names these netlists "configured". Figures from earlier runs that say "extracted core" had the amplifier and the controller extracted and the other blocks as schematics with estimated wire loads. The bench loopterm draws its load through the front end's sink since its operating point was found wrong with an ideal one (design note "Operating point of the loopterm bench"). The corners are tt (3.3 V, 27 C), ss_cold (2.7 V, -40 C, slow resistors and capacitors), ff_hot (3.6 V, 85 C, fast resistors and capacitors) and ff_cold_slowrc (fast devices with slow resistors and capacitors, 3.6 V, -40 C), a crossing of the ranges that the project adds as a corner because the current limit once failed there. Each gives the worst value over the corners that its row covers, the corner where it occurs, and the bench that made it.

| Row | Limit | Worst | Where | Bench |
|---|---|---|---|---|
| Undershoot, 0.1 to 10 mA in 100 ns | at most 40 mV | 5.97 mV | ss_cold | step |
| Overshoot, 10 to 0.1 mA in 100 ns | at most 40 mV | 7.64 mV | ss_cold | step |
| Settling to 1% after the heavy step (stretch) | at most 5 us | 0 us, the output never leaves the 1% band | every corner | step |
| Phase margin at 0.1 mA | at least 45 deg | 73.1 deg | ff_cold_slowrc | loop |
| Phase margin at 10 mA | at least 45 deg | 79.4 deg | ss_cold | loop |
| Adaptive-reference ratio 2K Rf/Rd | at most 0.5 | 0.403 | ss_cold | arc |
| Load regulation, 0.1 to 10 mA | within 0.5 mV/mA | 0.122 mV/mA | ff_hot | loadreg |
| Error after trim, 20 mismatch samples | at most 10 mV | 5.22 mV | tt, sample 5 | trim |
| Error before trim, 20 mismatch samples (stretch) | reported | 1.0 to 12.6 mV | tt | trim |
| Supply rejection at 1 kHz and 10 mA (stretch) | at least 50 dB | 80.9 dB | ff_hot | psrr |
| Output error after wake-up, code 8, 1 mA | within 10 mV at tt, 37.5 mV elsewhere | -0.50 mV at tt, -2.10 mV at ss_cold | tt, ss_cold | wake |
| Enable to within 1% of the final output, 1 mA | at most 150 us | 56.6 us | ff_cold_slowrc | wake |
| Bias current after a slow ramp and an enable toggle | at least 0.5 uA | 1.60 uA | ff_cold_slowrc | startup |
| Quiescent current, no load | at most 60 uA at tt | 48.1 uA (58.3 uA at ff_hot) | tt | idle |
| Power-down current, averaged 280 to 300 us after power-down with the output still charged, rising as the output discharges | at most 1 uA at ff_hot | 0.028 uA | ff_hot | idle |
| Model undershoot against the transistors | at most 15% at tt | 3.65% (5.11 against 5.30 mV) | tt | model |
| Sequencer bench and reset test | no failure, no unknown output | 0 failures, 0 unknowns | RTL, model at tt | sequencer |
| Sequencer flow: route violations, setup and hold slack, 5% derate | none, at least 0 ns | 0, 4.10 ns, 0.134 ns | slow and fast | flow |

The project adds rows of its own for faults found in the reviews and while drawing the core (`doc/design_review.rst`), from the same run:

| Row | Limit | Worst | Where | Bench |
|---|---|---|---|---|
| Phase margin at 0.1 mA, 0.01 and 1 ohm of ESR with 1 and 2.2 uF | at least 45 deg | 64.8 deg | ff_cold_slowrc, 1 uF, 0.01 ohm | loop |
| Phase margin at 10 mA, 0.01 and 1 ohm of ESR with 1 and 2.2 uF | at least 45 deg | 54.2 deg | ss_cold, 2.2 uF, 0.01 ohm | loop |
| Undershoot, 0.1 to 10 mA, 1 uF with 10 mohm | at most 40 mV | 6.72 mV | ss_cold | step |
| Overshoot, 10 to 0.1 mA, 1 uF with 10 mohm | at most 40 mV | 8.58 mV | ss_cold | step |
| Phase margin at 10 mA and 10 mohm, load term removed (stretch) | reported | 58.3 to 65.4 deg | ss_cold, 2.2 uF | loopterm |
| Phase margin at 10 mA and 10 mohm, load term doubled (stretch) | reported | 50.8 to 58.0 deg | ss_cold, 2.2 uF | loopterm |
| Least Vds - Vdsat in the amplifier, at 2.7 and 3.6 V | at least 150 mV | 173 mV | ff_hot, 3.6 V | eaop |
| Load regulation at both supply ends | within 0.5 mV/mA | 0.122 mV/mA | ff_hot, 3.6 V | loadreg |
| Output error from ready onward, 0.1 and 1 mA | within 12 mV | 3.86 mV | ff_hot, 0.1 mA | wake |
| Supply current peak-to-peak while the output ramps from 30% to 70% | at most 3 mA | 0.09 mA | ff_hot | wake |
| ready while vdd ramps with rst_n low | at most 100 mV | 0.005 mV | ff_hot | startup |
| Bias current after its core was held near zero current with the enables high | at least 0.5 uA | 1.60 uA | ff_cold_slowrc | restart |
| Bias current while the restart bench holds its core | at most 0.5 uA | 0.179 uA | ff_hot | restart |
| Power-down current with the amplifier node started at 0 V | at most 1 uA | 0.006 uA | ff_hot | parked |
| Output while vdd rises to 3.6 V without dvdd | at most 50 mV | 0.002 mV | ff_hot | nodvdd |
| Supply current while vdd is up without dvdd | at most 1 uA | 0.048 uA | ff_hot | nodvdd |
| Load at which the output has fallen 1% | at least 20 mA | 33.9 mA | ff_cold_slowrc | onset |
| Supply current peak-to-peak after a resistive step to 10.5 mA | at most 0.5 mA | 0.143 mA | ff_hot | limit |
| Supply current peak-to-peak with a 4 ohm overload on the limit | at most 0.5 mA | under 0.001 mA | ff_cold_slowrc | limit |
| Phase margin of the limit loop at the 4 ohm overload | at least 45 deg | 85.6 deg | ff_cold_slowrc | limit |
| Follower-loop overshoot after a 1 mV step on either input | at most 10% | 0.089% | ss_cold | fvf |
| Follower-loop swings across the final value | none | none | every corner | fvf |
| Error before trim, every one of 20 mismatch samples | at most 30 mV | 12.6 mV | tt, sample 9 | trim |
| Adaptive-reference ratio, every one of 20 mismatch samples | at most 0.5 | 0.429 | tt, sample 10 | arc |
| Output error at 10 mA after one plain DC sweep of an ideal load | within 37.5 mV | -4.90 mV | ss_cold | dcsweep |
| Thermal noise of one rppd and one rsil resistor over 4kTR | 0.9 to 1.1 | 1.000 | every corner | rnoise |
| Model undershoot against the transistors, 1 to 10 mA | at most 15% | 7.37% | ff_hot | model |
| Model overshoot against the transistors, 10 to 0.1 mA | at most 15% | 6.23% | ff_hot | model |
| Model undershoot against the transistors at every corner (stretch) | at most 15% | 8.95% | ff_hot | model |
| Reference pin current at 1 mA, 20 mismatch samples (stretch aim) | within 100 nA | -350 to 619 nA, 13 outside | tt | refpin |
| Amplifier gain before the adaptive reference (stretch aim) | at least 46 dB | 48.1 dB | ff_cold_slowrc | loadreg |
| Settling to within 1 mV after the heavy step (reported) | no limit | 16.5 us | ff_hot | step |
| Output noise density at 1 kHz, 0.1 and 10 mA (reported) | no limit | 573 nV/sqrt(Hz) at tt, 540 to 594 over the corners | ff_hot | noise |
| Output noise from 10 Hz to 100 kHz, 0.1 and 10 mA (reported) | no limit | 71.9 and 78.2 uV at tt, 68.0 to 81.3 over the corners | ff_hot, 10 mA | noise |
| Lowest supply at 10 mA with the output within 1% of its value at 2.7 V (reported) | no limit | 1.68 V at tt, 1.54 to 1.84 V | ss_cold | dropout |
| Dropout at that supply (reported) | no limit | 466 mV at tt, 325 to 631 mV | ss_cold | dropout |
| Push-pull driver's current at rest, 0.1 and 10 mA | at most 2 uA | 1.53 uA | ff_hot | pushpull |
| Push-pull output gate drive at the loop bench's operating points | at most 0.3 V | 0.073 V | ff_hot | loop |
| The same, every one of 20 mismatch samples | at most 0.3 V | 0.082 V | tt, sample 14 | drive |
| Undershoot with 10 mohm, both techniques held off less both on | at least 0 | 2.13 mV | ff_hot | techniques |
| Push-pull current held 20 mV off, pull-down and pull-up (stretch aim) | at least 100 uA | 46.9 uA and 70.2 uA | ff_hot and ss_cold | pushpull |
| Push-pull current 10 mV off, pull-down and pull-up (stretch aim) | at least 100 uA | under 0.06 uA | every corner | pushpull |
| Push-pull release after the error falls from 20 to 2 mV (stretch aim) | at most 2 us | 10 us, the bench's whole window, down and up | ss_cold down, ff_cold_slowrc up | pushpull |
| Push-pull trips on a ramp of 0.5 mV/us (reported) | no limit | 13.2 to 18.6 mV low, 15.0 to 18.5 mV high | ss_cold low, ff_cold_slowrc high | pushpull |
| Undershoot taken off by both techniques (stretch aim) | at least 31% | 24.7%, 31.6 to 47.4% elsewhere | ff_hot, 10 mohm | techniques |
| Model undershoot and overshoot against the transistors with 10 mohm (stretch) | at most 15% | 12.6% and 7.52% | ff_hot | model |

The loop has a zero of its own at the amplifier node, which follows the pass device's transconductance (design note "Compensation for any output capacitor"), so both loads keep at least 45 degrees at every corner for an ESR from 0.01 to 1 ohm with 1 uF and with 2.2 uF (`doc/esr.rst`, `make esr` on commit 7b72b4e, extracted core). The least margin there is 54.95 degrees, at 10 mA with 2.2 uF and 0.01 ohm at ss_cold, and 54.15 degrees with every block extracted (loop, in that run). The crossover at 10 mA lies near 210 kHz with the specified capacitor (loop at tt), against 0.8 MHz before the zero, so the step settles to within 1 mV in 14 to 17 us instead of 0.7 us, while the undershoot rises from 4.6 to 6.0 mV at worst. The controller now removes about half of the undershoot: with it disabled the undershoot is 9.60 mV at tt, 11.18 mV at ss_cold and 8.66 mV at ff_hot, against 5.20, 5.98 and 5.19 mV with it enabled (stepctl, `make datasheet` on commit 7b72b4e, extracted core). The controller's load term costs 3.7 to 5.4 degrees of the 10 mA margin with 10 mohm (loopterm against loop). The extraction of the pass device carries wiring capacitance and no resistance. A one-off run at tt with the sign-off's own extraction with resistance of the pass device raised the loop's margins by 0.2 to 4 degrees, since the straps act as a little more ESR, and lowered the limit loop's from 85.9 to 84.4 degrees (design note "Pass device layout").

The push-pull driver at the pass gate stays off through the specified step at every corner, because its trips lie at 6.2 to 11.7 mV of output error low and 8.5 to 11.6 mV high at DC (model bench) and at 13.2 to 18.6 mV low and 15.0 to 18.5 mV high on the pushpull bench's ramp of 0.5 mV/us. With trips near 7 mV it took turns with the amplifier on the gate at ss_cold and slowed the settling from 14 to 22 us (design note "Push-pull driver at the pass gate"). Drawn, its nodes carry 0.1 to 0.25 pF of wiring against the 5 fF estimated for the schematic, while only the mirror's imbalance of about 75 nA discharges them, so the driver lets go 2.7 to 10 us after the error falls under 2 mV, against 0.6 to 1.9 us as a schematic, and the trips on the ramp moved out by 3 to 5 mV (design note "Layout of the push-pull driver", open item pushpull-release). It is then too slow to act within a fast step: with a 0.1 to 25 mA step and the controller held off, 22 to 23 mV of undershoot, it moves the undershoot by no more than 4 uV at tt and ss_cold (a copy of the techniques deck run by hand, same note). The comparison of the two techniques at every corner with 0.3 ohm and 10 mohm (techniques, table in the datasheet) shows the controller taking 24.7 to 47.4% off the undershoot, against the reference design's 31%, and the load regulation from 0.30 to 0.33 mV/mA down to 0.11 to 0.12 mV/mA, while the driver moves no figure by more than 5 uV or 0.03 us. Where the output error does reach its trips, it works: near dropout it takes the gate further down than the amplifier's driver can, so the dropout at 10 mA is 631 mV at ss_cold, against 774 mV without the driver in a scratch copy run with the schematic driver (dropout, design note "Push-pull driver at the pass gate"). The plan's 100 uA at 10 mV of error therefore holds at no corner, which signoff/pending lists.

The current limit folds back with the output and, in regulation, lets the output fall 1% at 44.5 mA at tt and 33.9 mA at ff_cold_slowrc (onset). The push-pull driver's pull-down opens above 17 to 23 mA of pass current, so the limit keeps these figures with the driver enabled. Without that cut the onset moved to 124 mA at tt (design review, finding R34). The wake-up inrush peaks at the end of the output ramp, once the foldback is in: 44.5 mA at tt, 39.4 mA at ss_cold, 54.6 mA at ff_hot and 33.9 mA at ff_cold_slowrc (wake_inrush, with the driver in the regulator and enabled with the controller after the ramp). The pass device's straps are sized for 54.9 mA. Above 18 to 32 mA of pass current a switch opens the zero, so the ramp lands within 3.9 mV of the final output by ready at 0.1 mA. The bias resistor is rppd in series with rsil, which holds the bias current flat over temperature (design note "Quiescent current at 85 C"), so the quiescent current stays under 60 uA at every corner. The extracted blocks give their devices other names and order than the schematics, so the 20 trim and mismatch samples of this run are other draws than those of earlier runs. The short bench of each block at four crossings of the ranges is in `doc/crossings.rst` (`make crossings` on commit 7b72b4e, extracted core, before the push-pull driver), and every row held there. It has not been run again since the driver was added and the other blocks were drawn. Open items, with their reasons, are listed in `signoff/pending`, which CI prints.

## Model

`rtl/paurex_model.sv` is a real-number SystemVerilog model of the regulator for chip-level simulation. It steps the equations of the output capacitor with its ESR, the divider, the reference controller (vrefp - vref = a (vrefp - fb) + k ipass + c), the amplifier (gm clipped at its slew currents and lagged by its mirrors, into a node of resistance Ro and capacitance Cn), the amplifier's load-tracking zero, the source-follower driver with its pull-up and pull-down ceiling, and the bias, every 1 ns. The pass device, the current limit and the saturation current of the zero's device xmz enter as tables from DC sweeps, because the pass current grows exponentially at light load (design review, finding R13). The zero adds the voltage across xcz as a state, and its far plate carries its own capacitance to ground. xmz's current into its far plate is its saturation current at the pass gate's source-gate voltage less that at the voltage lowered by its slope factor times the far plate's fall below vdd, so it is in triode near vdd, saturates on the load step and reverses when the far plate rises above vdd. The switch opens the branch while the pass current is above its threshold (design note "The model's load-tracking zero"). The push-pull driver enters as two node states that integrate the error past their trips and turn its pull-down and pull-up on past a knee, with the pull currents from tables against the gate and the permit's cut on the limit's grid (design note "The model's push-pull driver"). The model reads its parameters at time 0 from `+model_params=FILE`.

The model bench (`benches/model.py`, with the block runs in `benches/modelblocks.py`) makes those parameters at each corner from block runs through the sign-off's models and netlists, each block loaded with its next stage, writes them to model_params.txt in its run folder, runs the model in Icarus (`benches/model_step.sv`) and the transistors in ngspice on the same load steps, 0.1 to 10 mA and 1 to 10 mA, and prints the errors and the parameters. The node's Ro, Cn and mirror lag are read with the zero's far plate following the node, so that xcz carries no current in that run, and the zero has runs of its own (design note "Block runs of the model at the cold corner"). The model has no operating point of its own, so it wakes at 10 mA and ramps down to 0.1 mA before the load steps, which leaves the far plate within 12 mV above vdd, where the transistors' operating point has it.

| Figure | tt | ss_cold | ff_hot | ff_cold_slowrc |
|---|---|---|---|---|
| Undershoot error, 0.1 to 10 mA | 3.65% | 2.07% | 8.95% | 2.04% |
| Overshoot error, 10 to 0.1 mA | 5.80% | 4.84% | 6.23% | 5.18% |
| Undershoot error, 1 to 10 mA | 0.79% | 1.34% | 7.37% | 1.12% |
| Undershoot error, 0.1 to 10 mA with 10 mohm | 12.5% | 8.95% | 12.6% | 11.5% |
| Overshoot error, 10 to 0.1 mA with 10 mohm | 6.81% | 5.56% | 7.52% | 6.02% |
| xcz | 7.37 pF | 8.10 pF | 6.64 pF | 8.10 pF |
| Far plate's own capacitance | 48.1 fF | 48.3 fF | 48.1 fF | 48.0 fF |
| Slope factor of xmz | 1.521 | 1.514 | 1.530 | 1.480 |
| Switch threshold | 23.7 mA | 17.8 mA | 32.3 mA | 21.5 mA |
| xmz's conductance at 0.1, 1 and 10 mA (uS) | 0.0404, 0.402, 2.09 | 0.0564, 0.549, 2.59 | 0.0306, 0.314, 1.74 | 0.0182, 0.325, 2.33 |
| Push-pull trips at no pass current, model error (mV) | 8.93, -10.44 | 6.22, -11.64 | 11.69, -10.12 | 6.63, -8.49 |

These come from the model bench in the run named under Results, with every block extracted. The drawn xcz has about 48 fF from its far plate to the substrate, which the model carries (design note "The model's load-tracking zero"); at ff_hot the model still reads 0.48 mV low, which was not traced. With 10 mohm the model's undershoot reads 0.6 to 0.8 mV low at every corner, because its output turns about 0.2 us early without the ESR's drop (design note "The model's push-pull driver"). The push-pull driver stays off in these steps in the model as in the transistors. The keeper xmk, 8.4 to 9.3 Mohm across the switch, is left out. The datasheet gives the model's equations and parameters.

The planted fault bias_resistor_half_length (`tests/faults/bias_resistor_half_length.patch`) draws both parts of the bias resistor at half their length. The beta multiplier then carries about three times its current: the model's slew current rises from 10.0 to 29.5 uA (2.95 times) and its driver ceiling from 10.2 to 31.2 uA (3.05 times), and the quiescent row catches it at 131 uA (`signoff sim` of idle and model at tt on a patched copy of commit 73d459e).

The planted fault pushpull_ratio_below_one (`tests/faults/pushpull_ratio_below_one.patch`) draws the push-pull driver's pull-down comparison with 27 units against the diode's 32, a ratio below 1, so the pull-down conducts with the output in regulation. The row pushpull_rest catches it at every corner, with 13.6 to 156 uA (the sign-off's fault check in the run named under Results, with the driver drawn with 27 units as well).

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

The figures come from the run named under Results (bench flow); `signoff sim signoff/paurex.toml flow` alone took 66 s of wall time on 2 cores on commit 36be4d3. The routed block has 63 cells, 14 of them registers, on a die 94.5 um square, and its clocked paths keep 799 ns of setup slack, most of the period after the 200 ns output delay.

## Use

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with its OSDI models and its Icarus bridge (ivlng), Icarus Verilog, Verilator 5 with a C++ compiler, Python 3 with pytest (and matplotlib for `make datasheet` alone), KLayout with its Python module, Magic and Netgen, OpenROAD and Yosys with OpenROAD-flow-scripts and its ihp-sg13g2 platform under `$FLOW_HOME`, and `signoff`, the sign-off command installed on the design machines. `signoff` judges every row of the specification. Its last line is the verdict, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | builds the sequencer for co-simulation and runs the main job, the wake and step benches at tt, printing their figures |
| `make layout` | draws the seven blocks into build/gds/ and writes their merged extracted netlists into build/pex/ (`make` and `make test` run it first) |
| `make test` | the tests of the measurement and layout code, then `signoff run` on every configuration in signoff/: the whole sign-off of the regulator at every corner, and beside it DRC, LVS and the row of each drawn block (`SIGNOFF_JOBS=3` at a time, each printed whole) |
| `make layout-views` | redraws doc/layout_NAME.png for the seven blocks from the built GDS |
| `make crossings` | the short bench of each block once at four crossings of the ranges, outside CI (`JOBS=2` by default), and the table in `doc/crossings.rst` |
| `make esr` | the loop bench at every corner over nine values of the output capacitor's ESR from 0.01 to 1 ohm with 1 and 2.2 uF, outside CI, and the range that keeps 45 degrees in `doc/esr.rst` |
| `make datasheet` | the datasheet's curves into `doc/datasheet/`, outside CI: the load step with the controller enabled and disabled at tt, ss_cold and ff_hot, and the loop gain, supply rejection, wake-up and output noise at tt; then its tables as `make datasheet-tables` (`python3 datasheet/curves.py --only noise` runs and draws one curve alone) |
| `make spread` | the output spread at tt over the 20 trim seeds, with mismatch on in one group of devices at a time, into `build/spread/` |
| `make datasheet-tables` | the datasheet's tables from the last whole sign-off in build/signoff/paurex (`SIGNOFF_RUN` and `RUN_COMMIT` name another) |
| `make flow` | the sequencer through the OpenROAD flow and its timing at the slow and fast corners, into build/flow, outside CI |

`.ci/run` installs make, Icarus Verilog, Verilator, python3, pytest and the klayout module where they are missing (from Debian or pip), names what it cannot install, prints the open items and runs `make test`. ngspice 45 with its OSDI models and Icarus bridge, KLayout, Magic, Netgen, OpenROAD, Yosys, OpenROAD-flow-scripts, the kit and `signoff` come with the design machines and cannot be installed from a package registry.

The benches are plain ngspice decks in `benches/`. Their figures are computed by `benches/measure.py` from the tables that the decks write, and by `benches/trim.py` for the trim search. The push-pull driver's bench, pushpull, closes the loop at DC alone, so that the gate and the output keep their operating point through the transient, and then holds the output 20 mV and 2 mV off each way and ramps it. The bench drive reads the driver's output gates at the regulator's operating points for the mismatch samples, reaching 10 mA by a DC sweep of the load from 0.1 mA (design note "Operating points that did not converge"), and the bench techniques runs the load step with the controller and the driver each enabled and held off. The sequencer bench, `benches/sequencer.py`, runs a Verilator testbench of the sequencer around the regulator model, whose parameters it takes from block runs at the corner, and the sequencer's reset test in Icarus (design note "Sequencer bench"). Its planted fault, sequencer_bias_with_amp, lets en_bias fall on the same clock edge as en_amp. The rows of the specification are in `signoff/paurex.limits.toml`, a locked copy, and `signoff/paurex.toml` adds the benches and the project's own rows. The decks of the datasheet alone (stepctl, psrrcurve and noisecurve) are added by `datasheet/paurex.toml`, which includes it and which CI never runs. Design notes are in `doc/notes/`, and the review of the plan is in `doc/design_review.rst`.
