# Level shifter default without dvdd

A weak pull-down alone on the output node did not hold out low while vdd ramped with dvdd at 0 V: the latch came up the wrong way. The fix combines three parts. The two latch pull-ups are unequal (0.5/3 against 0.5/10), a default pull-down acts on the node that drives outb, and 14 fF of MIM ties the other latch node to vdd. out now peaks at 11 to 20 mV over the three corners during a 1 ms ramp to 3.6 V (level shifter bench with a 50 fF load to vss, schematic).

Below the NMOS threshold nothing can hold out low against load capacitance to vdd, such as PMOS gates. With 10 fF from out to vdd beside 50 fF to vss, out peaks at about 90 mV at ss_cold. The gates that the enables drive are therefore kept small.

The input inverter uses sg13_hv devices, because an sg13_lv NMOS leaked about 7 nA at ff_hot.
