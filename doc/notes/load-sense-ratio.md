# Load-sense division

The controller's load term divides the sense current by 200 in W/L: xci is 20 by 1 um and each copy (xco1, xco2) 1 by 10 um, for N = 200000 with the sense device's 1000. At 1 mA the sense current is about 1.05 uA, and the two devices then run at very different inversion levels and lengths, so the copies do not follow W/L. xco1 carries 13.7 nA at tt, 12.1 nA at ss_cold and 14.6 nA at ff_hot, a division by 76, 86 and 72 (operating point of the regulator at 1 mA, schematic of commit 74ddbb3). Ic is therefore about 2.6 times the plan's IL/N at 1 mA, which lifts vrefp by about 70 uV per mA of load instead of 25 uV.

Every row holds with it. The load regulation is 0.172 mV/mA at worst (loadreg, ff_hot, schematic of commit a510220), inside the 0.5 mV/mA limit. A division that follows W/L needs the diode and the copies built from one unit device, which at 1/200 is far larger than the present pair. It is not changed here, and the sizing comment in the schematic states the measured division.
