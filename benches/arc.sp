arc: adaptive-reference feedback with fb forced and the pass gate held at its 1 mA value
.include supplies.inc
.include enabled.inc

* loop opened at fb; the divider still loads vout
xlsbias vdd dvdd 0 en_bias bias_on bias_off lvlshift
xlsamp vdd dvdd 0 en_amp amp_on amp_off lvlshift
xlsctl vdd dvdd 0 en_ctl ctl_on ctl_off lvlshift
xbias vdd 0 bias_on bias_off ibias bias
xea vdd 0 vrefp fbforced driver ibias amp_on amp_off fbgp fbgn ilim vout ea
xrefctl vdd 0 vref vrefp isen fbgp fbgn ctl_on ctl_off refctl
xpass vdd 0 gate vout isen ilim pass
xpushpull vdd 0 fbgp fbgn gate ibias ilim ctl_on ctl_off pushpull
xdivider vout fb 0 t0 t0b t1 t1b t2 t2b t3 t3b divider
xlst0 vdd dvdd 0 trim0 t0 t0b lvlshift
xlst1 vdd dvdd 0 trim1 t1 t1b lvlshift
xlst2 vdd dvdd 0 trim2 t2 t2b lvlshift
xlst3 vdd dvdd 0 trim3 t3 t3b lvlshift
cdriver driver 0 2.5p
vfb fbforced 0 0.6
vgate gate 0 {vdd-0.8}
vout vout 0 1.2

.control
set wr_singlescale
set wr_vecnames
dc vgate 0.5 3.6 2m
meas dc gate1ma find v(gate) when i(vout)=1m
alter vgate dc=gate1ma
dc vfb 0.58 0.62 1m
wrdata arc.txt v(vrefp) v(vref0) v(fbforced)
.endc
.end
