# Layout of the bias

layout/bias.py draws the beta multiplier in three rows in the manner of the reference controller, with metal 2 tracks above and below each row, metal 1 stubs to them and metal 3 trunks at the right that carry the port labels.

| Row | Devices |
|---|---|
| resistor | xr as one straight rppd unit of 0.5 by 74.95 um, then xrs as 11 straight rsil units of 0.5 by 200 um, all laid along x and joined head to head by metal 1 in a serpentine |
| nmos | xn2 as two pairs of 4 by 8 um fingers either side of xn1 and xout, which share a source, with a substrate tie between each two, then xsense, xstart, xclear and xoffn |
| pmos | xp1 and xp2 sharing their source, xoffp and the 200 um long xhold |

The 10 by 10 um kick capacitor xkick lies beside the core at the right, outside the thick-oxide region, with its top plate on en and its bottom plate on kick. The block covers 12,765 um2, most of it the width that xhold and the rsil units need.

## The resistor in the extraction

Magic, with the kit's technology file, extracts every rsil unit as an rsil device of l=0.2m and w=0.5u with its body on vss, and the rppd unit as rppd with l=74.95u, so build/pex/bias.spice holds the right devices and the units sum to the schematic's 2200 um. Each unit adds two heads of 9 ohm (the model's contact resistance, 4.5 ohm um over the width), so the 10 added pairs put 180 ohm on the 69 kohm of the resistor, 0.26%. In ngspice on the kit's model the 2200 um of rsil read 29.63 kohm as one device and 29.81 kohm as 11 units at typical resistors. The bias current falls by the expected 0.4%, from 1.919 uA in the schematic to 1.912 uA in the extraction at tt.

## Units shortened for their heads

The first drawing shortened every rsil unit by the 1.337 um of body that matches a pair of heads, so that the drawn resistance equalled the schematic's. LVS merges the series units and compares their summed length within 1%. The 2186.7 um drawn passed against 2200 um at 0.6%, but the planted fault bias_resistor_half_length, drawn the same way, failed LVS with 1086.7 against 1100 um (1.2%), in `signoff extract signoff/bias.toml bias` on a patched copy of commit 4a6ad26. The units are now drawn at 200 um each, whose sum is the schematic's length, and the heads' 180 ohm is accepted.

## Latch-up tie along xhold

The kit's deck reported LU.a once at xhold: the middle of its 200 um channel lay about 100 um from the nearest well tie. A 196 um ntap1 now runs along the lower edge of the device, tied to the vdd track, and the deck reports no error.

In the nmos row a ptap1 between each two of xn2's halves and xn1 with xout keeps every part of their N+ Activ within 20 um of a substrate tie (LU.b), which the deck, judging a diffusion by its nearest part, does not check (design note "Substrate ties within 20 um").

## Probe of xout

The startup and restart benches read the bias current as @n.xdut.xbias.xout.nsg13_hv_nmos[ids]. In the first extraction xout was named XM9, and ngspice read 0 for the device that it did not find, so the restart bench reported ibias exactly 0. layout/extract.py now gives a merged device the name of the schematic device that has its model, length, total width and nets, where exactly one schematic device does, so xout keeps its name.

## Bias current row

The row bias_current in signoff/bias.toml reads the current into a PMOS diode of the size of the amplifier's input xmb0 (4 by 2 um from vdd), 50 to 60 us after the enables rise through 1 kohm, and requires that it moved by less than 1% over the last 20 us. Its lower limit is the plan's 1.2 uA at ss_cold, the least bias for which the amplifier's slew and gate drive were planned. Its upper limit of 2.5 uA keeps the quiescent current within 60 uA: almost every branch of the regulator copies the bias, at 21.9 uA of supply for each uA of bias, and the divider adds 5.5 uA (design note "Quiescent current at 85 C").

| Corner | Bias current, extracted (uA) | Schematic (uA) |
|---|---|---|
| tt | 1.912 | 1.919 |
| ss_cold | 1.648 | 1.653 |
| ff_hot | 2.340 | 2.348 |

The extracted figures come from `signoff run signoff/bias.toml` on commit 6c7da85, and the schematic figures from the design note "Quiescent current at 85 C".
