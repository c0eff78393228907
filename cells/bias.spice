* beta-multiplier bias with switched start-up and power-down
.subckt bias vdd vss en enb ibias

* core
* long, so the copies hold over the supply range
xn1 n1 n1 vss vss sg13_hv_nmos w=4u l=8u
* four fingers of the diode size, 1:4 pair
xn2 p n1 rtop vss sg13_hv_nmos w=16u l=8u ng=4
* 1.92 uA at tt with the 1:4 pair
* rsil's +3100 ppm/K offsets the fall of mobility with temperature, so the current holds
* within 2% at tt from -40 to 85 C, and the quiescent current peaks at fast resistors, not at 85 C
xr rtop rmid vss rppd w=0.5u l=74.95u b=0
xrs rmid vss vss rsil w=0.5u l=2200u b=0
* about 1.1 V source-gate at 2 uA
xp1 n1 p vdd vdd sg13_hv_pmos w=4u l=4u
xp2 p p vdd vdd sg13_hv_pmos w=4u l=4u

* output, 1:1 copy of the diode
xout ibias n1 vss vss sg13_hv_nmos w=4u l=8u

* power-down clamps, minimum size
xoffn n1 enb vss vss sg13_hv_nmos w=0.5u l=0.5u
xoffp p en vdd vdd sg13_hv_pmos w=0.5u l=0.5u

* start-up
* the rising edge of en lifts kick, which pulls p low until the core raises n1;
* xhold keeps lifting kick while enabled, so a core with no current starts again
* at any time, and xsense holds kick low against it once the core runs
* 150 fF, so kick rises to about 90% of en
xkick en kick cap_cmim w=10u l=10u
* weak, because enb falls some ns after en rises and must not drain the kick
xclear kick enb vss vss sg13_hv_nmos w=0.5u l=8u
* on once n1 carries the core current, and holds kick within 10 mV of vss against xhold
xsense kick n1 vss vss sg13_hv_nmos w=1u l=1u
* long and narrow: 0.11 to 0.36 uA over the corners from 2.7 to 3.6 V, all that the start-up draws while the core runs
xhold kick enb vdd vdd sg13_hv_pmos w=0.5u l=200u
* long, limits the start-up pulse to tens of uA
xstart p kick vss vss sg13_hv_nmos w=0.5u l=2u

.ends bias
