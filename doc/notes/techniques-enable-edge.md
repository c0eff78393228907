# Enable edges of the techniques bench

The techniques bench (sign-off configuration) runs the load step four times with the reference controller and the push-pull driver each enabled or held off. Like stepctl, every run starts with both blocks enabled and takes the held-off block's enable low through its level shifter 1 us in. The first deck drove both enables through 1 k with the 100 ns edge of stepctl. At ff_cold_slowrc with 0.3 ohm of ESR the two runs that switch the controller off stopped with "Timestep too small; time = 1.03458e-06, timestep = 2.5e-20: trouble with node vref", 35 ns into the falling edge, with en_ctl at 0.86 V and the level shifter not yet switched. The sign-off voided that point, so every row of the bench read "not measured". The same corner with 0.01 ohm and the other three corners ran to the end.

A 3 us run of the failing case reproduced the stop in 7 s (the run's own deck by hand with ngspice, extracted core). Taking en_ctl low at 2 us stopped at the same point of the edge, and neither itl4=100 nor trtol=1 helped. A 1 us edge, a 10 ns edge and a 5 ns step limit each ran through. So did 1 ns edges on both enables at this corner with either ESR, in all three runs that switch a block off.

The deck now drives both enables with 1 ns edges, as the benches drive their other logic inputs, because a 5 ns step limit would cost four times the time points. The edge lies 99 us before the load rises. Against the first deck, at the seven points that ran with both, the figures of the runs that keep the controller on are unchanged. In the runs that switch it off the undershoot moved by at most 5 uV and the settling to 1 mV by at most 0.24 us (20.41 to 20.65 us with neither, ff_cold_slowrc at 0.01 ohm), because the slow tail of the controller's switch-off differs with the edge. stepctl keeps its 100 ns edge and runs only at tt, ss_cold and ff_hot.
