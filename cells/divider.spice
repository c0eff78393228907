* trim divider, rppd string with a 16-tap switch tree
.subckt divider vout fb vss t0 t0b t1 t1b t2 t2b t3 t3b

* upper string, vout to tap 0
* 1 um width keeps the string capacitance and the fb pole in check, and eight long units hold the ratio spread near 0.7 mV
xrupper1 vout upper1 vss rppd w=1u l=56.230u
xrupper2 upper1 upper2 vss rppd w=1u l=56.230u
xrupper3 upper2 upper3 vss rppd w=1u l=56.230u
xrupper4 upper3 upper4 vss rppd w=1u l=56.230u
xrupper5 upper4 upper5 vss rppd w=1u l=56.230u
xrupper6 upper5 upper6 vss rppd w=1u l=56.230u
xrupper7 upper6 upper7 vss rppd w=1u l=56.230u
xrupper8 upper7 tap0 vss rppd w=1u l=56.230u

* tap steps, 530 ohm at the top down to 472 ohm
* 2 um width halves the contact share, which drifts against the body over temperature and resistor corner
* lengths come from simulation, so tap c sits at 0.6 V for vout = 1.1625 V + 5 mV * c
xrstep0 tap0 tap1 vss rppd w=2u l=3.835u
xrstep1 tap1 tap2 vss rppd w=2u l=3.800u
xrstep2 tap2 tap3 vss rppd w=2u l=3.765u
xrstep3 tap3 tap4 vss rppd w=2u l=3.730u
xrstep4 tap4 tap5 vss rppd w=2u l=3.695u
xrstep5 tap5 tap6 vss rppd w=2u l=3.665u
xrstep6 tap6 tap7 vss rppd w=2u l=3.630u
xrstep7 tap7 tap8 vss rppd w=2u l=3.600u
xrstep8 tap8 tap9 vss rppd w=2u l=3.565u
xrstep9 tap9 tap10 vss rppd w=2u l=3.535u
xrstep10 tap10 tap11 vss rppd w=2u l=3.505u
xrstep11 tap11 tap12 vss rppd w=2u l=3.475u
xrstep12 tap12 tap13 vss rppd w=2u l=3.440u
xrstep13 tap13 tap14 vss rppd w=2u l=3.410u
xrstep14 tap14 tap15 vss rppd w=2u l=3.380u

* lower string, tap 15 to vss
* same units as the upper string, so both halves track
xrlower1 tap15 lower1 vss rppd w=1u l=56.345u
xrlower2 lower1 lower2 vss rppd w=1u l=56.345u
xrlower3 lower2 lower3 vss rppd w=1u l=56.345u
xrlower4 lower3 lower4 vss rppd w=1u l=56.345u
xrlower5 lower4 lower5 vss rppd w=1u l=56.345u
xrlower6 lower5 lower6 vss rppd w=1u l=56.345u
xrlower7 lower6 lower7 vss rppd w=1u l=56.345u
xrlower8 lower7 vss vss rppd w=1u l=56.345u

* switch tree
* minimum width: fb draws no dc current, and every junction on the path lowers the fb pole
xsw0_0 pair0 t0b tap0 vss sg13_hv_nmos w=0.3u l=0.45u
xsw0_1 pair0 t0 tap1 vss sg13_hv_nmos w=0.3u l=0.45u
xsw0_2 pair1 t0b tap2 vss sg13_hv_nmos w=0.3u l=0.45u
xsw0_3 pair1 t0 tap3 vss sg13_hv_nmos w=0.3u l=0.45u
xsw0_4 pair2 t0b tap4 vss sg13_hv_nmos w=0.3u l=0.45u
xsw0_5 pair2 t0 tap5 vss sg13_hv_nmos w=0.3u l=0.45u
xsw0_6 pair3 t0b tap6 vss sg13_hv_nmos w=0.3u l=0.45u
xsw0_7 pair3 t0 tap7 vss sg13_hv_nmos w=0.3u l=0.45u
xsw0_8 pair4 t0b tap8 vss sg13_hv_nmos w=0.3u l=0.45u
xsw0_9 pair4 t0 tap9 vss sg13_hv_nmos w=0.3u l=0.45u
xsw0_10 pair5 t0b tap10 vss sg13_hv_nmos w=0.3u l=0.45u
xsw0_11 pair5 t0 tap11 vss sg13_hv_nmos w=0.3u l=0.45u
xsw0_12 pair6 t0b tap12 vss sg13_hv_nmos w=0.3u l=0.45u
xsw0_13 pair6 t0 tap13 vss sg13_hv_nmos w=0.3u l=0.45u
xsw0_14 pair7 t0b tap14 vss sg13_hv_nmos w=0.3u l=0.45u
xsw0_15 pair7 t0 tap15 vss sg13_hv_nmos w=0.3u l=0.45u

xsw1_0 quad0 t1b pair0 vss sg13_hv_nmos w=0.3u l=0.45u
xsw1_1 quad0 t1 pair1 vss sg13_hv_nmos w=0.3u l=0.45u
xsw1_2 quad1 t1b pair2 vss sg13_hv_nmos w=0.3u l=0.45u
xsw1_3 quad1 t1 pair3 vss sg13_hv_nmos w=0.3u l=0.45u
xsw1_4 quad2 t1b pair4 vss sg13_hv_nmos w=0.3u l=0.45u
xsw1_5 quad2 t1 pair5 vss sg13_hv_nmos w=0.3u l=0.45u
xsw1_6 quad3 t1b pair6 vss sg13_hv_nmos w=0.3u l=0.45u
xsw1_7 quad3 t1 pair7 vss sg13_hv_nmos w=0.3u l=0.45u

xsw2_0 octet0 t2b quad0 vss sg13_hv_nmos w=0.3u l=0.45u
xsw2_1 octet0 t2 quad1 vss sg13_hv_nmos w=0.3u l=0.45u
xsw2_2 octet1 t2b quad2 vss sg13_hv_nmos w=0.3u l=0.45u
xsw2_3 octet1 t2 quad3 vss sg13_hv_nmos w=0.3u l=0.45u

xsw3_0 fb t3b octet0 vss sg13_hv_nmos w=0.3u l=0.45u
xsw3_1 fb t3 octet1 vss sg13_hv_nmos w=0.3u l=0.45u
.ends divider
