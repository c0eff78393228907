# Wake-up inrush

At en_amp the output is at 0 V, so the amplifier drives the gate fully down. Without a limit the pass device carried 217 mA at tt and the output overshot, so that at 1 mA the output was still 18 mV away from its final value when ready rose (wake at tt, schematic).

A second sense finger in the pass block feeds a current limit in the amplifier, which lifts the pass gate against the driver's pull-down. The driver's pull-down has a 10 uA ceiling (xmdl, a copy of the NMOS bias), which slows the first fall of the gate, and the limit takes hold once its own output passes the ceiling less the driver's 4 uA pull-up. The pass current holds at the lower limit until the output passes 0.53 V (ff_hot) to 0.73 V (ss_cold), and the foldback then raises it by half for the rest of the ramp, so the supply peaks at the end of the ramp. Neither level oscillates. The limit loop and the foldback are described in the note "Current-limit oscillation and early onset".

| Corner | Supply with the output at 0.3 V (mA) | Peak at the end of the ramp (mA) | Ripple over 30% to 70% of the ramp (mA) |
|---|---|---|---|
| tt | 33.1 | 46.6 | 0.08 |
| ss_cold | 26.3 | 37.0 | 0.06 |
| ff_hot | 44.2 | 61.5 | 0.13 |
| ff_cold_slowrc | 22.6 | 31.3 | 0.04 |

The figures are from the wake bench at 1 mA (schematic). wake_us is 33.9 us at ff_hot and 58.2 us at ff_cold_slowrc, and the output is within 0.01 mV of its final value from ready onward at every corner. The ripple is taken about the supply current's 1 us running mean, so the slope of the foldback is not counted.

The first limit lifted the amplifier node instead of the gate. The supply peaked at 120 mA at tt and 152 mA at ff_hot, and five times more clamp gain made the peak worse (182 mA at ff_hot). The 10 uA ceiling brought the peak at ff_hot to 72 mA, but that figure was the top of an oscillation of the limit loop at about 3.5 MHz, which ran through the whole ramp at every corner.

An ideal 10 mA current sink lets the operating point settle with vout below ground, held by junctions, where the limit is active. The loop, psrr and eaop benches therefore give ngspice a nodeset of 1.2 V on vout.
