# Pass device layout

`layout/pass.py` draws the pass device xmp and its two sense fingers xmsen and xmlim as 25 rows of 40 pmosHV fingers of 1.5 by 0.45 um, 4.6 um apart, in one NWell at vdd. Under each row lies a strip of ntap1 that ties the well and joins the row's source strips. A ring of ptap1 on vss surrounds the well. The block covers 59.3 by 122.3 um, 7256 um2.

| Net | Drawn as |
|---|---|
| gate | a Metal1 bus above every row, joined at both row ends by a Metal1 trunk, the two trunks joined over the top by a Metal2 bar that carries the port |
| vdd | a Metal2 strap under every row, on Via1 cuts to the well tie, fed at the left end from a TopMetal1 trunk whose top end is the port |
| vout | a Metal2 strap over every row, on two Via1 cuts a drain strip, leaving at the right end into a TopMetal1 trunk whose bottom end is the port |
| isen, ilim | a Metal3 line from the sense drain up (isen) or down (ilim) to the block's edge |
| vss | the substrate ring |

vout leaves the block at that one port, where the divider's top joins it in the macro. vdd enters each row at the opposite end from where vout leaves it, and the vdd port lies at the top while the vout port lies at the bottom, so every finger sees about the same length of strap in total.

## Sense fingers

xmsen lies at the middle of row 13 and xmlim at the middle of row 11, symmetric about row 12, the centre of the array. Each is a PCell of one finger between two pass fingers that are PCells of one finger too, with a diffusion break of 0.3 um on either side, all three with the source on the left. A sense finger therefore has its own drain, the same orientation as its neighbours and the same diffusion ends. The rest of each sense row is two PCells of 19 fingers. No dummy device is drawn.

## Straps

The straps are sized for the wake inrush at 85 C, 54.9 mA (wake_inrush at ff_hot in the CI run of commit b10c07f, schematic), and checked against 61 mA as well. The rules are the DC current densities of the kit's tech LEF, which are averages and hold a peak with room to spare. A row carries 1/25 of the current and a strip the share of two fingers.

| Path | Drawn | Capacity | Margin at 54.9 mA | Margin at 61 mA |
|---|---|---|---|---|
| Metal1 strips and source stubs | 0.28 um at 1 mA/um | 0.28 mA a strip | 2.5 | 2.3 |
| Via1 | two cuts a strip at 0.4 mA | 0.8 mA a strip | 7.3 | 6.6 |
| Metal2 row straps | 2 um at 2 mA/um | 4 mA a row | 1.82 | 1.64 |
| Via2 to Via4 at a row end | 24 cuts a level at 0.4 mA | 9.6 mA a row | 4.4 | 3.9 |
| TopVia1 at a row end | 6 cuts at 1.4 mA | 8.4 mA a row | 3.8 | 3.4 |
| TopMetal1 trunks | 6 um at 15 mA/um | 90 mA | 1.64 | 1.48 |

The extraction carries capacitance only, so the strap resistance is estimated by hand from the kit's sheet and cut resistances (TopMetal1 0.021, Metal2 0.103 and Metal1 0.135 ohm/sq, 4 ohm a TopVia1, 20 ohm a Via1 to Via4 cut and 22 ohm a contact). From either port to the far fingers, the bottom row's right end for vdd and the top row's left end for vout, the trunk has 0.40 ohm, the vias at the row end 3.2 ohm and the row strap 2.3 ohm, and a strip's vias, stub and contacts add 16 ohm for its two fingers. The far fingers then sit 23 mV below the vdd port at 54.9 mA (25.7 mV at 61 mA) and 4.2 mV at 10 mA, and as far above the vout port.

The sense ratio depends on the sources alone, because every drain is in saturation. At 10 mA the source of xmlim lies 0.28 mV and that of xmsen 0.12 mV below the mean of the pass fingers' sources, mostly from the trunk. With a finger's gm/Id of 4.72 /V at tt, 5.07 at ss_cold and 4.44 at ff_hot (`signoff sim signoff/pass.toml ratio` on commit 4c3a188, extracted layout), this raises the two ratios by about 0.13% and 0.06%. The wiring drops are thus far below the row's limits.

## Sense ratio row

The row pass_sense_ratio in `signoff/pass.toml` sets the gate through 1 k from a source that is swept below vdd, holds the three drains at 1.2 V, and reads both ratios where the pass current is 10 mA. Its figure is the ratio that lies further from 1000, and its limits are 950 to 1050.

The limits come from what the two users of the sense current can bear. The current limit's onset in regulation must stay at least 20 mA and is 34.0 mA at its worst corner (onset at ff_cold_slowrc in the CI run of commit b10c07f), so it can lose 41% before the row fails, and a ratio 5% low moves it by about 5%. The controller's load term keeps at least 45 degrees both removed and doubled (loopterm in the same run), and its copies already divide by 72 to 86 instead of the 200 of W/L (design note "Load-sense division"). A bound of 5% leaves most of the onset's margin to the random mismatch of the single finger and of the limit's own mirrors, which this row does not simulate, and still catches a finger drawn too many or too few, which moves a ratio by 50% or 100%.

| Corner | ratio, xmsen | ratio, xmlim |
|---|---|---|
| tt | 1000.0 | 1000.0 |
| ss_cold | 1000.0 | 1000.0 |
| ff_hot | 1000.1 | 1000.1 |

These come from `signoff sim signoff/pass.toml ratio` on commit 4c3a188, extracted layout.

## Wiring capacitance

| Between | Extracted | Schematic estimate |
|---|---|---|
| gate and vdd | 326 fF | none |
| gate and vout | 89 fF | none |
| gate and vss | 20 fF | 150 fF |
| vout and vdd | 437 fF | none |
| vout and vss | 44 fF | 300 fF |

