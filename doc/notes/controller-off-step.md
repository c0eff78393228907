# Load step with the controller disabled

The datasheet compares the load step with the reference controller enabled and disabled in one deck (stepctl, datasheet configuration). The first deck started its second transient from an operating point with en_ctl low. At ss_cold ngspice found none: gmin and source stepping failed, and the transient fallback settled with vout at -4.6 V, held by the junctions of the ideal 10 mA sink's path. A nodeset on vout, on the gate or on ibias did not move it. The step measurement then read an undershoot of -127 mV and reported it as a figure.

Two fixes. The deck now starts both runs with the controller enabled and takes en_ctl low through its 1 k source 1 us into the second run, 99 us before the load rises, so both runs start from the same operating point. The step measurement (benches/measure.py, step_response) now refuses a run whose output moves by more than a quarter of the settling band in the last tenth before the load rises, with a test, so a run that starts far from regulation fails instead of giving a figure. The step bench of the sign-off uses the same function and still reads 4.505 mV at tt.
