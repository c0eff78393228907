# Current-limit oscillation and early onset

The current limit compares a copy of the pass current with a copy of the bias. The second sense finger of the pass block (xmlim, one finger of 1000) feeds the diode xmld, and xmls copies 1/12.5 of its current against the 2 uA of xmlr. The excess leaves the diode xmlj, and five times it is mirrored by xmlg onto the pass gate, where it works against the driver's pull-down. That pull-down is capped at 10 uA by xmdl, and its standing pull-up is 4 uA, so the limit holds the pass current once its own output passes 6 uA. Above a threshold voltage on vout, xmlf connects a second diode (xmlx, 12 fingers against the 25 of xmld), which takes a third of the sense current and raises the limit by half.

| Figure | tt | ss_cold | ff_hot | ff_cold_slowrc |
|---|---|---|---|---|
| Onset in regulation, 1% drop from the output at 1 mA (mA) | 46.6 | 37.0 | 61.5 | 31.2 |
| Current held by a 4 ohm overload (mA) | 33.5 | 26.4 | 44.8 | 23.7 |
| Limit loop phase margin at the 4 ohm overload (deg) | 87.3 | 87.5 | 87.3 | 87.2 |
| Limit loop crossover (MHz) | 2.09 | 1.98 | 2.18 | 2.12 |
| Limit loop gain at 1 kHz (dB) | 43.5 | 42.4 | 43.1 | 43.8 |

All figures are from the schematic, limit bench. The supply current settles to within 0.5 uA peak-to-peak with the 4 ohm overload and to within 1 nA after the 10.5 mA resistive step at every corner.

## Oscillation of the limit loop

The earlier limit sent its excess current into the amplifier node (eo) instead of the gate. With the output low the amplifier drives eo down, and the limit's current lifts it. That loop held two slow poles: eo, an integrating node of its MIM capacitor and a few megohms, and the gate with its 2.5 pF behind the source-follower driver, whose pull-down is capped at 10 uA. Its gain at 1 kHz was 54 dB with the crossover near 10 MHz (limit bench at tt, schematic), so it could not be stable, and the gate's slew limit set the amplitude of the swing.

The limit bench on the earlier circuit (schematic) showed:

| Case | Corner | Figure |
|---|---|---|
| 4 ohm overload | tt | supply 29 to 53 mA at about 3.5 MHz (24.2 mA peak-to-peak) |
| 4 ohm overload | ff_cold_slowrc | 19.5 mA peak-to-peak |
| 0.1 to 10.5 mA resistive step, settled | ff_cold_slowrc | supply 4.4 to 18.7 mA, output 1190.3 to 1194.7 mV |
| Onset in regulation | tt, ff_cold_slowrc | 20.5 mA, 13.4 mA |

Finding R20 of the design review reports the same oscillation through the whole wake-up ramp on the earlier circuit, with the supply between 28 and 53 mA at tt, 23 and 40 mA at ss_cold and 39 and 70 mA at ff_hot (wake, schematic). The wake bench was not rerun here on the earlier circuit.

Fix: the limit now mirrors its excess straight onto the gate (xmlg). Once its current exceeds the driver's net pull-down, the driver sits at its 10 uA ceiling and the amplifier node is parked low by the amplifier itself, so eo leaves the loop. The gate, with its 2.5 pF against output resistances of megohms, is then the one slow pole. The other poles of the loop (the sense diode, the comparison node clamped by xmlj, the mirror onto the gate) are estimated from the device sizes to lie above 100 MHz. The loop gain is the pass transconductance divided by 2500 over the gate capacitance, which gives the crossover near 2 MHz and the 87 degrees above. The limit bench finds the margin with Tian's method at the pass gate while a 4 ohm load holds the limit engaged.

## Early onset in regulation

The onset was low for two reasons. In regulation the sense finger's drain sits at the diode's 0.6 to 0.8 V, so its Vds is about 0.5 V larger than that of the pass device, whose drain is at 1.2 V. With 0.45 um devices the finger then carries more than 1/1000 of the pass current. During the wake-up ramp the difference has the other sign, so the limit that held about 40 mA with the output low acted near 20 mA in regulation at tt. The 2 uA reference is a copy of the bias, which the Paurex architecture (section Blocks) puts at about 1.2 uA at ss_cold, and the threshold falls with it at the slow-resistor, cold corners, to 13.4 mA at ff_cold_slowrc.

Fix: the foldback (xmlx, xmlf) raises the limit by half once vout is above a threshold voltage, and the limit's output now has to overcome the driver's net 6 uA pull-down, which adds 1.2 uA to the 2 uA reference. Both scale with the bias, so the threshold still moves with the resistor corner and temperature, by a factor of two between ff_cold_slowrc and ff_hot. The foldback switch xmlf has its source at vss and vout on its gate, so it turns on between 0.53 V (ff_hot) and 0.73 V (ss_cold) and is fully on in regulation at every corner (wake, schematic).

A first version placed the switch above the second diode, as a follower whose source was the diode's drain. It reached full effect only near 1.2 V at ss_cold, and with the regulator powered down its source node sat between two devices that were both off, so the wake bench's first operating point failed at ff_cold_slowrc after gmin and source stepping. With the switch at vss the same operating point converges with dynamic gmin stepping.

With a resistive load the foldback leaves two solutions over a small range of loads past the onset, where the load line crosses the rising part of the limit's curve. A load that the output holds in regulation keeps it there, and every load below the lower limit (23.7 mA at ff_cold_slowrc) starts. A single DC sweep cannot cross that range, so the limit bench sweeps in pieces of 1 mS and stops once the output is 2% down.
