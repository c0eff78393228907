# Compensation for any output capacitor

The regulator signed off with a loop that rested on the zero of the output capacitor and its ESR. At 10 mA it kept 45 degrees only for an ESR from 0.22 to 0.63 ohm, and with 10 mohm, the ESR of a ceramic capacitor, the loop bench gave -1.5 degrees at 10 mA and tt (`signoff sim signoff/paurex.toml loop --corner tt --at esr=0.01,0.3,1.0` on commit 82a510e, extracted core). The amplifier node eo was an integrator of 129 fF against 3.84 Mohm, so above the output pole the loop held two integrators and no zero.

## Hand calculation

The loop broken at the pass gate is, above the output pole,

    T(s) = gm1 Zn(s) gmp Zo(s) beta'
    Zn = Ro || 1/(s Cn) || (Rz + 1/(s Cc))
    Zo = 1/gout || (ESR + 1/(s Cout))

with beta' = 0.5/(1 - 0.4) = 0.83 for the divider and the controller's ratio, and the driver as a pole at gmd/Cg near 5 MHz. The node's own parts come from the model bench at tt (gm1 76.8 uS, Ro 3.84 Mohm, Cn 129 fF, mirror lag 31 ns), the pass device's gm and gds and the driver's gm from operating points of the regulator at 0.1 and 10 mA.

Two limits bound the branch Rz, Cc:

- With 1 ohm of ESR the loop flattens above the ESR zero at x = gm1 (Ro || Rz) gmp beta' ESR. It must stay near 1, or the loop crosses over among the driver, mirror and node poles above 2 MHz. At 10 mA (gmp 47 mS) this gives Rz of about 400 k.
- Without ESR the loop crosses over at wc = gm1 (Ro || Rz) gmp beta'/Cout, and the zero 1/(Rz Cc) must lie about three times below it with 2.2 uF. So Cc >= 3 Cout/(gm1 Rz^2 gmp beta'), which is 6 to 8 pF at 10 mA.

A fixed Rz fails at 0.1 mA, where gmp is 21 times smaller. The crossover falls to about 2 kHz with 2.2 uF, and the zero must follow it down, which needs Cc near 3 nF (0.2 mm2 of MIM). That is the nanofarad of the plan. A resistance that falls as gmp rises keeps x and wc nearly constant over the load range and leaves Cc at a few picofarads. xmz is such a resistance: a PMOS whose gate is the pass gate and whose source is vdd, with no dc current, so it sits in triode with the pass device's Vsg. Its conductance follows the pass device's transconductance in weak and in strong inversion.

With Cc 7.35 pF and xmz 0.5 by 4 um the operating points give, at the slow end of gm1 and the resistors (68 uS, ss_cold devices) and at the fast end (92 uS, ff_hot devices):

| End | Load (mA) | Cout (uF) | ESR (ohm) | Output pole | Node pole / zero | ESR zero | Node after zero | Driver | Crossover | Margin (deg) |
|---|---|---|---|---|---|---|---|---|---|---|
| slow | 0.1 | 1 | 0.01 | 3.1 Hz | 1.05 / 1.29 kHz | 15.9 MHz | 0.39 MHz | 5 MHz | 75 kHz | 78 |
| slow | 0.1 | 2.2 | 1 | 1.4 Hz | 1.05 / 1.29 kHz | 72 kHz | 0.39 MHz | 5 MHz | 39 kHz | 112 |
| slow | 10 | 1 | 0.01 | 60 Hz | 5.1 / 56 kHz | 15.9 MHz | 3.5 MHz | 5 MHz | 166 kHz | 69 |
| slow | 10 | 2.2 | 0.01 | 27 Hz | 5.1 / 56 kHz | 7.2 MHz | 3.5 MHz | 5 MHz | 86 kHz | 59 |
| slow | 10 | 2.2 | 1 | 27 Hz | 5.1 / 56 kHz | 72 kHz | 3.5 MHz | 5 MHz | 440 kHz | 152 |
| fast | 0.1 | 1 | 0.01 | 2.4 Hz | 0.63 / 0.72 kHz | 15.9 MHz | 0.36 MHz | 4.9 MHz | 80 kHz | 77 |
| fast | 0.1 | 2.2 | 1 | 1.1 Hz | 0.63 / 0.72 kHz | 72 kHz | 0.36 MHz | 4.9 MHz | 43 kHz | 113 |
| fast | 10 | 1 | 0.01 | 47 Hz | 4.9 / 38 kHz | 15.9 MHz | 2.5 MHz | 4.9 MHz | 270 kHz | 75 |
| fast | 10 | 2.2 | 0.01 | 21 Hz | 4.9 / 38 kHz | 7.2 MHz | 2.5 MHz | 4.9 MHz | 127 kHz | 72 |
| fast | 10 | 1 | 1 | 47 Hz | 4.9 / 38 kHz | 159 kHz | 2.5 MHz | 4.9 MHz | 2.7 MHz | 100 |

