techniques: 0.1 to 10 mA and back with 100 ns edges, controller and push-pull driver each on and off
.include supplies.inc

* the regulator built from its blocks, with a level shifter of its own for the push-pull driver
xlsbias vdd dvdd 0 en_bias bias_on bias_off lvlshift
xlsamp vdd dvdd 0 en_amp amp_on amp_off lvlshift
xlsctl vdd dvdd 0 en_ctl ctl_on ctl_off lvlshift
xlspp vdd dvdd 0 en_pp pp_on pp_off lvlshift
xlst0 vdd dvdd 0 trim0 t0 t0b lvlshift
xlst1 vdd dvdd 0 trim1 t1 t1b lvlshift
xlst2 vdd dvdd 0 trim2 t2 t2b lvlshift
xlst3 vdd dvdd 0 trim3 t3 t3b lvlshift
xbias vdd 0 bias_on bias_off ibias bias
xea vdd 0 vrefp fb gate ibias amp_on amp_off fbgp fbgn ilim vout ea
xrefctl vdd 0 vref vrefp isen fbgp fbgn ctl_on ctl_off refctl
xpass vdd 0 gate vout isen ilim pass
xpushpull vdd 0 fbgp fbgn gate ibias ilim pp_on pp_off pushpull
xdivider vout fb 0 t0 t0b t1 t1b t2 t2b t3 t3b divider

vload vout load 0
iload load 0 pwl(0 0.1m 100u 0.1m 100.1u 10m 200u 10m 200.1u 0.1m)

* bias and amplifier held high
venable enables 0 {dvdd}
renbias enables en_bias 1k
renamp enables en_amp 1k

* every run starts with both enabled and takes a held-off block low 1 us in, because the operating point
* with the controller off falls below ground at ss_cold
* 1 ns enable edges: with 100 ns the timestep collapsed as the controller switched off at ff_cold_slowrc
.param ctl_kept=1 pp_kept=1
vctl ctls 0 pwl(0 {dvdd} 1u {dvdd} 1.001u {dvdd*ctl_kept})
renctl ctls en_ctl 1k
vpp pps 0 pwl(0 {dvdd} 1u {dvdd} 1.001u {dvdd*pp_kept})
renpp pps en_pp 1k

.nodeset v(vout)=1.2 v(xpushpull.dn)=0 v(xpushpull.up)={vdd} v(xpushpull.permit)={vdd}

.control
set wr_singlescale
set wr_vecnames
* 50 ns steps at most and 250 us: against the step bench's 20 ns and 300 us the figures move by under
* 0.01 mV at tt and ss_cold, in well under half the time

* both on
save v(vout) i(vload)
tran 5n 250u 0 50n
wrdata both.txt v(vout) i(vload)

* controller only
alterparam pp_kept=0
reset
save v(vout) i(vload)
tran 5n 250u 0 50n
wrdata controller.txt v(vout) i(vload)

* push-pull only
alterparam ctl_kept=0
alterparam pp_kept=1
reset
save v(vout) i(vload)
tran 5n 250u 0 50n
wrdata pushpull.txt v(vout) i(vload)

* both off
alterparam pp_kept=0
reset
save v(vout) i(vload)
tran 5n 250u 0 50n
wrdata none.txt v(vout) i(vload)
.endc
.end
