* dynamic push-pull driver at the pass gate
.subckt pushpull vdd vss fbgp fbgn gate ibias ilim en enb

* taps of the follower feedback devices, about 0.37 uA each at tt
* 1.1 um long, twice the feedback devices, for matching; 44 um2 each
xtp1 sp1 fbgp vdd vdd sg13_hv_pmos w=20u l=1.1u ng=2
xcp1 cp1 vss sp1 vdd sg13_hv_pmos w=4u l=1u
xtp2 sp2 fbgp vdd vdd sg13_hv_pmos w=20u l=1.1u ng=2
xcp2 up vss sp2 vdd sg13_hv_pmos w=1u l=1u
xtn sn fbgn vdd vdd sg13_hv_pmos w=20u l=1.1u ng=2
xcn nd vss sn vdd sg13_hv_pmos w=4u l=1u

* nmos copies of the fbgn tap, 32 units against 40 and 26
* the trip points lie 6 to 12 mV of output error out at dc, beyond the specified step at every corner:
* a trip inside it let the driver and the amplifier take turns on the gate for 15 us at ss_cold;
* they are not centred, because the amplifier itself runs with I2a 2 to 11% above I2b
xnd nd nd vss vss sg13_hv_nmos w=16u l=8u ng=32
xsd dn nd vss vss sg13_hv_nmos w=20u l=8u ng=40
xsu usink nd vss vss sg13_hv_nmos w=13u l=8u ng=26

* load term
* that imbalance grows by about 3% from 0.1 to 10 mA, so both nodes also sink a copy
* of the limit's sense current, about 5 nA at 10 mA
xld dn ilim vss vss sg13_hv_nmos w=0.5u l=12u
xlu usink ilim vss vss sg13_hv_nmos w=0.5u l=12u

* enable
xed cp1 en dn vss sg13_hv_nmos w=1u l=0.5u
xeu up en usink vss sg13_hv_nmos w=1u l=0.5u

* off: dn at vss, up at vdd, and the pull-down tap's drain at vss, so that no stored charge lifts dn on enable
xhd dn enb vss vss sg13_hv_nmos w=0.5u l=0.5u
xhu up en vdd vdd sg13_hv_pmos w=0.5u l=0.5u
xhc cp1 enb vss vss sg13_hv_nmos w=1u l=0.5u

* limit in command
* permit falls above 17 to 23 mA of pass current and opens the pull-down, so that it never
* works against the limit's pull-up on the gate
xpr permit ibias vdd vdd sg13_hv_pmos w=1u l=8u
xpl permit ilim vss vss sg13_hv_nmos w=1u l=4u

* clamps
* two thresholds hold each node's swing; drawn, with 0.1 to 0.25 pF of wiring on the nodes,
* it still takes 2.7 to 10 us to come back
xkd1 dn dn kd vss sg13_hv_nmos w=0.5u l=1u
xkd2 kd kd vss vss sg13_hv_nmos w=0.5u l=1u
xku1 ku ku vdd vdd sg13_hv_pmos w=0.5u l=1u
xku2 up up ku vdd sg13_hv_pmos w=0.5u l=1u

* output devices, 47 to 228 uA pulling down and 70 to 140 uA pulling up with the output held 20 mV off
xmd gate permit pd vss sg13_hv_nmos w=4u l=0.5u
xmn pd dn vss vss sg13_hv_nmos w=2.5u l=0.5u
xmp pu up vdd vdd sg13_hv_pmos w=8u l=0.5u
xmc gate vss pu vdd sg13_hv_pmos w=8u l=0.5u

.ends pushpull
