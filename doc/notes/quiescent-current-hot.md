# Quiescent current at 85 C

With no load almost all of the supply current is a copy of the bias current. The amplifier and the controller take every branch from ibias, so only the divider (5 uA through the pass device) and the leakage of the level shifters do not follow the beta multiplier. The specification sets the quiescent current at tt, where it is 48.9 uA against 60 uA. The stretch row quiescent_corners holds the same 60 uA at every corner, and it was missed at 85 C: 63.4 uA at ff_hot, 62.9 uA at ff_hot_2v7 and 65.4 uA at ss_hot_fastrc.

## Where the current goes

The regulator was solved for its operating point with no load and the enables high, with each block fed through its own 0 V source and the current of every device on vdd saved (the idle bench's deck as `signoff sim` writes it, run in ngspice, extracted core of commit 4e2c38a). The totals equal the idle bench's figures to 0.01 uA.

| Consumer | tt (uA) | ff_hot (uA) | ff_hot / tt |
|---|---|---|---|
| bias core, xp1 and xp2 | 3.94 | 5.22 | 1.32 |
| bias start-up, xhold | 0.23 | 0.25 | 1.10 |
| ea input diode xmb0, which carries ibias itself | 2.00 | 2.65 | 1.33 |
| ea follower sources xmbta and xmbtb | 1.84 | 2.46 | 1.34 |
| ea NMOS bias and cascode lines (xmbn, xmbc, xmcp1) | 4.04 | 5.36 | 1.33 |
| ea feedback devices xm2a and xm2b | 4.78 | 6.37 | 1.33 |
| ea output mirrors xm3 and xm3a | 8.91 | 11.65 | 1.31 |
| ea driver pull-up xmbd | 3.93 | 5.15 | 1.31 |
| refctl taps xta1, xta2, xtb1 and xtb2 | 14.18 | 18.81 | 1.33 |
| divider and sense fingers, through the pass device | 5.01 | 5.52 | 1.10 |
| level shifters, current limit copy xmlr and load-sense copies | under 0.01 | under 0.01 | |
| total | 48.87 | 63.45 | 1.30 |

The controller's four taps copy the feedback devices in 24 fingers against their 8, so they draw three times the 4.8 uA of xm2a and xm2b. The limit's copy xmlr carries nothing without load, because xmls sinks only the sense current. Of the 14.6 uA rise from tt to ff_hot, 14.1 uA (96%) follows the bias current, which rises from 2.00 to 2.65 uA, and the other 0.5 uA is the divider at fast resistors.

## Bias current over the corners

The bias block alone, loaded by a PMOS diode of the size of xmb0, gives the same ibias as the whole regulator (2.652 uA at ff_hot in both). Each factor was varied alone from tt (ngspice operating points of the bias schematic of commit 4e2c38a).

| Point | ibias (uA) | against tt |
|---|---|---|
| tt, 27 C, 3.3 V | 1.998 | 1 |
| 85 C | 2.283 | 1.142 |
| -40 C | 1.751 | 0.876 |
| rppd at bcs (234 ohm/sq) | 2.366 | 1.184 |
| ff devices | 1.947 | 0.974 |
| ss devices | 2.049 | 1.025 |
| 3.6 V | 2.014 | 1.008 |
| 2.7 V | 1.974 | 0.988 |
| ff_hot | 2.652 | 1.327 |
| ss_hot_fastrc | 2.755 | 1.379 |
| ss_cold | 1.522 | 0.762 |
| ff_cold_slowrc | 1.486 | 0.743 |

The corner figures are the products of the single factors to within 0.1%. The current goes about as R^-1.6, between the 1/R of weak inversion and the 1/R^2 of strong inversion, so the 10% lower sheet resistance of rppd at bcs gives 18% more current. rppd has a small temperature coefficient (+170 ppm/K in its body), so the rise with temperature is the devices' mobility. On a logarithmic scale the 33% at ff_hot splits into 47% from temperature, 60% from the resistor corner, -9% from the ff devices and +3% from the supply. Applied to the 14.1 uA that follow the bias, temperature accounts for about 6.6 uA and the resistor corner for about 8.4 uA of the rise at ff_hot. The resistor corner alone, with tt devices at 27 C, gives 57.1 uA (operating point of the regulator), so the temperature coefficient is the part that can be removed.

## Attempt 1: resistor mostly rsil, 2 uA at tt

rsil rises by 3100 ppm/K, and a share of it in series with rppd raises the resistance with temperature and offsets the mobility. The bias alone was swept with 1000 to 5000 um of rsil 0.5 um wide, with the rppd length set each time for 1.998 uA at tt. At 4000 um the estimate for ss_hot_fastrc was 57.5 uA, so xr became 23.95 um of rppd in series with 4000 um of rsil.

| Corner | Quiescent current (uA) |
|---|---|
| tt | 48.86 |
| ss_cold | 46.64 |
| ff_hot | 55.91 |
| ff_cold_slowrc | 45.73 |
| ff_hot_2v7 | 55.39 |
| ss_hot_fastrc | 57.37 |
| ss_cold_3v6 | 47.03 |

Every row of the regulator held at the four corners and at the three other crossings (`signoff sim` on idle, step, loop, wake, eaop, onset, limit, startup, restart, psrr, fvf, arc and loadreg, arc at the corners only, extracted core). The temperature coefficient was overcorrected, though. At tt the bias current fell from 2.316 uA at -40 C to 1.857 uA at 85 C, and with ss devices, fast resistors, 3.6 V and -40 C, a point of the ranges that no corner covers, it reached 3.00 uA, about 71 uA of supply (bias alone and the 21.9 uA of supply per uA of ibias from the table above). The amplifier gain at ff_cold_slowrc fell from 48.65 to 47.15 dB, because the output mirrors' resistance falls with their current. This version was not kept.

## Attempt 2: flat bias current, 1.92 uA at tt

With less rsil the current is flat in temperature. Over the box of the ranges the highest current is then at ss devices, fast resistors and 3.6 V, at either end of the temperature range, and 2200 um of rsil makes both ends equal. The current at tt was lowered by 4% to bring that highest point under 60 uA. xr is 74.95 um of rppd in series with 2200 um of rsil (about 30 kohm of the 69 kohm).

| Corner | ibias before (uA) | ibias after (uA) | Quiescent before (uA) | Quiescent after (uA) |
|---|---|---|---|---|
| tt | 1.998 | 1.919 | 48.87 | 47.22 |
| ss_cold | 1.522 | 1.653 | 38.12 | 40.88 |
| ff_hot | 2.652 | 2.348 | 63.45 | 57.15 |
| ff_cold_slowrc | 1.486 | 1.607 | 37.60 | 40.23 |
| ff_hot_2v7 | 2.606 | 2.309 | 62.92 | 56.63 |
| ss_hot_fastrc | 2.755 | 2.437 | 65.36 | 58.68 |
| ss_cold_3v6 | 1.557 | 1.690 | 38.48 | 41.24 |

The figures after the change come from `signoff sim` (idle, and startup for ibias) on the extracted core at the four corners of the sign-off and the three other crossings. Those before come from the idle bench at tt and ff_hot, from `make crossings` on commit f0d7b42 at the crossings, and from the operating point above at ss_cold and ff_cold_slowrc. At tt the bias current now lies between 1.918 and 1.956 uA from -40 to 85 C. With ss devices, fast resistors and 3.6 V, where the current is highest, the regulator draws 57.8 uA at -40 C and 59.1 uA at 85 C, against 51.6 and 65.8 uA before (operating points, extracted core). Neither point is a corner.

Every row of the benches that the bias current bears on holds at the four corners and at the three other crossings. The worst figures, against those of the sign-off run of commit 1af99a3 in the section "Results" of the project's overview, are:

| Row | Before | After |
|---|---|---|
| Undershoot | 4.54 mV, ff_hot | 4.59 mV, ff_hot |
| Overshoot | 3.41 mV, ff_cold_slowrc | 3.40 mV, tt |
| Phase margin at 0.1 mA | 74.7 deg, ss_cold | 76.5 deg, ss_cold |
| Phase margin at 10 mA | 55.0 deg, ff_cold_slowrc | 57.1 deg, tt |
| Adaptive-reference ratio | 0.403, ss_cold | 0.403, ss_cold |
| Load regulation at both supply ends | 0.142 mV/mA, ff_hot | 0.122 mV/mA, ff_hot |
| Supply rejection at 1 kHz | 79.5 dB, ff_hot | 80.9 dB, ff_hot |
| Enable to within 1% | 59.2 us, ff_cold_slowrc | 55.1 us, ff_cold_slowrc |
| Bias current after a slow ramp, and after a restart | 1.48 uA, ff_cold_slowrc | 1.61 uA, ff_cold_slowrc |
| Bias current while the restart bench holds the core | 0.155 uA, tt | 0.106 uA, ff_cold_slowrc |
| Least Vds - Vdsat in the amplifier | 163 mV, ff_hot | 173 mV, ff_hot |
| Load at which the output has fallen 1% | 31.2 mA, ff_cold_slowrc | 34.0 mA, ff_cold_slowrc |
| Phase margin of the limit loop | 86.6 deg, ff_cold_slowrc | 86.7 deg, ff_cold_slowrc |
| Supply ripple while the output ramps | 0.13 mA, ff_hot | 0.10 mA, ff_hot |
| Follower-loop overshoot | 0.11%, ss_cold | 0.11%, tt |
| Amplifier gain (stretch aim, at least 46 dB) | 48.6 dB, ff_hot | 48.1 dB, ff_cold_slowrc |
| Power-down current | 0.028 uA, ff_hot | 0.028 uA, ff_hot |

At the three other crossings the worst figures are 58.1 deg at 10 mA (ss_cold_3v6), 0.124 mV/mA (ss_hot_fastrc), 173 mV of headroom (ff_hot_2v7), 36.9 mA of onset and 48.4 dB of gain (ss_cold_3v6), and every other row is as far from its limit as at the corners.

The undershoot at ff_hot grew by 0.05 mV, and the amplifier gain at ff_cold_slowrc fell by 0.5 dB because the mirrors carry 8% more current there. The wake-up inrush, reported with no limit, follows the limit and so the bias current. It peaks at 54.9 mA at ff_hot against 62.3 mA before and at 61.0 mA at ss_hot_fastrc, and rises to 39.5 mA at ss_cold and 34.0 mA at ff_cold_slowrc.

## Result

Attempt 2 is the design. The bias resistor is 74.95 um of rppd in series with 2200 um of rsil, both 0.5 um wide, and the bias carries 1.92 uA at tt. The quiescent current is 47.2 uA at tt and at most 58.7 uA over the corners and crossings (ss_hot_fastrc), so quiescent_corners holds with 1.3 uA to spare. The rsil is about 30 kohm and must be folded when the bias is drawn. Because the bias current no longer rises with temperature, the corners of the resistor process now bound the quiescent current, and a fast-resistor corner at any temperature is a fair check of it.

The planted fault bias_resistor_half_length halves both parts of the resistor. It raises the quiescent current at tt to 131.1 uA (idle, tt, extracted core), so the row quiescent still catches it.

The run of `signoff sim signoff/paurex.toml idle step loop wake eaop onset limit startup restart psrr fvf arc loadreg --corner tt,ss_cold,ff_hot,ff_cold_slowrc -j 2` took 17.9 minutes of wall time on 2 cores, and the same benches but arc and idle took 8.1 minutes at ff_hot_2v7, ss_hot_fastrc and ss_cold_3v6 (crossings configuration), with idle run there on its own. trim, refpin, model, sequencer, parked and nodvdd were not run with the new bias.
