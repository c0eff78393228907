limit: current limit, load step, overload, limit loop gain
.include supplies.inc
.include enabled.inc

* the regulator built from its blocks, with a probe between the driver and the pass and sense gates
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

* resistive load, its conductance in siemens is v(gsum)
* 0.1 to 10.5 mA at 10 us, then 4 ohm at 50 us, both with 100 ns edges
vgsweep gsum gstep dc 0
vgstep gstep gover pwl(0 83.3u 10u 83.3u 10.1u 8.75m)
vgover gover 0 pwl(0 0 50u 0 50.1u 0.25)
vload vout loadin 0
bload loadin 0 i=v(loadin)*v(gsum)

.nodeset v(vout)=1.2

.control
set wr_singlescale
set wr_vecnames
* the supply settles within 20 us of the step and 40 us of the overload, and the limit loop crosses
* over near 2 MHz, so 20 ns steps resolve any swing of the loop
save v(vout) i(vvdd) i(vload) v(driver) v(load) i(vprobe)
tran 20n 110u 0 20n
wrdata load.txt v(vout) i(vvdd) i(vload)

* limit loop gain at the 4 ohm overload, tian's method at the pass gate
alter vgsweep dc=0.25
alter vprobe acmag=1
alter iprobe acmag=0
ac dec 40 1k 1g
wrdata overload_v.txt v(driver) v(load)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1k 1g
wrdata overload_i.txt i(vprobe)
.endc
.end
