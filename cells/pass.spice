* pass device and two 1:1000 sense devices
.subckt pass vdd vss gate vout isen ilim
* 1000 fingers of 1.5 um: 10 mA at |Vgs| 1.13 V, slow and cold
xmp vout gate vdd vdd sg13_hv_pmos w=1500u l=0.45u ng=1000
* one finger of the same width and length, so the ratio holds
xmsen isen gate vdd vdd sg13_hv_pmos w=1.5u l=0.45u ng=1
* second finger for the current limit, so the controller's sense stays clean
xmlim ilim gate vdd vdd sg13_hv_pmos w=1.5u l=0.45u ng=1
.ends pass