At 0.1 mA xmz is 17 to 30 Mohm, so the node pole and the zero form a doublet near 1 kHz and the loop is the one of the signed-off design, with the output pole dominant and the node pole above the crossover. At 10 mA xmz is 380 to 570 k and the zero sits 2 to 4 times below the crossover. The worst case is the slow end at 10 mA with 2.2 uF and no ESR, 59 degrees by hand against 56.5 degrees from the loop bench at ss_cold. The hand calculation leaves out the mirror lag and the controller's load term (see below), which account for most of the difference. The fast end with 1 ohm crosses over near 2.7 MHz at a flat gain of x = 1.3, where the phase is still near zero.

## Sizing runs

Each row is the least margin of either load over tt, ss_cold, ff_hot and ff_cold_slowrc with ESR 0.01 and 1 ohm and 1 and 2.2 uF, from the loop bench on the schematic of ea with the sizes as parameters (`signoff sim` of a copy of the loop bench with `--schematic --at wc=...,lz=...` on the working tree of this change).

| xmz W/L (um) | Cc | Least margin (deg) | Where |
|---|---|---|---|
| 0.5/2.5 | 100 by 100 um, 15 pF | 53.5 | ss_cold, 10 mA, 2.2 uF, 0.01 ohm |
| 0.5/2.5 | 50 by 50 um, 3.75 pF | 28.9 | ss_cold, 10 mA, 2.2 uF, 0.01 ohm |
| 0.5/4 | 50 by 50 um | 43.2 | ss_cold, 10 mA, 2.2 uF, 0.01 ohm |
| 0.5/4 | 70 by 70 um, 7.35 pF | 56.2 | ss_cold, 10 mA, 2.2 uF, 0.01 ohm |
| 0.5/5 | 60 by 60 um | 55.6 | ff_hot, 10 mA, 1 uF, 1 ohm, crossing at 2.8 MHz |
| 0.5/6 | 50 to 70 um | 43.8 | ff_hot, 10 mA, 1 uF, 1 ohm, crossing at 2.9 MHz |
| 1/2 with 136 to 544 k of rhigh in series | 70 by 70 um | 27 to 40 | 10 mA, 1 uF, 0.01 ohm, and 0.1 mA |

A longer xmz raises x, which lets Cc shrink, until at 5 um and above the 1 ohm case crosses among the poles above 2 MHz. A fixed rhigh in series, meant to hold Rz up at the deep gate drive of the wake-up ramp, turned the zero into a fixed one again and lost the light load. The design keeps 0.5 by 4 um and 70 by 70 um. The same sweep at 1 and 3 mA kept at least 63.7 degrees at 0.1 to 3 mA and 56.2 degrees at 10 mA (`--at iload=0.1m,1m,3m` with every ESR from 0.01 to 1 ohm).

## The end of the wake-up ramp

With the zero alone, the ready_error_light row came within 0.1 to 0.7 mV of its 12 mV limit at ss_cold and ff_hot (11.3 and 11.9 mV, wake bench at 0.1 mA, schematic), and the output overshot by 18 mV at the end of the ramp. During the ramp the current limit holds the gate 1.5 to 2.4 V below vdd, so xmz is fully on and ties Cc to vdd while the amplifier holds eo near 0 V. When the output reaches its target, eo must rise by about 2 V through Cc with only the linear current of a few millivolts of error, about 1 uA, so the gate rose at 0.2 V/us while 40 to 55 mA still flowed. The zero's far plate zc also swung from -2.5 V at enable to 0.7 V above vdd at the landing, held there by xmz's drain junction. Other sizes moved the landing by chance: 0.5 by 5 um with 50 by 50 um overshot by 78 mV at ff_hot, and 0.5 by 6 um with 60 by 60 um not at all.

