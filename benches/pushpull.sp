pushpull: push-pull driver at rest, with the output held 20 mV and 2 mV off, and on slow ramps
.include supplies.inc
.include enabled.inc
.param iload=0.1m

* the regulator built from its blocks, with the driver's supply and gate pins through probes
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
xdivider vout fb 0 t0 t0b t1 t1b t2 t2b t3 t3b divider
xpushpull ppvdd 0 fbgp fbgn ppgate ibias ilim ctl_on ctl_off pushpull
vppvdd vdd ppvdd 0
vppgate gate ppgate 0
* a sink that needs some output voltage, so the operating point cannot sit with vout below ground
bload vout 0 i={iload*tanh(v(vout)/0.05)}

* loop closed at dc only: in the transient the gate holds its operating point, and vout
* is its operating point plus the stimulus
lbreak driver gate 1k
cbreak gate 0 1
choldout vout hold 1
* output 20 mV low, then 2 mV low, then 20 mV and 2 mV high, each for 10 us with 100 ns edges;
* then two ramps of 0.5 mV/us to 20 mV low and high
vhold hold 0 pwl(0 0 10u 0 10.1u -20m 20u -20m 20.1u -2m 30u -2m 30.1u 0 40u 0 40.1u 20m 50u 20m
+ 50.1u 2m 60u 2m 60.1u 0 70u 0 110u -20m 110.1u 0 120u 0 160u 20m)

.nodeset v(vout)=1.2 v(xpushpull.dn)=0 v(xpushpull.up)={vdd} v(xpushpull.permit)={vdd}

.control
set wr_singlescale
set wr_vecnames
save v(hold) i(vppvdd) i(vppgate)
tran 20n 160u 0 20n
wrdata light.txt v(hold) i(vppvdd) i(vppgate)
alterparam iload=10m
reset
save v(hold) i(vppvdd) i(vppgate)
tran 20n 160u 0 20n
wrdata heavy.txt v(hold) i(vppvdd) i(vppgate)
.endc
.end
