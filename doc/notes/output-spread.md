# Output spread by device group

The untrimmed output error of the mismatch samples comes almost entirely from offsets in the amplifier and the controller. `make spread` (benches/spread.py) measures where it comes from. It solves the operating point of the whole regulator at tt, 3.3 V, 27 C, 1 mA and trim code 8, with the bench's 5 k reference source, for seeds 1 to 20 with the kit's mismatch libraries, the same draws as the trim samples. Each group of devices is run with its own mismatch on and mm_ok=0 on every other kit device of the regulator, and one run has every device on. The table goes to build/spread/spread.md and each run's values to build/spread/spread.csv.

| Group | Devices |
|---|---|
| controller | every device of refctl except xrf |
| mirrors | xm2a, xm2b, xm3, xm3a, xm3c, xm4, xm4a, xm6 |
| followers | xm1a, xm1b, xm5a, xm5b and their bias: xmb0, xmbta, xmbtb, xmbn, xmbc, xmnd, xmnsa, xmnsb, xmnc |
| divider | every device of the divider |
| resistors | xrd and xrf |
| rest | the bias block, driver, current limit, cascode bias, pass device, level shifters and switches |

The reference pin current is counted positive out of the pin into the source. The worst error is the largest distance of a sample's output from 1.2 V at this one point, so it is smaller than the trim bench's figure over supply, temperature and load.

## Before

Schematic of commit 46108f1, `make spread`.

| Group | Output sigma (mV) | Worst error (mV) | Pin current mean (nA) | Sigma (nA) | Least (nA) | Greatest (nA) |
|---|---|---|---|---|---|---|
| all | 13.82 | 38.32 | 83 | 467 | -628 | 1034 |
| controller | 8.29 | 17.23 | -22 | 530 | -789 | 1075 |
| mirrors | 7.49 | 19.34 | 169 | 10 | 145 | 189 |
| followers | 5.09 | 11.00 | 170 | 6 | 161 | 180 |
| divider | 0.88 | 2.83 | 168 | 0 | 168 | 168 |
| resistors | 0.02 | 1.24 | 168 | 0 | 168 | 168 |
| rest | 0.05 | 1.30 | 170 | 7 | 157 | 186 |

This confirms the first breakdown in the review of the whole regulator for every group but the followers, which give 5.1 mV with the devices listed above instead of 6.6 mV. No superset of them explains the difference, because the rest of the regulator adds only 0.05 mV. The group sigmas add in quadrature to 12.3 mV against 13.8 mV with every device on.

## After

Schematic of commit 008631c, `make spread`, with the output nmos mirror at 2 by 8 um fingers. The final circuit moved that mirror to 2 by 4 um fingers for headroom at 2.7 V, and its all and mirrors groups were run again (last two rows).

| Group | Output sigma (mV) | Worst error (mV) | Pin current mean (nA) | Sigma (nA) | Least (nA) | Greatest (nA) |
|---|---|---|---|---|---|---|
| all | 6.10 | 9.37 | 266 | 254 | -301 | 766 |
| controller | 4.01 | 7.63 | 163 | 273 | -379 | 531 |
| mirrors | 4.47 | 14.82 | 257 | 8 | 238 | 274 |
| followers | 2.25 | 8.18 | 259 | 9 | 246 | 277 |
| divider | 0.88 | 4.41 | 257 | 0 | 257 | 257 |
| resistors | 0.02 | 2.83 | 257 | 0 | 257 | 257 |
| rest | 0.09 | 2.99 | 259 | 10 | 240 | 283 |
| all, final | 6.07 | 9.03 | 266 | 254 | -302 | 766 |
| mirrors, final | 4.46 | 13.88 | 257 | 8 | 238 | 274 |

The controller fell by 52% and the followers by 56%. The mirrors fell by 40%, short of half, for the reason given in the note on mirror length and gain. The standing pin current rose from 168 to 257 nA, which the note on the reference pin current explains. The worst untrimmed error of the trim bench's samples at tt fell from 40.2 mV to 10.9 mV (trim, tt, schematic of commit eebe2a3, 19 samples, because sample 3 did not converge there; see the note on operating points).

## Final circuit

Schematic of commit a510220, which adds the foldback current limit and the wider cascode xm6 to the sizes above, `make spread`.

| Group | Output sigma (mV) | Worst error (mV) | Pin current mean (nA) | Sigma (nA) | Least (nA) | Greatest (nA) |
|---|---|---|---|---|---|---|
| all | 9.01 | 18.36 | 248 | 250 | -261 | 711 |
| controller | 4.01 | 7.95 | 164 | 273 | -380 | 531 |
| mirrors | 4.46 | 14.02 | 257 | 8 | 238 | 274 |
| followers | 2.25 | 7.86 | 259 | 9 | 246 | 277 |
| divider | 0.88 | 4.10 | 257 | 0 | 257 | 257 |
| resistors | 0.02 | 2.52 | 257 | 0 | 257 | 257 |
| rest | 0.09 | 2.68 | 259 | 10 | 240 | 283 |

The groups give the same figures as before the merge, and against the first breakdown the controller fell by 52%, the followers by 56% and the mirrors by 40%. The run with every device on gives 9.0 mV, above the 6.5 mV root-sum-square of the groups. Seed by seed, the group runs' errors do not add up to the all-on run's, so each run is a draw of its own, and the difference is not explained here. The untrimmed error that the rows judge comes from the trim bench's own samples, which have every device on.

## Changes

| Device | Before | After | Reason |
|---|---|---|---|
| xm1a, xm1b | 20 by 1 um | 40 by 1 um, 2 fingers | vgs match; 2 um length loaded fb and cost 3 degrees at 10 mA |
| xmnsa, xmnsb | 6 by 4 um | 24 by 16 um | 3 uA sinks in strong inversion with 16 times the area |
| xmbta, xmbtb | 2 by 2 um | 6 by 6 um | 1 uA sources with 9 times the area |
| xm2a, xm2b | 2 fingers, 0.45 um | 16 fingers, 0.55 um | feedback devices in weak inversion: area, and a length past the roll-off |
| xm3, xm3a | 4 fingers, 0.45 um | 32 fingers, 0.55 um | K = 2 in fingers of the feedback devices' size |
| xm4, xm4a | 8 by 2 um | 4 fingers of 2 by 4 um | more area; 2 by 8 um fingers left xm4a 97 mV of headroom at 2.7 V, ss_cold |
| controller taps | 4 and 1 fingers, 0.45 um | 32 and 16 fingers, 0.55 um | the same fingers as xm2a and xm2b |
| xka, xkb and copies | 2 by 4 um diode, 1:4 | 2 by 8 um fingers, 1:2 | a 1:2 copy of a tap carrying I2 instead of 1:4 of one carrying I2/2 |
| xcc | 7 by 7 um | 3 by 3 um | the wider xm3 drain loads the node, so the crossover at 10 mA stays near 1 MHz |

The controller's two ends of Rf are fed by taps and copies of the same finger, so the current that enters at vrefp and the current that leaves at vref come from matched arrays. Its supply current rose by about I2 (2 uA), because the taps into the nmos copies now carry I2 each.
