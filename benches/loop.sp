loop: tian's method at the pass gate, controller active
.include supplies.inc
.include enabled.inc
.param iload=0.1m

* the regulator with its loop broken between the driver and the pass and sense gates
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
xpass vdd 0 load vout isen ilim pass
xpushpull vdd 0 fbgp fbgn driver ibias ilim ctl_on ctl_off pushpull
xdivider vout fb 0 t0 t0b t1 t1b t2 t2b t3 t3b divider
vprobe driver load dc 0 ac 0
iprobe 0 load dc 0 ac 0
* a sink that needs some output voltage: an ideal 10 mA sink has a second operating point with
* vout below ground, held by the junctions
bload vout 0 i={iload*tanh(v(vout)/0.05)}

* the push-pull driver's nodes start at their rails: without that, one mismatch sample's operating
* point at 10 mA settled with vout near 0.2 V and the follower on the fb side cut off
.nodeset v(vout)=1.2 v(xpushpull.dn)=0 v(xpushpull.up)={vdd} v(xpushpull.permit)={vdd}

.control
set wr_singlescale
set wr_vecnames
* the push-pull driver's output gates at the operating point, to show it off
op
let dn = v(xpushpull.dn)
let up = v(xpushpull.up)
let supply = v(vdd)
wrdata drive_light.txt dn up supply
alter vprobe acmag=1
alter iprobe acmag=0
ac dec 40 10 100meg
wrdata light_v.txt v(driver) v(load)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 10 100meg
wrdata light_i.txt i(vprobe)

alterparam iload=10m
reset
op
let dn = v(xpushpull.dn)
let up = v(xpushpull.up)
let supply = v(vdd)
wrdata drive_heavy.txt dn up supply
alter vprobe acmag=1
alter iprobe acmag=0
ac dec 40 10 100meg
wrdata heavy_v.txt v(driver) v(load)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 10 100meg
wrdata heavy_i.txt i(vprobe)
.endc
.end
