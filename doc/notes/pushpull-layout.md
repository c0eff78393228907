# Layout of the push-pull driver

layout/pushpull.py draws the driver in ten rows in the manner of the reference controller, with metal 2 tracks above and below each row, metal 1 stubs to them and metal 3 trunks at the right that carry the port labels. The trips follow the ratios of the three taps and of the mirror units, so both groups are drawn in common centroid.

| Row | Devices |
|---|---|
| taps | xtp1 (A), xtp2 (B) and xtn (C), one 10 by 1.1 um finger of each device either side of the centre, in three diffusions D A, B C C B and A D, where D is a dummy with every terminal on vdd |
| pmos | the cascodes xcp1, xcn and xcp2, xhu, xku1 with xku2, xmp with xmc, and xpr |
| nmos | xld with xlu, xed, xeu, xhd, xhc, xpl, xkd1 with xkd2, xmn and xmd, with ties between the groups |
| mirror | seven rows of seven pairs of 0.5 by 8 um units around a shared drain, with a dummy on vss at each end of every row and a substrate tie along it |

The 49 pairs of the mirror form one grid, symmetric about its centre pair, so the centroids of xnd (16 pairs), xsd (20) and xsu (13) coincide.

| Row of the grid | Pairs |
|---|---|
| 1 and 7 | D N U D U N D |
| 2 and 6 | N U D N D U N |
| 3 and 5 | U D N D N D U |
| 4 | D N D U D N D |

Here N is xnd, D is xsd and U is xsu. The dummies carry no current and are dropped by LVS and by layout/extract.py. The taps lie in the bottom row, and the trunks of fbgp and fbgn run down to the bottom edge, where their pins are, so the block is placed with that edge towards the amplifier's mirrors. The block covers 18,957 um2 (signoff run signoff/pushpull.toml at commit 370f989).

## Latch-up ties

Ties after xld with xlu and after xpl keep the N+ Activ of xed and xeu within 20 um of a substrate tie (LU.b). Each mirror row is one diffusion 134 um long, so a ptap1 strip 0.5 um wide runs along it in the gap above its top vss track, joined to that track by metal 1 and a Via1 every 10 um; the kit's deck, which judges a diffusion by its nearest part, passes the row without it (design note "Substrate ties within 20 um").

## Current at rest

The row pushpull_rest in signoff/pushpull.toml runs the regulator built from its blocks' schematics around the extracted driver, with its supply and gate pins through probes, the loop closed at DC only and the gate loaded by the pass device and the amplifier's driver, as in the push-pull bench. It takes the mean supply current, and any current that the driver sinks from the gate, from 5 to 9.9 us of a transient at 0.1 and at 10 mA, and keeps the larger. The limit is the plan's budget of 2 uA.

| Corner | Current at rest, extracted (uA) |
|---|---|
| tt | 1.163 |
| ss_cold | 0.943 |
| ff_hot | 1.543 |

These come from `signoff run signoff/pushpull.toml` on commit 8d1f11f.

## Planted fault

