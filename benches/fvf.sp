fvf: follower loops, 1 mV steps on each amplifier input with the main loop open and the pass gate held
.include enabled.inc
vvdd vdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vtrim3 trim3s 0 {dvdd}
rtrim3 trim3s trim3 1k
vtrim2 trim2s 0 0
rtrim2 trim2s trim2 1k
vtrim1 trim1s 0 0
rtrim1 trim1s trim1 1k
vtrim0 trim0s 0 0
rtrim0 trim0s trim0 1k

* amplifier with its bias, the controller and the pass gate; vout held, so the divider drives fb
xlsbias vdd dvdd 0 en_bias bias_on bias_off lvlshift
xlsamp vdd dvdd 0 en_amp amp_on amp_off lvlshift
xlsctl vdd dvdd 0 en_ctl ctl_on ctl_off lvlshift
xlst0 vdd dvdd 0 trim0 t0 t0b lvlshift
xlst1 vdd dvdd 0 trim1 t1 t1b lvlshift
xlst2 vdd dvdd 0 trim2 t2 t2b lvlshift
xlst3 vdd dvdd 0 trim3 t3 t3b lvlshift
xbias vdd 0 bias_on bias_off ibias bias
xea vdd 0 vrefp fb driver ibias amp_on amp_off fbgp fbgn ilim vout ea
xrefctl vdd 0 vref vrefp isen fbgp fbgn ctl_on ctl_off refctl
xpass vdd 0 gate vout isen ilim pass
xpushpull vdd 0 fbgp fbgn gate ibias ilim ctl_on ctl_off pushpull

* loop closed at dc only: the gate keeps its operating point through the transient, so the
* open loop's drift of the amplifier node reaches neither the pass current nor the controller
lbreak driver gate 1k
cbreak gate 0 1
xdivider vout fb 0 t0 t0b t1 t1b t2 t2b t3 t3b divider

* reference through the bench's 5 k source; 20 ns edges
vref0 vref0 refstep 0.6
vrefstep refstep 0 pwl(0 0 2u 0 2.02u 1m)
rref vref0 vref 5k
cref vref 0 10p
* 2 mV at vout is 1 mV at fb
vout vout outstep 1.2
voutstep outstep 0 pwl(0 0 6u 0 6.02u 2m)

.control
set wr_singlescale
set wr_vecnames
* vout where the pass carries 1 mA, so the open loop starts inside its range
dc vout 1.17 1.23 0.1m
meas dc vbase find v-sweep when i(vout)=1m
* the pass current into the held vout sets the starting point only
alter vout dc=vbase
save v(fbgp) v(fbgn) v(gate) v(driver)
tran 1n 10u 0 2n
wrdata fvf.txt v(fbgp) v(fbgn) v(gate) v(driver)
.endc
.end
