# DC analysis of the macro

A plain DC sweep of the load on the macro, with an ideal current sink and a nodeset on vout alone, ran 10 minutes without a result at ss, -40 C and 3.6 V with slow resistors and capacitors, and stopped with "timestep too small" at ff, -40 C and 3.6 V. A transient at ss_cold with an ideal 1 mA sink and no nodeset started with vout at -5.1 V. Both were seen in an integrator's own runs, outside the project's benches, which reach their points with guide sources, retries, nodesets and the front end's load.

The runs below repeat those cases with ngspice 45 alone, on the decks that `signoff sim signoff/paurex.toml dropout` wrote at each corner (models, parameters and the extracted core of the circuit of commit cec7a4b). The bench part of each deck was replaced by an ideal sink or the front end's sink i = I tanh(v(vout)/50 mV), with and without `.nodeset v(vout)=1.2`, and the options line was cut down. ss_cold_3v6 is the integrator's first case, ss at -40 C and 3.6 V with slow passives and dvdd at 1.32 V. A sweep from 0.1 to 10 mA in 0.1 mA steps counts as converged when it reaches all 100 points with the output near 1.2 V.

| Options | Load sweep, 0.1 to 10 mA | Operating point at 1 mA, ideal sink |
|---|---|---|
| none | fails at every corner with either load, with or without the nodeset | starts between 0.24 and 0.35 V, fails at ff_cold_slowrc |
| rshunt=1e12 | converges at every corner | correct at every corner |
| itl1=500 rshunt=1e12, with or without method=gear | converges at every corner | correct at ss_cold_3v6, the only corner run |
| reltol=1e-4 rshunt=1e12, with itl1=500 or method=gear | converges at every corner | -3.78 V at ss_cold_3v6, the only corner run |
| reltol=1e-4 rshunt=1e12 | not run | -3.78 V at ss_cold_3v6, the only corner run |
| method=gear reltol=1e-4 itl1=500 | fails at every corner | not run |
| method=gear reltol=1e-4 itl1=500 rshunt=1e12 (sign-off) | converges at every corner with either load, with or without the nodeset | correct at tt, ss_cold, ff_hot and ff_cold_slowrc; at ss_cold_3v6 -3.99 V, and -3.78 V at the start of a transient (-3.94 V with the nodeset) |

The operating point at 1 mA was taken at the start of a 20 us transient, and by an op at ss_cold_3v6 and at the four sign-off corners with the sign-off options.

Without rshunt, ngspice reported a singular matrix at five nodes of ea (a_28826_2880 to a_28826_4480) and one of refctl (a_10402_2320). Each is the body of an rppd resistor, the five units of Rd and Rf, which the extraction keeps as a node of its own with 3.4 to 6.1 fF to vss and a fraction of a femtofarad to its neighbours, and no DC path. Dynamic and true gmin stepping and source stepping failed, and the transient fallback either stopped with "timestep too small" or returned an output between 0.24 and 0.36 V, after which the sweep stopped within 0 to 43 points. These runs took 32 to 232 s each, against 2 to 5 s for a converged sweep. With the schematics of ea and refctl and no option at all, the sweep converged at every corner.

With rshunt, the sweep reached every point at every corner whatever the other options, load or nodeset. The operating point at a fixed 1 mA with an ideal sink is the fragile case. At ss_cold_3v6 with reltol=1e-4, Newton iteration, gmin stepping and source stepping fail, and the transient fallback settles in the second solution that the ideal sink holds far below ground (design note "Operating point with the fingers of the drawn blocks apart" found the same state at -4.17 V). The schematics of ea and refctl under the sign-off options land there too (-3.97 V). The front end's sink finds the right point (1.198 V) with the sign-off options, with or without the nodeset. At 10 mA an AC run from a cold operating point found the right point at every corner with either load and with rshunt alone or the sign-off options. At ss_cold itself every start with rshunt was correct, so the -5.1 V start was not reproduced here. The nodeset changed no result in any run.

With the sequencer in the netlist, an operating point at tt with en and rst_n held high has every enable low and vout at 0 V, because the sequencer counts clock cycles (the wake bench's netlist with the clock held low, ngspice alone).

Fix: the datasheet's section "Simulating the macro" states the aids. rshunt=1e12 is required with the extracted core, the enables of the analog netlist are driven high directly, and an operating point at a fixed load uses a load whose current falls to zero with the output. The dcsweep bench runs the plain sweep of an ideal load and an AC run at 10 mA at every corner under the sign-off options, with a row on the output at 10 mA. The floating resistor bodies remain in the extracted netlists, and rshunt stays required until the extraction ties their capacitance to the resistor ends.

## The AC run with every block extracted

With every block extracted, the dcsweep bench's AC run at 10 mA, whose ideal sink was altered from the sweep's 0.1 mA, found its operating point at tt only through ngspice's transient fallback, after gmin and source stepping had failed. In that point the output followed the supply, and the bench printed 0.55 dB of supply rejection at 1 kHz (`signoff run signoff/paurex.toml` on commit b7b436d), against 86.6 dB with the extracted core in the CI run of commit 9bd07f4. The DC sweep itself still reached every point.

Fix: the AC run now draws its 10 mA through the front end's sink, i = I tanh(v(vout)/50 mV), set by a parameter and a reset after the sweep, with the ideal sink at zero. Every corner then finds its operating point without the fallback, and the rejection at 1 kHz reads 86.7 dB at tt, 102.9 dB at ss_cold, 80.9 dB at ff_hot and 105.2 dB at ff_cold_slowrc (`signoff sim signoff/paurex.toml dcsweep` at the four corners). The datasheet's recipe for an AC run follows.