The fault pushpull_ratio_below_one draws xsd with 27 units. In the layout seven of its pairs become dummy pairs and the left dummy of the centre row becomes a unit, so LVS still matches. With the driver extracted, the push-pull bench reads 59.6 uA at rest at tt against the limit of 2 uA (`signoff sim signoff/paurex.toml pushpull --corner tt` on a patched copy of commit 62d289b with the driver's layout listed).

## Release and trips with the drawn wiring

With every block extracted, the push-pull bench finds the driver several times slower than its schematic. The schematic carried 5 fF of estimated wiring on dn, up and nd. The extraction gives 242 fF on dn, 169 fF on usink, 102 fF on up and 67 fF on cp1, which follows dn through xed. dn and usink join the drains of 20 and 13 pairs spread over the whole 7 by 7 grid, and in every mirror row their Metal2 tracks run side by side to the trunks at the right, which gives dn 85 fF to nd and 78 fF to usink.

After the output steps back from 20 to 2 mV, dn is discharged from its clamp only by the mirror's imbalance, a quarter of the 0.37 uA tap current, about 75 nA. The devices on dn add about 50 fF, so the schematic released within 0.6 to 1.4 us, and the drawn wiring multiplies that time by five to seven. On the bench's ramp of 0.5 mV/us the nodes lag by as much, which moves the trips out.

| Figure | Schematic driver | Drawn driver |
|---|---|---|
| Release of the pull-down, 20 to 2 mV | 0.59 to 1.41 us | 2.4 to 9.9 us (the bench reads 10 us, its whole window, at ss_cold and ff_cold_slowrc) |
| Release of the pull-up | 0.85 to 1.91 us | 3.0 to 9.2 us (10 us at ff_cold_slowrc) |
| Trip on the ramp, low | 8.3 to 15.0 mV | 13.2 to 18.6 mV |
| Trip on the ramp, high | 11.2 to 15.2 mV | 15.0 to 18.5 mV |
| Pull-down held 20 mV low | 92 to 282 uA | 47 to 228 uA |
| Pull-up held 20 mV high | 109 to 268 uA | 70 to 140 uA |

The drawn column comes from the push-pull bench in `signoff run signoff/paurex.toml` on commit b7b436d, and the times within the window from its tables. The schematic column is the CI run of commit b10c07f, with tt and ss_cold from `signoff sim signoff/paurex.toml pushpull --corner tt,ss_cold` on a copy of commit e97cb9a with the driver's [[cell]] entry removed, which gave the same figures with the other blocks extracted. The DC trips, which the model reads from a sweep, moved by less than 0.1 mV (6.2 to 11.7 mV low and 8.5 to 11.6 mV high against the model's error, model bench in the same run).

Two schematic trials on copies of commit e97cb9a, run with `signoff sim signoff/paurex.toml pushpull` at the four corners, put NMOS cascodes (xnc, xcd and xcu, 32, 40 and 26 um by 0.5 um, gates on nd) between the grid and nd, dn and usink, so that the grid's wiring lands on the cascodes' sources, and carried the wiring as capacitors.

| Trial | Wiring carried | Release down | Release up |
|---|---|---|---|
| cascodes, the drawn grid's wiring on their sources, dn 40 fF, up 100 fF, cp1 67 fF | as drawn, less the grid on dn and usink | 2.07 us at tt, 3.91 us at ss_cold, over 9 us at ff_cold_slowrc | 2.69, 3.03 and 4.67 us |
| the same with dn 15 fF, up 40 fF, cp1 25 fF, usink 15 fF | a compact routing of the output rows | 1.33 us at tt, 2.47 us at ss_cold, 3.10 us at ff_cold_slowrc | 1.67, 1.89 and 2.89 us |

In both, the driver no longer passed 10 uA on the ramp at ff_hot, since the cascodes' own drains add capacitance and their sources change the mirror's ratio at the trip. At ff_cold_slowrc 2 us allows about 25 fF of wiring on dn, which a node that joins 20 pairs of a common-centroid grid cannot have. A faster release needs more current in the driver's nodes, and the budget of 2 uA at rest, with 1.54 uA taken at ff_hot, leaves no room for it. The release stays open in signoff/pending, with the drawn figures. The specified step never reaches the trips, so the regulator's rows do not depend on the release.

Drawn, the driver is also too slow to act within a fast step beyond the specified one. A copy of the techniques deck with the step raised to 0.1 to 25 mA and 0.3 ohm, run by hand at tt and ss_cold (`signoff sim signoff/paurex.toml techniques` on a copy of commit fbd866a, extracted blocks), gives 11.75 and 13.02 mV of undershoot with both techniques, and the driver moves no figure by more than 5 uV or 0.02 us. With the controller held off the undershoot reaches 22.05 and 23.16 mV, past the trips, and the driver still takes off no more than 4 uV, because the error stays past the trips for a shorter time than the nodes take to swing. As a schematic it took a 20 mA step at ss_cold from 11.23 to 11.00 mV (design note "Push-pull driver at the pass gate"). It still acts on slow errors: near dropout the dropout at 10 mA is 631 mV at ss_cold with the drawn driver (dropout in the run above), against 774 mV before the driver was added (CI run of commit 9bd07f4, extracted core).

## The model's swing run

The model bench reads each node's rate from a step of fb 4 mV past the trip. With the drawn driver the pull-down at ss_cold had reached only 14 uA after the 10 us of that step, so the bench stopped with "the push-pull's swing run does not turn the driver on and off" at ss_cold. The steps now last 30 us, and the pull-down reaches half of its final current 21 us into the step at ss_cold.
