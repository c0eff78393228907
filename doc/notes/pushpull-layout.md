# Layout of the push-pull driver

layout/pushpull.py draws the driver in ten rows in the manner of the reference controller, with metal 2 tracks above and below each row, metal 1 stubs to them and metal 3 trunks at the right that carry the port labels. The trips follow the ratios of the three taps and of the mirror units, so both groups are drawn in common centroid.

| Row | Devices |
|---|---|
| taps | xtp1 (A), xtp2 (B) and xtn (C), one 10 by 1.1 um finger of each device either side of the centre, in three diffusions D A, B C C B and A D, where D is a dummy with every terminal on vdd |
| pmos | the cascodes xcp1, xcn and xcp2, xhu, xku1 with xku2, xmp with xmc, and xpr |
| nmos | xld with xlu, xed, xeu, xhd, xhc, xpl, xkd1 with xkd2, xmn and xmd, with ties between the groups |
| mirror | seven rows of seven pairs of 0.5 by 8 um units around a shared drain, with a dummy on vss at each end of every row |

The 49 pairs of the mirror form one grid, symmetric about its centre pair, so the centroids of xnd (16 pairs), xsd (20) and xsu (13) coincide.

| Row of the grid | Pairs |
|---|---|
| 1 and 7 | D N U D U N D |
| 2 and 6 | N U D N D U N |
| 3 and 5 | U D N D N D U |
| 4 | D N D U D N D |

Here N is xnd, D is xsd and U is xsu. The dummies carry no current and are dropped by LVS and by layout/extract.py. The taps lie in the bottom row, and the trunks of fbgp and fbgn run down to the bottom edge, where their pins are, so the block is placed with that edge towards the amplifier's mirrors. The block covers 18,823 um2.

## Latch-up ties

The kit's deck reported LU.b twice at xed and xeu, whose N+ Activ lay more than 20 um from a substrate tie. Ties after xld with xlu and after xpl clear it.

## Current at rest

The row pushpull_rest in signoff/pushpull.toml runs the regulator built from its blocks' schematics around the extracted driver, with its supply and gate pins through probes, the loop closed at DC only and the gate loaded by the pass device and the amplifier's driver, as in the push-pull bench. It takes the mean supply current, and any current that the driver sinks from the gate, from 5 to 9.9 us of a transient at 0.1 and at 10 mA, and keeps the larger. The limit is the plan's budget of 2 uA.

| Corner | Current at rest, extracted (uA) |
|---|---|
| tt | 1.163 |
| ss_cold | 0.944 |
| ff_hot | 1.478 |

These come from `signoff run signoff/pushpull.toml` on commit 62d289b.

## Planted fault

The fault pushpull_ratio_below_one draws xsd with 27 units. In the layout seven of its pairs become dummy pairs and the left dummy of the centre row becomes a unit, so LVS still matches. With the driver extracted, the push-pull bench reads 59.6 uA at rest at tt against the limit of 2 uA (`signoff sim signoff/paurex.toml pushpull --corner tt` on a patched copy of commit 62d289b with the driver's layout listed).
