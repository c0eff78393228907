# Run time of the sign-off benches

The whole sign-off of the regulator (`.ci/run` on a clean clone of commit a510220, 8 cores) took 38.7 min. Summed over their runs, the trim search took 5366 s, the limit bench 2793 s and its planted fault, which reran the whole limit bench at every corner, about as much again, startup 1729 s, wake 1255 s, nodvdd 1217 s and arc 1034 s. Every other bench took less than 400 s. The tests of the measurement code take about 5 s (`python3 -m pytest -q tests --durations=15`), and none of them is worth shortening.

## Where the time goes

An operating point of the whole regulator from its node sets takes about 2100 Newton iterations. Newton alone fails at almost every point, so ngspice spends up to 500 iterations (itl1) before dynamic gmin stepping solves it. A DC sweep that continues from a solved point is far cheaper. At ss_cold, 2.7 V and -40 C the trim deck's operating point at 0.1 mA took 2228 iterations, and a sweep from there to 10 mA in ten steps took 2366 in all (hand runs of the trim deck, ss_cold, schematic). A single step from 0.1 to 10 mA does not converge by continuation and falls back to a new operating point, 5312 iterations in all.

In the transient benches with the sequencer, the 1 MHz clock sets the time step. Each corner of its 1 ns edges is a breakpoint, where ngspice cuts the step and restarts at first order, so every clock cycle costs about 28 time points against the 5 that the 200 ns step limit needs. The first 0.3 ms of the startup bench took 9824 time points and 153 s with the clock and 1510 points and 23 s with the clock held low (tt, schematic). The nodvdd bench took 47350 time points at tt and 47650 at ss_cold.

## Changes

| Bench | Change | Why the figure holds |
|---|---|---|
| onset (new) | The sweep of the resistive load up to the limit leaves the limit bench for a bench of its own. One operating point with the output held 1% down by a 10 kS source estimates the onset, one DC sweep runs up to 90% of that load, and pieces of 1 mS follow as before until the output is 2% down. | Every point lies on the same 0.25 mS grid from zero as in the earlier pieces, and limit_onset reads the same table. |
| limit | The load steps to 10.5 mA at 10 us and to 4 ohm at 50 us instead of 110 us. The run ends at 110 us instead of 170 us, with a 20 ns step limit instead of 10 ns. | The supply is settled to 18 pA peak-to-peak 19 to 39 us after the step (20 pA 79 to 99 us after it, limit, tt, schematic), and the overload keeps its window 40 to 60 us after the overload. The limit loop crosses over near 2 MHz, where 20 ns still gives 25 points a period. |
| limit_sense_two_fingers | The planted fault reruns the onset bench alone, since limit_onset now reads onset.onset_ma. | |
| trim | The code search bisects the 16 codes, because the output rises with the code, and then solves both neighbours of the code chosen. Each supply and temperature sweeps the load from 0.1 to 10 mA in ten steps in place of two operating points. | The code chosen is the closest of those solved, the lower on a tie. The measurement fails unless both neighbours were solved and the output rises with the code over every code solved. The 10 mA point is the same operating point, reached by continuation. |
| nodvdd | The clock pulse starts at 1100.5 us instead of 0.5 us. | The bench multiplies the clock by dvdd, which is 0 until 1.1 ms, so every node sees the same waveform as before. |

The search solves 4 to 6 codes instead of 16, so one trim run solves 18 operating points in place of 41. The retries of a trim sample from a neighbouring supply still reach each point by its own sweep of the supply.

## Figures and times

Before is the decks of commit 602c13d and after is this change, both run with `signoff sim` on the schematic while other jobs shared the machine. The CPU times are therefore only a guide, and the iteration counts of the trim runs are the better measure.

