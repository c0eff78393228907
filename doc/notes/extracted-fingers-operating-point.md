# Operating point with the fingers of the drawn blocks apart

Magic extracts every finger of a drawn transistor as a device of its own. With the controller simulated from that netlist, the benches that start from an operating point lost the regulator's working state. At tt the step bench started with vout at -3.44 V and 181 mA of supply current, recovered only by 90 us, and read 11.7 mV of undershoot against 4.30 mV on the schematic. The loop bench gave 43.5 dB of loop gain and 87 degrees at both loads at tt, a state with vout near 0.3 V and the current limit engaged, and at ss_cold its gain never reached 0 dB. One of 20 refpin samples at tt found no operating point (step, loop and refpin, extracted controller of its first drawing). The schematic's mirror fingers of the amplifier (xm2a, xm2b, xm3, xm3a), written out one device each, did the same, although each half alone still converged.

Where both netlists converge they give the same point (38.3 nA in the reference pin at tt), so the circuit is not at fault but the path of the search. Direct Newton fails for the whole regulator with either netlist. With the fingers apart, dynamic and true gmin stepping and source stepping also failed, with the node voltages gone to NaN, and the transient fallback stopped after its default 10 us with the 1 uF output still charging. Two wrong states were reached:

| Corner | State |
|---|---|
| tt | vout at -4.17 V, fb at -0.77 V, fbgn at vdd, held by the benches' ideal current sink |
| ss_cold | the amplifier's nmos bias (ndio, ncas) at 0 V, fbgp and fbgn near 1.05 V, 134 uA out of the reference pin, the bias block in its zero-current state |

None of these helped: `gminfactor`, `srcsteps`, `noopiter`, KLU, a larger `abstol`, `rshunt` of 1e9 or 1e14, nodesets on the gate, the follower nodes and the bias, a diode or an off nmos from vss to vout, a 10 k resistor on vout, and a longer transient fallback (`optran` up to 2 ms, with and without supply ramping). The wake bench, which starts the regulator through the sequencer, was not affected.

Fix: the simulated netlist of a drawn block is Magic's flat extraction with the fingers that share model, length, finger width and all four nets merged into one device of ng fingers, as the schematic writes them, with their drain and source areas and perimeters summed onto the right terminal (`layout/extract.py`, run by `make layout`). Wiring capacitance and every other device are kept as Magic gives them, and shorted dummies are dropped, as LVS drops them. Each drawn cell takes this netlist through its `extracted` key, and the sign-off matches it to the schematic. Mismatch is drawn once for each merged device, whose area is the sum of its fingers', as in the schematic. With it the operating point converges by gmin stepping at every corner tried, and the loop bench gives 83.6 and 65.7 degrees at tt, 81.5 and 63.0 at ss_cold and 81.8 and 62.0 at ff_cold_slowrc (loop, extracted controller, schematic amplifier).

The ss_cold state above also showed that the bias block had a zero-current solution which its start-up did not leave while en stayed high: a 200 us transient started from it stayed there. That start-up has since been made to act whenever the bias is enabled (design note "Bias that stayed at zero current while enabled").
