# Wake-up inrush

At en_amp the output is at 0 V, so the amplifier drives the gate fully down. Without a limit the pass device carried 217 mA at tt and the output overshot, so that at 1 mA the output was still 18 mV away from its final value when ready rose (wake at tt, schematic).

Fix: a second sense finger in the pass block feeds a current limit in the amplifier. Its current, divided by 12.5, is compared with a 2 uA copy of the bias, and five times the excess lifts the amplifier node. The pass current now holds near 40 mA while the output ramps, after a peak of 120 mA for under 1 us while the limit takes hold. The output is within 1% of its final value 106 us after en, and within 6 mV of it from ready onward at 0.1 mA.
