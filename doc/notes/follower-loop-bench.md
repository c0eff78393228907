# Follower-loop bench disturbed by the open loop

The fvf bench drives the amplifier with its bias, the controller and the pass gate, holds vout so that the divider sets fb, and steps the reference source by 1 mV at 2 us and vout by 2 mV (1 mV at fb) at 6 us, with 20 ns edges. It prints the overshoot of fbgp and fbgn in percent of their final change and the number of swings across the final value beyond 5% of the change, for each step. The main loop is open, so the amplifier's node and the gate move by about 0.25 V for each millivolt of input.

That movement also moves fbgp and fbgn. At ss_cold the fast response of fbgn to the reference step was 0.17 mV and settled within about 200 ns, but fbgn then rose by another 0.55 mV while the gate fell from 1.87 to 1.51 V over 2 us (fvf, ss_cold, schematic of commit 008631c). The final value then includes this drift, and the bench printed 32 to 69% overshoot and up to 12 swings at the three corners, while the first 200 ns showed no oscillation. Holding the controller's sense current at its 1 mA value did not remove the drift, and moving the pass drain to vdd made the figures worse.

The rows fvf_overshoot and fvf_ringing therefore print without gating until the bench separates the follower loops from the open loop's drift, for example by taking the loop gain at each follower's drain in an ac run.
