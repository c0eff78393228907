# Output mirror headroom with fast devices and slow passives

Once ff_cold_slowrc became a corner, the amplifier's headroom row failed there at 2.7 V: xm4a, the nmos copy under the cascode xm6, kept 142 mV of Vds - Vdsat at 10 mA and 147 mV at 0.1 mA, against 150 mV (`signoff run`, eaop, ff_cold_slowrc, vdd 2.7, schematic of commit b75544f). The resized mirror carries more current than before in fingers of 2 by 4 um, and the cascode's gate sits at the fixed diode voltage ncas, so the source of xm6 is all that xm4a has.

Fix: xm6 is drawn as two fingers of 8 by 1 um instead of one. Its smaller gate-source voltage leaves xm4a 169 mV at ff_cold_slowrc and 182 mV at ss_cold, both at 2.7 V (eaop, schematic). With the wider drain on the amplifier node, the 10 mA margin is 55.8 degrees at ss_cold and 54.6 degrees at ff_cold_slowrc (loop, schematic).
