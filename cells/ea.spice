* error amplifier: cascoded flipped-voltage-follower transconductor and gate driver
.subckt ea vdd vss vrefp fb gate ibias en enb fbgp fbgn ilim vout

* bias input, 2 uA from the bias block
xmb0 ibias ibias vdd vdd sg13_hv_pmos w=4u l=2u
* 1 uA into each follower's feedback node
* 36 um2 each: their difference is a follower offset
xmbta fbgp ibias vdd vdd sg13_hv_pmos w=6u l=6u ng=2
xmbtb fbgn ibias vdd vdd sg13_hv_pmos w=6u l=6u ng=2
* 2 uA for the nmos sinks, 1 uA for the cascode gate
xmbn ndio ibias vdd vdd sg13_hv_pmos w=4u l=2u
xmbc ncas ibias vdd vdd sg13_hv_pmos w=2u l=2u
* 4 uA driver pull-up: sets the gate pole above the 10 mA crossover
xmbd gate ibias vdd vdd sg13_hv_pmos w=8u l=2u

* nmos bias
xmnd ndio ndio vss vss sg13_hv_nmos w=4u l=4u
* 3 uA sinks: 2 uA through each follower, 1 uA through its cascode
* long and wide for matching; the pair's common error only moves the follower bias
xmnsa da ndio vss vss sg13_hv_nmos w=24u l=16u ng=2
xmnsb db ndio vss vss sg13_hv_nmos w=24u l=16u ng=2
* long device: its vgs sets the follower drains near 0.5 V
xmnc ncas ncas vss vss sg13_hv_nmos w=1u l=16u

* cascode bias for the mirror path, about vdd - 2 V
xmcs vcp ndio vss vss sg13_hv_nmos w=2u l=4u
xmcp1 cp1 cp1 vdd vdd sg13_hv_pmos w=2u l=2u
xmcp2 vcp vcp cp1 cp1 sg13_hv_pmos w=2u l=2u

* follower, vrefp side
* wide, body tied to source: low and process-matched level shift
* 40 um2 for the vgs match; longer adds gate load on fb and costs phase at 10 mA
xm1a da vrefp na na sg13_hv_pmos w=40u l=1u ng=2
* common gate holds the follower drain low, so a 0.6 V input biases at 2.7 V
xm5a fbgp ncas da vss sg13_hv_nmos w=10u l=1u
* feedback device, 4 fingers of the 8 um mirror unit, like every controller tap
* 0.55 um: at 0.45 um the threshold roll-off made dl the largest mismatch, and longer
* fingers raise the gain and cost phase at 10 mA
xm2a na fbgp vdd vdd sg13_hv_pmos w=32u l=0.55u ng=4

* follower, fb side
xm1b db fb nb nb sg13_hv_pmos w=40u l=1u ng=2
xm5b fbgn ncas db vss sg13_hv_nmos w=10u l=1u
xm2b nb fbgn vdd vdd sg13_hv_pmos w=32u l=0.55u ng=4

* rd 50 k: gm = 2K/Rd = 80 uS with K = 2
* five straight units in series; 37.8 um each, so the four extra pairs of heads keep the total
xrd1 na rd1 vss rppd w=1u l=37.8u
xrd2 rd1 rd2 vss rppd w=1u l=37.8u
xrd3 rd2 rd3 vss rppd w=1u l=37.8u
xrd4 rd3 rd4 vss rppd w=1u l=37.8u
xrd5 rd4 nb vss rppd w=1u l=37.8u

* output mirrors, ratio K = 2
* short length: its output resistance sets the gain and the node pole
xm3 eo fbgn vdd vdd sg13_hv_pmos w=64u l=0.55u ng=8
xm3a m3c fbgp vdd vdd sg13_hv_pmos w=64u l=0.55u ng=8
* cascode keeps the vds of xm3a tracking vdd like that of xm3, for line regulation
xm3c m4d vcp m3c vdd sg13_hv_pmos w=8u l=1u
* 2 fingers of 4 by 4 um, interleaved: longer leaves xm4a under 150 mV of headroom at 2.7 V
xm4 m4d m4d vss vss sg13_hv_nmos w=8u l=4u ng=2
xm4a m6s m4d vss vss sg13_hv_nmos w=8u l=4u ng=2
* cascode on the nmos side, so the node follows vdd
* two fingers: a smaller vgs leaves xm4a its headroom at 2.7 V with fast devices and slow passives
xm6 eo ncas m6s vss sg13_hv_nmos w=16u l=1u ng=2
* node capacitance on top of the wide xm3 drain, which sets the 0.1 mA crossover near 80 kHz
xcc eo vdd cap_cmim w=3u l=3u