The extracted values come from `make layout` on commit 4c3a188. The gate bus runs under the next row's vdd strap, and the vout strap covers the fingers, which gives most of the gate's capacitance to vdd and vout. The gate therefore carries about 430 fF of wiring against the estimate's 150 fF, on top of the device's own 2.5 pF.

In the regulator at tt the drawn device moves the loop and limit figures as follows. The schematic column is `signoff sim signoff/paurex.toml loop step onset limit wake --corner tt -j 2` on commit c203797, with the estimates, and the extracted column the same command on commit 4c3a188 with a [[cell]] entry for pass added to the configuration.

| Figure | Schematic | Extracted |
|---|---|---|
| Phase margin at 0.1 mA, 1 uF, 0.3 ohm | 76.2 deg | 76.1 deg |
| Phase margin at 10 mA, 1 uF, 0.3 ohm | 83.2 deg | 82.9 deg |
| Phase margin at 0.1 mA, 1 uF, 0.01 ohm | 68.8 deg | 68.7 deg |
| Phase margin at 10 mA, 1 uF, 0.01 ohm | 61.5 deg | 61.2 deg |
| Phase margin at 10 mA, 2.2 uF, 0.01 ohm | 58.1 deg | 58.0 deg |
| Phase margin at 10 mA, 1 uF, 1 ohm | 111.4 deg | 110.6 deg |
| Undershoot, 0.1 to 10 mA | 5.22 mV | 5.23 mV |
| Overshoot, 10 to 0.1 mA | 6.89 mV | 6.91 mV |
| Onset of the current limit | 44.7 mA | 44.7 mA |
| Current held by the 4 ohm overload | 32.0 mA | 32.0 mA |
| Phase margin of the limit loop | 85.7 deg | 86.0 deg |
| Crossover of the limit loop | 2.03 MHz | 1.85 MHz |
| Wake-up inrush | 44.8 mA | 44.7 mA |
| Enable to within 1% of the final output | 45.8 us | 45.9 us |

The limit loop's crossover falls by 9%, as expected from its one slow pole at the gate, whose capacitance grows from about 2.65 to 2.93 pF. The other figures in the table move by less than 1 degree or 1%. The output error from ready onward at 0.1 mA grows from 0.04 to 0.22 mV, against its limit of 12 mV.

## Strap and gate resistance

build/pex/pass.spice, which the regulator's sign-off simulates, carries the wiring capacitance alone. The sign-off can instead extract the drawn device with its resistance (`parasitics = "rc"`), which keeps the 1000 fingers apart and adds 9839 resistors. On a copy of commit e97cb9a with that setting for pass, its own row read 999.62 to 999.67 against 1000.0 to 1000.1 (`signoff run signoff/pass.toml`), and the regulator at tt moved as follows (`signoff sim signoff/paurex.toml loop step onset limit --corner tt`, every other block extracted with capacitance).

| Figure at tt | Capacitance only | With resistance |
|---|---|---|
| Phase margin at 0.1 mA, 1 uF, 0.3 ohm | 75.7 deg | 75.9 deg |
| Phase margin at 10 mA, 1 uF, 0.3 ohm | 81.8 deg | 82.4 deg |
| Phase margin at 10 mA, 1 uF, 0.01 ohm | 60.1 deg | 61.0 deg |
| Phase margin at 10 mA, 2.2 uF, 0.01 ohm | 57.4 deg | 57.6 deg |
| Phase margin at 10 mA, 1 uF, 1 ohm | 107.6 deg | 111.6 deg |
| Undershoot, 0.1 to 10 mA | 5.30 mV | 5.29 mV |
| Overshoot, 10 to 0.1 mA | 6.94 mV | 6.95 mV |
| Onset of the current limit | 44.5 mA | 44.5 mA |
| Current held by the 4 ohm overload | 31.9 mA | 31.6 mA |
| Phase margin of the limit loop | 85.9 deg | 84.4 deg |
| Crossover of the limit loop | 1.84 MHz | 2.48 MHz |

The capacitance-only column is the same benches in `signoff run signoff/paurex.toml` on commit b7b436d. The strap resistance in series with vout acts as a little more ESR and adds up to 4 degrees to the output loop. The gate bus's resistance hides part of the gate's capacitance from the limit loop at high frequency, which raises its crossover and takes 1.5 degrees of its margin. Every figure stays far from its limit. With resistance the loop bench took about 15 minutes a point against one, and the step bench with 10 mohm was stopped unfinished after more than 20 minutes, so the sign-off keeps the capacitance-only netlist and this table stands for the resistance.

## Planted fault

The planted fault pass_sense_source_on_vout (`tests/faults/pass_sense_source_on_vout.patch`) draws the source strip of each sense finger on vout instead of vdd. LVS catches it, because vdd then lacks two source connections that vout has instead.

## First-cut DRC errors

The first draft of the script, before commit 4c3a188, gave three kinds of error in the kit's deck (`signoff run signoff/pass.toml --only drc`).

| Rule | Places | Cause | Fix |
|---|---|---|---|
| pSD.b | 4 | the four ptap1 strips of the ring were separate PCells 0.3 um apart, so their pSD lay closer than 0.31 um at the corners | a pSD box over each side strip reaches into the corners |
| V1.c1 | 4 | the well tie began at the row's left edge, so its Metal1 ended 0.025 um from the via cuts of the first source strip of each sense row | the tie extends 0.5 um past both row ends |
| TV1.d | 6 | the TopMetal1 trunks ended 0.185 um from the TopVia1 cuts of the last row at their far ends | the trunks extend 0.65 um further |
