# Too much amplifier gain for ESR compensation

With 1 um mirror devices the amplifier's gain was 63 dB. The output pole moves with the load over a factor of about 50 in pass transconductance, and the ESR zero sits at 530 kHz. A node capacitance that keeps the 10 mA crossover near 1 MHz then puts the node pole far below the 0.1 mA crossover, and the light load loop has two integrators and no margin.

Fix: the output mirror xm3 is 0.45 um long, so its output resistance holds the gain near 48 dB, and the node capacitance was set by sweeping it (7 um by 7 um of MIM). At tt the loop bench gives 81 degrees at 0.1 mA and 56 degrees at 10 mA (schematic). A larger capacitor (14 um by 14 um) gave 44 degrees at 10 mA.