| Bench | Corner | Figure | Before | After |
|---|---|---|---|---|
| onset (limit before) | tt | onset_ma | 46.612 | 46.612 |
| onset (limit before) | ff_cold_slowrc | onset_ma | 31.245 | 31.245 |
| limit | tt | step_ripple_ma | 2.0e-8 | 3.0e-8 |
| limit | tt | overload_ripple_ma | 1.400e-4 | 1.399e-4 |
| limit | tt | overload_ma | 33.467 | 33.467 |
| limit | tt | pm_limit_deg | 87.341 | 87.341 |
| limit | ff_cold_slowrc | step_ripple_ma | 3.2e-8 | 3.6e-8 |
| limit | ff_cold_slowrc | overload_ripple_ma | 4.292e-4 | 4.297e-4 |
| limit | ff_cold_slowrc | overload_ma | 23.722 | 23.722 |
| limit | ff_cold_slowrc | pm_limit_deg | 87.218 | 87.218 |
| trim | tt | trimmed_error_mv, code | 3.9459, 8 | 3.9459, 8 |
| trim | ss_cold | trimmed_error_mv, code | 3.327, 8 | 3.327, 8 |
| trim | tt sample 1 | trimmed and untrimmed error (mV), code | 3.1225, 3.1225, 8 | 3.1225, 3.1225, 8 |
| trim | tt sample 2 | trimmed and untrimmed error (mV), code | 2.0725, 7.1786, 7 | 2.0725, 7.1786, 7 |
| trim | tt sample 3 | trimmed and untrimmed error (mV), code | 3.3619, 4.4497, 9 | 3.3619, 4.4497, 9 |
| nodvdd | tt | vout_nodvdd_mv, isupply_nodvdd_ua | 1.212e-4, 0.0037033 | 1.212e-4, 0.0037034 |
| nodvdd | ss_cold | vout_nodvdd_mv, isupply_nodvdd_ua | 1.150e-4, 0.0030288 | 1.150e-4, 0.0030282 |

At the other two corners the onset is 36.957 mA at ss_cold and 61.484 mA at ff_hot, and the limit bench gives 26.437 and 44.848 mA of overload current and 87.513 and 87.346 deg, against 37.0 and 61.5 mA, 26.4 and 44.8 mA and 87.5 and 87.3 deg in the design note on the current limit. With the planted fault the onset is 23.39 mA at tt, 18.57 mA at ss_cold, 30.87 mA at ff_hot and 15.64 mA at ff_cold_slowrc, so limit_onset fails at two corners (`signoff run --only faults`, whose run of the clean rows was stopped before it ended). At the crossings ss_cold_3v6 and ss_hot_fastrc the onset bench gives 34.109 and 64.519 mA, against 34.11 and 64.52 mA from the limit bench in the crossings table.

| Run | Before | After |
|---|---|---|
| limit, ff_cold_slowrc | 477 s wall: sweep 147 s, transient of 17052 points 307 s, loop gain 23 s | limit 153 s CPU with a transient of 5564 points, onset 49 s wall |
| limit, tt | about 545 s wall, transient of 17052 points | onset and limit 203 s CPU, transient of 5562 points |
| planted fault, per corner | the whole limit bench | the onset bench, 44 to 50 s CPU |
| trim, tt (hand runs of both decks) | 89922 iterations, 373 s CPU | 40212 iterations, 325 s CPU |
| trim, tt and ss_cold | about 675 s CPU | 400 s CPU |
| trim, tt samples 1 to 3 | 123 operating points, 760 s CPU | 52 operating points, 502 s CPU |
| nodvdd, tt and ss_cold | 1696 s CPU | 582 s CPU |

Scaled by these ratios (trim 0.45, limit 0.32, onset and the planted fault 0.10 of the earlier limit bench, nodvdd 0.34), the benches that summed to about 17600 s in the last whole run would sum to about 9700 s, 55% of it.

The first whole run after the change, with the amplifier and the controller extracted, was `.ci/run` on a clean clone of commit cbc944c with an empty HOME on 8 cores: 6 min 37 s of wall time and 46 min of CPU, of which the regulator's spec check took 359 s, its planted fault 17 s, and DRC, LVS and the row of each drawn block about 10 s each. It ended in SIGNOFF PASS for ea and refctl and SIGNOFF OPEN for the regulator, with the figures of the README.

## Benches left as they are

The startup bench needs its clock through the whole vdd ramp, because the row ready_low_during_ramp checks ready with the clock running and rst_n low, and Icarus leaves the sequencer unknown until its first clock edge. The wake bench runs the clock from the enable to the end of the run. Both keep their stimulus and span, so most of their time is still spent at clock edges. A first search of the arc bench on a 50 mV grid saved 5% of its iterations (6772 to 5366, arc, tt), because its two operating points cost more than the 1551 points of its sweep, so the arc bench is unchanged as well.
