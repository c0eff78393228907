# Standing current in the reference pin

The controller's taps that feed Rf directly had their drains at vrefp or vref, near 0.60 V, while the taps that feed the nmos diodes sat at the diodes' gate voltage, 0.89 to 0.92 V. The direct taps saw 0.32 V more source-drain voltage, and at 0.55 um their output resistance let them carry more than the copies that take the same current back out at the other end of Rf. The excess left through the reference pin, 257 nA at tt with no mismatch (refpin, tt, schematic of commit 008631c), which the bench's 5 k source turns into 1.3 mV at vref and about 2.6 mV at the output. With the taps on 8 um fingers it was 193 nA (operating point of the regulator at 1 mA, tt, schematic of commit 4fd236c). Of that, the direct taps carried 1.7% more than twice the taps into the diodes, and the nmos copies carried 0.4% less than twice their diodes, whose drains sit 0.3 V above the copies' drains.

## Fix

Every tap now drives its leg through a PMOS cascode (xca1, xcb1, xcb2, xca2) with its gate at vss and its body at vdd. The body effect puts the cascode's source near 1.4 V, which holds all four tap drains within 6 mV of each other at every corner, and the cascode keeps 0.4 V or more across itself above the nmos diodes. The cascodes run at the taps' current density, so their gate-source voltages match. The power-down pull-downs moved below the cascodes, so the tap drains stay at their operating voltage while the controller is off.

What remains comes from the nmos copies. Their drains sit at vrefp and vref while their diodes sit about 0.3 V higher, so each copy carries about 0.4% less than twice its diode.

| Run | tt | ss_cold | ff_hot |
|---|---|---|---|
| Regulator at 1 mA, schematic | 38 nA | 40 nA | 41 nA |
| refctl alone (refctl_refpin), schematic | 48 nA | 43 nA | 58 nA |
| refctl alone (refctl_refpin), extracted layout | 48 nA | 43 nA | 58 nA |

The bench of refctl alone feeds its taps from feedback devices on the same 8 um finger, while the amplifier's feedback devices are still drawn with 2 um fingers. Its tap currents are therefore about 10% higher than in the regulator, and so is the standing current.

## Random part

Over the 20 mismatch samples at tt the pin current ranges from -501 to 547 nA with a sigma of 239 nA (refpin, tt, schematic of commit 74ddbb3). It was -239 to 577 nA with a sigma of 210 nA before the cascodes and -261 to 711 nA with a sigma of 250 nA with 2 um fingers. The cascodes removed the standing offset, so the samples are now centred near zero, but the random part is unchanged and keeps the stretch row refpin_samples out of reach. The random part needs larger taps, whose gates load fbgp and fbgn and cost phase margin at 10 mA (see the note on mirror length and gain).
