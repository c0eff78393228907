# Follower-loop bench disturbed by the open loop

The fvf bench drives the amplifier with its bias, the controller and the pass gate, holds vout so that the divider sets fb, and steps the reference source by 1 mV at 2 us and vout by 2 mV (1 mV at fb) at 6 us, with 20 ns edges. It prints the overshoot of fbgp and fbgn in percent of their final change and the number of swings across the final value beyond 5% of the change, for each step. The main loop is open, so the amplifier's node and the gate move by about 0.25 V for each millivolt of input.

That movement also moves fbgp and fbgn. At ss_cold the fast response of fbgn to the reference step was 0.17 mV and settled within about 200 ns, but fbgn then rose by another 0.55 mV while the gate fell from 1.87 to 1.51 V over 2 us (fvf, ss_cold, schematic of commit 008631c). The final value then includes this drift, and the bench printed 32 to 69% overshoot and up to 12 swings at the three corners, while the first 200 ns showed no oscillation. Holding the controller's sense current at its 1 mA value did not remove the drift, and moving the pass drain to vdd made the figures worse.

Fix: the bench now closes the main loop at DC only. The driver reaches the pass gate through 1 kH, and 1 F holds the gate, so the operating point is that of the closed loop while the gate, the pass current and the controller's load term stay fixed through the transient. The amplifier node still swings open-loop, but it no longer moves fbgp and fbgn. Both follower loops then settle with no overshoot above 0.011% and no swing at tt, ss_cold, ff_hot and ff_cold_slowrc (fvf, schematic), and the rows fvf_overshoot and fvf_ringing gate.
