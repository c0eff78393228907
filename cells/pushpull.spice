* dynamic push-pull driver at the pass gate
.subckt pushpull vdd vss fbgp fbgn gate ibias ilim en enb

* taps of the follower feedback devices
* 16 by 1.1 um, about a quarter of the feedback device's current: the length buys matching, not gain
xtp1 sp1 fbgp vdd vdd sg13_hv_pmos w=20u l=1.1u ng=2
xcp1 cp1 vss sp1 vdd sg13_hv_pmos w=4u l=1u
xtp2 sp2 fbgp vdd vdd sg13_hv_pmos w=20u l=1.1u ng=2
xcp2 up vss sp2 vdd sg13_hv_pmos w=1u l=1u
xtn sn fbgn vdd vdd sg13_hv_pmos w=20u l=1.1u ng=2
xcn nd vss sn vdd sg13_hv_pmos w=4u l=1u

* nmos copies of the fbgn tap, 32 units against 37 and 29
xnd nd nd vss vss sg13_hv_nmos w=16u l=8u ng=32
xsd dn nd vss vss sg13_hv_nmos w=18.5u l=8u ng=37
xsu usink nd vss vss sg13_hv_nmos w=14.5u l=8u ng=29

* load term: the amplifier's own imbalance grows with the pass current, so both nodes sink
* a copy of the limit's sense current, about 5 nA at 10 mA
xld dn ilim vss vss sg13_hv_nmos w=0.5u l=12u
xlu usink ilim vss vss sg13_hv_nmos w=0.5u l=12u

* pull-down side: dn rises once the fbgp copy exceeds 9/8 of the fbgn copy
xed cp1 en dn vss sg13_hv_nmos w=1u l=0.5u
* pull-up side: up falls once the fbgn copy exceeds 8/7 of the fbgp copy
xeu up en usink vss sg13_hv_nmos w=1u l=0.5u

* off: dn and up at their rails, and the pull-down tap's drain at vss, so no charge lifts dn on enable
xhd dn enb vss vss sg13_hv_nmos w=0.5u l=0.5u
xhu up en vdd vdd sg13_hv_pmos w=0.5u l=0.5u
xhc cp1 enb vss vss sg13_hv_nmos w=1u l=0.5u

* limit in command: permit falls once the limit's sense diode passes about 25 mA of pass current
xpr permit ibias vdd vdd sg13_hv_pmos w=1u l=8u
xpl permit ilim vss vss sg13_hv_nmos w=1u l=6u

* clamps: two thresholds hold each node's swing, so it returns fast
xkd1 dn dn kd vss sg13_hv_nmos w=0.5u l=1u
xkd2 kd kd vss vss sg13_hv_nmos w=0.5u l=1u
xku1 ku ku vdd vdd sg13_hv_pmos w=0.5u l=1u
xku2 up up ku vdd sg13_hv_pmos w=0.5u l=1u

* output devices
xmd gate permit pd vss sg13_hv_nmos w=4u l=0.5u
xmn pd dn vss vss sg13_hv_nmos w=2.5u l=0.5u
xmp pu up vdd vdd sg13_hv_pmos w=8u l=0.5u
xmc gate vss pu vdd sg13_hv_pmos w=8u l=0.5u

* wire estimates
cwd dn vss 5f
cwu up vss 5f
cwn nd vss 5f
cwp permit vss 3f
cwg gate vss 20f
.ends pushpull
