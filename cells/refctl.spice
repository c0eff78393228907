* adaptive reference controller
.subckt refctl vdd vss vref vrefp isen fbgp fbgn en enb

* error current into the vrefp end: 2 I2a in, 2 I2b out
* taps of the feedback devices' 8 um finger, 4 fingers for I2
* cascodes with their gates at vss hold every tap drain near 1.4 V, so the legs into rf and into the nmos diodes see the same vds
* cascodes at the taps' current density, 1 um long for output resistance
* nmos copies 1:2 in 4 um by 8 um fingers, strong inversion
xta1 sa1 fbgp vdd vdd sg13_hv_pmos w=64u l=0.55u ng=8
xca1 ca1 vss sa1 vdd sg13_hv_pmos w=16u l=1u ng=2
xsa1 vrefp en ca1 vss sg13_hv_nmos w=4u l=0.5u
xtb1 sb1 fbgn vdd vdd sg13_hv_pmos w=32u l=0.55u ng=4
xcb1 cb1 vss sb1 vdd sg13_hv_pmos w=8u l=1u
xsb1 kb en cb1 vss sg13_hv_nmos w=4u l=0.5u
xkb kb kb vss vss sg13_hv_nmos w=4u l=8u
xkb1 ks1 kb vss vss sg13_hv_nmos w=8u l=8u ng=2
xks1 vrefp en ks1 vss sg13_hv_nmos w=4u l=0.5u

* the same current out of the vref end, so the pin carries only the mismatch of the two ends
xtb2 sb2 fbgn vdd vdd sg13_hv_pmos w=64u l=0.55u ng=8
xcb2 cb2 vss sb2 vdd sg13_hv_pmos w=16u l=1u ng=2
xsb2 vref en cb2 vss sg13_hv_nmos w=4u l=0.5u
xta2 sa2 fbgp vdd vdd sg13_hv_pmos w=32u l=0.55u ng=4
xca2 ca2 vss sa2 vdd sg13_hv_pmos w=8u l=1u
xsa2 ka en ca2 vss sg13_hv_nmos w=4u l=0.5u
xka ka ka vss vss sg13_hv_nmos w=4u l=8u
xka2 ks2 ka vss vss sg13_hv_nmos w=8u l=8u ng=2
xks2 vref en ks2 vss sg13_hv_nmos w=4u l=0.5u

* off, the legs run into vss below the cascodes, so that no drain charges to vdd and kicks the reference on enable
xda1 ca1 enb vss vss sg13_hv_nmos w=1u l=0.5u
xdb1 cb1 enb vss vss sg13_hv_nmos w=1u l=0.5u
xdb2 cb2 enb vss vss sg13_hv_nmos w=1u l=0.5u
xda2 ca2 enb vss vss sg13_hv_nmos w=1u l=0.5u

* load sense: IL/1000 from the sense device, divided by 200 in W/L (N = 200000)
* at 1 uA the 1 um diode and the 10 um copies do not scale by W/L, so the copy carries about 1/76 at tt
xsi isen en si vss sg13_hv_nmos w=4u l=0.5u
xci si si vss vss sg13_hv_nmos w=20u l=1u ng=2
xco1 vref si vss vss sg13_hv_nmos w=1u l=10u
xco2 cp si vss vss sg13_hv_nmos w=1u l=10u
xcp cp cp vdd vdd sg13_hv_pmos w=1u l=4u
xcp2 vrefp cp vdd vdd sg13_hv_pmos w=1u l=4u

* rf 5 k: 2K Rf/Rd = 0.4
xrf vrefp vref vss rppd w=1u l=19u
.ends refctl
