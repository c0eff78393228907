# Operating points that did not converge

The kit's rppd subcircuit leaves the thermal node of its r3_cmc model tied to ground only through 1e-12 S, so every resistor adds a nearly singular node, and ngspice starts most operating points of the regulator with gmin stepping. With the regulator powered down, where many nodes sit between devices that are off, the wake bench's first operating point failed at ss_cold after gmin and source stepping (timestep too small), while small changes anywhere in the netlist made it pass.

Fix: the sign-off options raise ngspice's limit of Newton iterations for an operating point (itl1) from 100 to 500, which solved the failing case directly. More gmin or source steps did not help.

The same failure returned for one mismatch sample. With the output nmos mirror drawn as four fingers of 2 by 8 um, the trim bench's first operating point of tt sample 3 failed after gmin and source stepping, and the trim rows lost that sample (trim, tt sample 3, schematic). The spread tool met it once too, for the controller group of seed 3 with an intermediate sizing. With the mirror at 2 by 4 um fingers, which the amplifier's headroom at 2.7 V needs anyway, sample 3 converges (trimmed error 2.13 mV, untrimmed 7.17 mV, code 7), but in that circuit one operating point of tt sample 15 fails the same way and its transient operating point fails too (trim, tt sample 15, schematic of commit 36b1111). Both tools stop on such a failure instead of taking a transient operating point, so the trim rows miss that sample until the operating points of the trim search converge reliably.

After the current limit and the resized amplifier were merged, samples 3 and 15 converged, but four others did not: tt samples 2, 13, 14 and 20 each lost one operating point of the trim bench (sample 2 at 3.6 V, -40 C and 10 mA with the default code), after a singular matrix at the internal nodes of divider resistors and gmin and source stepping (`signoff run`, trim, tt, schematic of commit b75544f). The same deck of sample 2 was run again by hand with three changes of the options. gmin raised from 1e-12 to 1e-11 S still lost one point. itl1 1000 with 50 gmin and source steps had not solved its first point after about 12 minutes and was stopped. rshunt=1e12, 1 pS from every node to ground, solved all 41 points in about 2 minutes.

Fix, in two parts. The sign-off options add rshunt=1e12 for every bench, 1 pA per volt, about 2e-7 of the divider's 5 uA. With it the whole sign-off lost only sample 20, at 2.7 V, -40 C, 0.1 mA and code 8, where every strategy of the operating point failed while the same point at -39.9 C or 2.701 V converged at once (`signoff run`, trim, tt, schematic of commit 1aa4f04). The trim search therefore runs a sample again when one of its points fails, and in the second and third attempts reaches each point as the end of a two-point DC sweep of the supply from 1 mV above or below it, so that Newton starts from the neighbour's solution. A sweep from 1 mV above used for every sample instead lost samples 5, 11 and 12 in their turn, so the plain operating point stays the first attempt. Sample 20 trims on the second attempt (3.65 mV after trim, 13.5 mV before).

## The drive bench at 10 mA

The drive bench solved its 10 mA operating point afresh after the 0.1 mA one. With the substrate ties drawn in bias, pushpull and refctl, that point of tt sample 11 failed Newton, gmin and source stepping, and ngspice's transient fallback stopped with the output at 0.16 V and 18.3 mA still charging the output capacitor. The row pushpull_off_samples then read 1.707 V at the pull-down's gate against its 0.3 V (`signoff run` in CI on commit 10bc8f6, every block extracted), while the same sample read 0.063 V on commit 4a9a49a, before the ties (`signoff sim signoff/paurex.toml drive --corner tt`, every block extracted). The circuit's DC solution had not moved: ngspice took another path to it.

Fix: the bench reaches 10 mA by a DC sweep of the load from the 0.1 mA point in steps of 0.1 mA, each step starting from the last one's solution, and writes no 10 mA table if the sweep stops short, so the measurement fails. Sample 11 then reads 0.0623 V at 10 mA. The other 19 samples read what the fresh operating points gave to within 4e-8 V, and no point takes the fallback (`signoff sim signoff/paurex.toml drive --corner tt`, every block extracted, on commit 10bc8f6 with the swept deck).
