loopterm: loop gain at the pass gate at 10 mA with the controller's load term scaled
.include supplies.inc
.include enabled.inc
.param iload=10m term=1

* as the loop bench, but the controller senses the load through a finger of its own, term fingers
* of the pass block's sense finger, while the pass block's sense finger runs into a copy of the
* controller's input
xlsbias vdd dvdd 0 en_bias bias_on bias_off lvlshift
xlsamp vdd dvdd 0 en_amp amp_on amp_off lvlshift
xlsctl vdd dvdd 0 en_ctl ctl_on ctl_off lvlshift
xlst0 vdd dvdd 0 trim0 t0 t0b lvlshift
xlst1 vdd dvdd 0 trim1 t1 t1b lvlshift
xlst2 vdd dvdd 0 trim2 t2 t2b lvlshift
xlst3 vdd dvdd 0 trim3 t3 t3b lvlshift
xbias vdd 0 bias_on bias_off ibias bias
xea vdd 0 vrefp fb driver ibias amp_on amp_off fbgp fbgn ilim vout ea
xrefctl vdd 0 vref vrefp isenctl fbgp fbgn ctl_on ctl_off refctl
xpass vdd 0 load vout isen ilim pass
xpushpull vdd 0 fbgp fbgn driver ibias ilim ctl_on ctl_off pushpull
xdivider vout fb 0 t0 t0b t1 t1b t2 t2b t3 t3b divider
vprobe driver load dc 0 ac 0
iprobe 0 load dc 0 ac 0
* the loop bench's sink, which needs some output voltage
bload vout 0 i={iload*tanh(v(vout)/0.05)}

* the controller's own sense finger; at term 0 its input carries no current
.if (term == 0)
.else
xsense isenctl load vdd vdd sg13_hv_pmos w={term*1.5u} l=0.45u ng={term}
.endif

* the pass block's sense finger into the controller's input devices
xsinkcas isen ctl_on sinkd 0 sg13_hv_nmos w=4u l=0.5u
xsink sinkd sinkd 0 0 sg13_hv_nmos w=20u l=1u ng=2

* with an ideal sink and only vout set, the operating point at tt with 2.2 uF and no load term was found
* by ngspice's transient fallback alone, with 44 dB of loop gain instead of about 90
.nodeset v(vout)=1.2 v(xpushpull.dn)=0 v(xpushpull.up)={vdd} v(xpushpull.permit)={vdd}

.control
set wr_singlescale
set wr_vecnames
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
