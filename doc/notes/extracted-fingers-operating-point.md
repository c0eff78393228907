# Operating point with the fingers of the drawn blocks apart

Magic extracts every finger of a drawn transistor as a device of its own. With the mirror fingers of the amplifier (xm2a, xm2b, xm3, xm3a) or the controller's taps split this way, ngspice found no operating point for the regulator: dynamic and true gmin stepping and source stepping all failed, with the node voltages gone to NaN, and the transient fallback stopped after its default 10 us with the 1 uF output still charging. The loop bench then read a 87 degree margin and 43.5 dB of gain at both loads, from a state with vout near 0.3 V and the current limit engaged (loop, tt, with the extracted controller of the first drawing, and with the schematic's mirror fingers written out one device each). Each half of the amplifier's mirrors split alone still converged; both together did not. Neither `gminfactor`, `srcsteps`, `noopiter`, KLU, a larger `abstol`, nodesets on the gate and the follower nodes, a clamp or a resistor on vout, nor a longer transient fallback (`optran`) gave the right state at 1 and 10 mA.

Fix: the simulated netlist of a drawn block is Magic's flat extraction with the fingers that share model, length, finger width and all four nets merged into one device of ng fingers, as the schematic writes them, and their drain and source areas and perimeters summed onto the right terminal (`layout/extract.py`, run by `make layout`). Wiring capacitance and every other device are kept. Shorted dummies, with every terminal on one net, are dropped, as LVS drops them. The sign-off takes this netlist through the `extracted` key of each drawn cell and matches it to the schematic. Mismatch is drawn once for each merged device, whose area is the sum of its fingers', as in the schematic. With the merged netlist of the controller the operating point converged by gmin stepping again and the loop bench gave 83.6 and 65.7 degrees (loop, tt, extracted controller).
