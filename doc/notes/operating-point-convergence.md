# Operating points that did not converge

The kit's rppd subcircuit leaves the thermal node of its r3_cmc model tied to ground only through 1e-12 S, so every resistor adds a nearly singular node, and ngspice starts most operating points of the regulator with gmin stepping. With the regulator powered down, where many nodes sit between devices that are off, the wake bench's first operating point failed at ss_cold after gmin and source stepping (timestep too small), while small changes anywhere in the netlist made it pass.

Fix: the sign-off options raise ngspice's limit of Newton iterations for an operating point (itl1) from 100 to 500, which solved the failing case directly. More gmin or source steps did not help.
