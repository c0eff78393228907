# Operating point with the extracted controller

With refctl simulated from its extraction, the benches that start from an operating point lost the regulator's working state. At tt the operating point of the step bench had vout at -3.44 V and a supply current of 181 mA. The output recovered only by 90 us, so the undershoot was taken from a level that had not settled and read 11.7 mV, against 4.30 mV on the schematic. In the refpin bench one of the 20 samples at tt found no operating point at all. The loop bench at tt gave 43.5 dB of loop gain and 87 degrees of margin at both loads, and at ss_cold its loop gain never reached 0 dB (step and loop, tt and ss_cold, extracted layout of commit 7b892a2).

The extracted netlist and the schematic give the same operating point where both are found (38.3 nA in the reference pin at tt, 1 mA), so the fault is not in the extracted circuit. The difference is the path of ngspice's operating-point search. Direct Newton fails for the whole regulator with either netlist and falls back to gmin stepping, and with the extraction's finger-by-finger devices that search ends in another solution. At ss_cold the same happens with the controller of commit 602c13d once each of its fingers is written as its own device, so it is not due to the cascodes. Two such solutions were found:

| Corner | State | What holds it |
|---|---|---|
| tt | vout at -4.17 V, fb at -0.77 V, fbgn at vdd | the benches' ideal current sink, which pulls vout below ground |
| ss_cold | the amplifier's nmos bias (ndio, ncas) at 0 V, fbgp and fbgn near 1.05 V, 134 uA out of the reference pin | the bias block's zero-current state, which its start-up does not leave while en stays high (a 200 us transient started from it stays there) |

The wake bench, which starts the regulator through the sequencer, is not affected. With the extracted controller it gives 43.4 us and -1.1 mV at tt and 53.6 us and -2.5 mV at ss_cold (wake, extracted layout of commit 7b892a2).

A diode from vss to vout in a trial copy of the benches' supplies is not enough. It gives the working operating point at tt with a 1 mA load, with 38.3 nA in the reference pin as on the schematic, but the step bench then starts with vout at -0.24 V and the loop bench still gives 43.5 dB and 87 degrees at both loads (tt, extracted layout). At ss_cold the bias stays in its zero-current state, and nodesets on the bias nodes are dropped once gmin stepping starts.

The benches that start from an operating point with everything enabled need a start that cannot reach these states, for example the operating point reached by a short transient through the start-up, as wake does, or a load that cannot pull vout below ground together with a bias start-up that acts whenever the bias current is zero while enabled. Of these benches only step, loop and refpin were run with the extraction.
