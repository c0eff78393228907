# Amplifier transconductance at the controller's taps

The gm bench reads the amplifier as the controller sees it. Two pmos taps of the controller's size (8 units of 8 by 0.55 um) sit on fbgp and fbgn, with their drains held at 0.6 V by the sources through which their currents are read, and the pass device loads the gate. vrefp and fb are driven through 5 k and 60 k around 0.6 V. Each tap carries K times the current of its feedback device, and the two feedback currents move apart by 2(vrefp - fb)/Rd, so

    gm = d(i_tapp - i_tapn) / d(vrefp - fb) = 2K/Rd

which is 80 uS in the plan (K 2, Rd 50 k).

The schematic gives 84.5 uS at tt, 78.7 uS at ss_cold and 91.9 uS at ff_hot (gm, schematic of the 8 um mirror unit). The figure stands above the plan at every corner because the taps work at about 2.7 V of source-drain voltage at tt, while the feedback devices, whose drains sit at na and nb near 1.6 V, have about 1 V less, so the taps' output conductance adds to K. At ff_hot the sheet resistance of rppd is 10% below its typical value, and the figure is then within 0.2 uS of the 92 uS bound. The same excess appears in the adaptive-reference ratio 2K Rf/Rd, which is measured separately by the arc bench.
