# Wake-up inrush

At en_amp the output is at 0 V, so the amplifier drives the gate fully down. Without a limit the pass device carried 217 mA at tt and the output overshot, so that at 1 mA the output was still 18 mV away from its final value when ready rose (wake at tt, schematic).

A second sense finger in the pass block now feeds a current limit in the amplifier. Its current, divided by 12.5, is compared with a 2 uA copy of the bias, and five times the excess lifts the amplifier node. The pass current holds near 40 mA while the output ramps. The limit takes some hundreds of nanoseconds to act, while the released amplifier node falls at tens of volts per microsecond, so the supply still peaked at 120 mA at tt and 152 mA at ff_hot. Five times more clamp gain made the peak worse (182 mA at ff_hot).

The driver's pull-down now has a 10 uA ceiling (xmdl, a copy of the NMOS bias), which slows the first fall of the gate and brought the peak at ff_hot to 72 mA. The ceiling is well above the driver's 4 uA standing current, and the undershoot at tt and ss_cold stayed at 4.0 mV (step, schematic).

An ideal 10 mA current sink lets the operating point settle with vout below ground, held by junctions, where the limit is active. The loop, psrr and eaop benches therefore give ngspice a nodeset of 1.2 V on vout.
