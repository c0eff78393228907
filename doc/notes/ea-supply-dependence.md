# Amplifier offset that moved with vdd

The output mirror xm3 has its drain at the amplifier node, which tracks vdd, while xm3a had its drain at the NMOS diode, a fixed 0.72 V. With 0.45 um devices, whose current changes by about 7% per volt of vds, the balance of the node moved with vdd by 3.7 mV at the output from 2.7 to 3.6 V.

Fix: a PMOS cascode (xm3c) on xm3a, biased from a two-diode stack hung from vdd, so that the vds of xm3a tracks vdd like that of xm3. The line term fell to about 0.3 mV/V (loadreg at tt, schematic).
