# Bias that stayed at zero current while enabled

The beta multiplier has two operating points, its running state and a state with no current. Its start-up was a capacitor from en to the gate of the start-up device, so it acted only on the rising edge of en. Two failures came of it.

- With the amplifier and the controller simulated from their extraction, the loop bench's operating point at 10 mA and the eaop bench's at 2.7 V found no solution at ss_cold: gmin and source stepping failed, and the transient fallback failed with the timestep too small (`signoff sim`, loop and eaop, ss_cold, extracted core). A DC sweep of the load from 0.1 to 10 mA in the same deck converged at every point, so the running state was there, and the search fell into the zero-current state instead. The same state is described in the design note "Operating point with the fingers of the drawn blocks apart".
- A core held at zero current while enabled stayed there once let go. The restart bench draws 20 uA from the core's diode node through the operating point and the first microsecond, then lets go with the enables high. With the edge-only start-up the bias current 99 us later was 2.3e-11 uA at tt (restart, tt, schematic bias).

Fix: a pmos of 0.5 by 200 um (xhold, gate on enb) lifts the start-up node whenever the bias is enabled, so a core without current starts at any time; xsense, on once the core runs, holds the node low against it. It draws 0.11 to 0.36 uA over the corners from 2.7 to 3.6 V (a DC sweep of the device alone at tt, ff_hot, ss_cold, ff_cold and ss_hot) and is off when powered down. The capacitor stays for a fast start on the enable edge. With it the restart bench reads 2.0 uA at tt, the loop bench converges at ss_cold with 74.7 and 55.8 degrees at 0.1 and 10 mA, and eaop at ss_cold gives 185.0 mV at 2.7 V (`signoff sim`, loop, eaop and restart, extracted core). The quiescent current at tt is 48.9 uA, wake 43.5 us, and bias_startup 2.0 uA (idle, wake and startup, tt, extracted core).

The restart bench's operating point, with the 20 uA sink against the start-up, converges only by ngspice's transient fallback at every corner, and the sign-off says so in a note. The bias current is held at 0.05 to 0.16 uA there, and the figure is read 95 to 100 us after the sink lets go, when the output is back at 1.198 to 1.201 V (`signoff run`, restart, extracted core of commit 1af99a3).

With the new start-up the sink no longer stops the core outright: the start-up pulls against it, and the bias is held at 0.05 to 0.16 uA, against 1.5 to 2.6 uA running. A second row, bias_restart_held (at most 0.5 uA), checks that the bench still starts from a stopped core, so that bias_restart cannot pass because the sink failed to hold it. While held, the start-up node sits at 1.7 to 1.8 V; once the core runs, xsense holds it at 3 to 7 mV, so xstart is off (`signoff sim`, restart, ss_cold and ff_hot, extracted core, with the start-up node saved).

The bench's first draft loaded the output with an ideal 1 mA sink. With the bias held and the pass device off, the sink drove the output to -11.6 V at the operating point, and 60 us later it had only come back to 4 mV (restart, tt, first draft of 60 us). The load is now 1 mA that fades below 50 mV, as in the startup bench, and the output is back at 1.2 V well before the figure is read.
