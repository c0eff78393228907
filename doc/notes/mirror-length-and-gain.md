# Mirror length and the amplifier's gain

The output resistance of xm3 sets the amplifier's gain and the node pole (see the note on amplifier gain and ESR compensation), and xm3 must keep the finger of xm2b, xm2a, xm3a and every controller tap. Any change of that finger moves the mismatch, the gain and the phase margin together. For an output mirror error e on the output current I, the input offset is e I/gm while the gain is gm VA/I, so at a given gain the offset is e VA/gain and only the product e VA can be improved.

## Long fingers

With 2 um by 2 um fingers in strong inversion, the mirrors' mismatch fell about fourfold, but the gain rose to 71.0 dB at tt (loadreg, tt, schematic) and the phase margin fell to 15.5 degrees at 0.1 mA and 20.3 degrees at 10 mA (loop, tt, schematic). The node pole then sits below both crossovers.

## Wide fingers at 0.45 um

Sixteen times the width at 0.45 um kept the phase margin (52.3 degrees at 10 mA, ss_cold) but cut the mirrors' share of the output sigma only from 7.49 to 5.16 mV, and the gain fell to 42.5 dB at tt (make spread, loadreg and loop, schematic). At the minimum length the threshold rolls off with length, so the kit's length mismatch of 3 nm a device was the largest term, and width does not reduce it. The same devices at 0.6 um gave 3.46 mV, but 48.8 dB at tt and 38.0 degrees at 10 mA, ss_cold.

## Gain set by a triode device

A gain-setting conductance apart from the mirrors was tried with 2 um fingers: a 0.5 by 50 um PMOS from the node to vdd with its gate at vss, a replica on the drain of xm3a, and the cascode bias moved so that both see the same source-drain voltage. The gain was 49.4 dB at 3.3 V but 62.6 dB at 2.7 V, the line regulation at 10 mA was -2.1 mV/V, and the margins at ss_cold were 13.1 and 19.7 degrees (loadreg, tt, and loop, ss_cold, schematic). The triode conductance follows vdd, so this was removed.

## Loads of the wider devices

The wider xm3 drain adds capacitance at the node, and the gates of the wider feedback devices and taps load fbgp and fbgn. With the followers at 40 by 2 um, their gate load on fb cost about 3 degrees at 10 mA (51.8 against 55.1 degrees at ss_cold with 40 by 1 um, loop, schematic).

## Fix

Fingers of 2 by 0.55 um, 16 for each feedback device and 32 for each output device, the followers at 40 by 1 um, and the node capacitor cut from 7 by 7 to 3 by 3 um, so that the 10 mA crossover stays near 1 MHz. With the output nmos mirror at 2 by 4 um fingers, the loop bench gives 78.1 degrees at 0.1 mA and 55.1 degrees at 10 mA at ss_cold, and the mirrors' share of the output sigma is 4.46 mV (loop, ss_cold, and make spread, schematic of commit 36b1111). The gain was 47.3 to 47.8 dB over the corners with 2 by 8 um fingers there (loadreg, schematic of commit eebe2a3). Halving it at the present gain needs a conductance at the node that follows neither the mirrors nor vdd, for example an rppd resistor of about 3 Mohm to vdd with a replica at the drain of xm3a, which is about 11,500 squares for each and is not drawn here.