A bleeder from zc to vdd (a PMOS of 0.5 by 5 to 20 um on the bias line) was tried to clear the charge that zc kept after the ramp. It made the landing worse, 26 to 70 mV of overshoot, because it held Cc to vdd for longer.

Fix: xmw opens the zero once the pass current passes its range. xmt, a PMOS of 0.5 by 10 um on the pass gate, copies the pass current divided by about 75000 against 0.25 uA from the bias, and lifts zw, the gate of xmw, above 17.7 mA at ss_cold, 20.9 mA at ff_cold_slowrc and 23.4 mA at tt (at ff_hot above the 30 mA end of the sweep; a copy of the regulator with a dc load sweep, schematic). While xmw is open, Cc keeps the charge that it had at that current, so eo moves freely through the ramp, and the zero closes again where eo passes the same level on its way back. The wake bench then gives ready_error at most 0.003 mV at every corner and both loads, and the wake time at 1 mA falls back to 38 to 55 us (`signoff sim signoff/paurex.toml wake loop --corner tt,ss_cold,ff_hot,ff_cold_slowrc --schematic` on commit a1b8ee7). The loop rows do not move, because xmw is fully on at 10 mA.

While xmw is open, zs and zc had no dc path but the junctions of xmz and xmw, and the onset bench, a dc sweep of a resistive load, lost its operating point where xmw opened at ff_cold_slowrc (21.6 mA, 'timestep too small' after source stepping, `signoff sim signoff/paurex.toml onset --corner ff_cold_slowrc --schematic` on the working tree before the fix). xmk, a PMOS of 0.5 by 50 um on the bias line, now holds zs to vdd through 8.4 to 9.3 Mohm (operating points at the four corners, schematic). It is 15 to 22 times weaker than xmz at 10 mA and leaves the loop rows as they were (56.48 degrees worst, against 56.48), the landing as it was, and the onset at 34.0 mA at ff_cold_slowrc and 44.7 mA at tt, as before the zero.

Above the threshold, from 18 to 32 mA up and in overload, the loop is the one of the signed-off design and needs an ESR within its old range. The load range of the specification ends at 10 mA.

## The controller's load term

The controller adds IL/N through Rf, which lifts vout by Rn = 0.13 ohm times the pass current. The pass current holds the capacitor's current as well as the load's, so the term is positive feedback through the capacitor's admittance Yc. It enters the loop as the factor 1/(1 - Rn Yc T/(1 + T)), and near the crossover, below the ESR zero, Yc is jw Cout. The term therefore costs a phase of about atan(Rn wc Cout), and it stays harmless while Rn is well below the capacitor's reactance at the crossover, 0.76 ohm with 1 uF at 209 kHz and 0.80 ohm with 2.2 uF at 90 kHz. The earlier budget, a third of the 0.3 ohm ESR, is replaced by this bound, which no longer depends on the ESR once the loop has its own zero. Rn is a sixth of the reactance, so the term is kept.

The loopterm bench changes only the load term, with a sense finger of its own for the controller. At 10 mA and 10 mohm it gives (schematic, `signoff sim signoff/paurex.toml loopterm --corner tt,ss_cold --schematic --at term=0,1,2 --at esr=0.01 --at cout=1u,2.2u`):

| Load term | tt, 1 uF | tt, 2.2 uF | ss_cold, 1 uF | ss_cold, 2.2 uF |
|---|---|---|---|---|
| removed | 70.4 | 65.2 | 69.0 | 60.6 |
| as designed | 65.9 | 60.4 | 65.2 | 56.5 |
| doubled | 62.4 | 56.7 | 62.2 | 53.2 |

The designed term costs 4 to 5 degrees, and with term 1 the bench gives the loop bench's own figures. On the extracted core over the four corners the margin at 10 mA and 10 mohm is 59.1 to 67.1 degrees with the term removed, 54.95 degrees at worst as designed and 51.6 to 59.6 degrees with the term doubled (CI run of commit 9bd07f4).