* load-tracking zero
* xmz carries no dc current and sits in triode at the pass device's vsg, so its
* conductance follows the pass transconductance: 380 to 570 k at 10 mA, 17 to 50 M at 0.1 mA
* 7.35 pF puts the zero 1.5 to 7 times below the 10 mA crossover with 1 and 2.2 uF and no
* esr, while with 1 ohm of esr the loop gain above the esr zero stays near 1
xmz zc gate zs vdd sg13_hv_pmos w=0.5u l=4u
xcz eo zc cap_cmim w=70u l=70u

* zero off above the load range
* at wake-up the limit drives the gate far past its 10 mA level, where xmz would tie
* xcz to vdd and the amplifier node could not lift the gate in time at the end of
* the ramp; xmw opens the zero once the pass current passes 18 to 32 mA, and it closes
* again near the same node voltage, so xcz keeps its charge across the ramp
* the pass current over about 100000 against 0.25 uA from the bias
xmt zw gate vdd vdd sg13_hv_pmos w=0.5u l=10u
xmts zw ndio vss vss sg13_hv_nmos w=0.5u l=4u
xmw zs zw vdd vdd sg13_hv_pmos w=2u l=0.5u
* 8 to 9 M, so zs and zc keep a dc path while xmw is open; without it the onset
* sweep lost its operating point where xmw opened, at ff_cold_slowrc
xmk zs ibias vdd vdd sg13_hv_pmos w=0.5u l=50u

* gate driver, source follower
* wide for a small vgs: the node stays above 0.6 V at 10 mA, slow and cold
xmd dsink eo gate gate sg13_hv_pmos w=40u l=0.5u ng=4
* 10 uA ceiling on the pull-down slows the first fall of the gate at wake-up
xmdl dsink ndio vss vss sg13_hv_nmos w=20u l=4u ng=2

* current limit, about 33 mA with the output low and 47 mA in regulation at tt
* the pass current over 1000 into a diode, divided by 12.5 against 2 uA
xmld ilim ilim vss vss sg13_hv_nmos w=50u l=1u ng=5
xmls lim ilim vss vss sg13_hv_nmos w=4u l=1u
xmlr lim ibias vdd vdd sg13_hv_pmos w=4u l=2u
* the excess leaves this diode, and five times it lifts the gate
* the limit acts on the gate, not the node: against the driver's 10 uA ceiling the
* gate and its 2.5 pF are then the loop's one slow pole
xmlj lim lim vdd vdd sg13_hv_pmos w=2u l=1u
xmlg gate lim vdd vdd sg13_hv_pmos w=10u l=1u ng=5

* foldback
* a second diode of 24 um against the 50 um of xmld takes a third of the sense current
* once vout turns on its switch, so the limit rises by half with the output in regulation
xmlx ilim ilim fold vss sg13_hv_nmos w=24u l=1u ng=3
* switch at vss, so it is fully on at 1.2 V at every corner
xmlf fold vout vss vss sg13_hv_nmos w=20u l=0.5u ng=2

* power-down: park the node, gate and mirror gates at vdd, nmos bias at vss
xpk1 ibias en vdd vdd sg13_hv_pmos w=1u l=0.5u
xpk2 fbgp en vdd vdd sg13_hv_pmos w=1u l=0.5u
xpk3 fbgn en vdd vdd sg13_hv_pmos w=1u l=0.5u
xpk4 eo en vdd vdd sg13_hv_pmos w=1u l=0.5u
xpk5 gate en vdd vdd sg13_hv_pmos w=4u l=0.5u
xpk6 ndio enb vss vss sg13_hv_nmos w=1u l=0.5u
xpk7 ncas enb vss vss sg13_hv_nmos w=1u l=0.5u

.ends ea
