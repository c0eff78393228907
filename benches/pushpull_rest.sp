pushpull_rest: push-pull driver at rest in the regulator, supply and gate pin current at 0.1 and 10 mA
.include ../cells/lvlshift.spice
.include ../cells/bias.spice
.include ../cells/ea.spice
.include ../cells/refctl.spice
.include ../cells/pass.spice
.include ../cells/divider.spice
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
xdut ppvdd 0 fbgp fbgn ppgate ibias ilim ctl_on ctl_off pushpull
vppvdd vdd ppvdd 0
vppgate gate ppgate 0
* a sink that needs some output voltage, so the operating point cannot sit with vout below ground
bload vout 0 i={iload*tanh(v(vout)/0.05)}

* loop closed at dc only, as in the push-pull bench: the transient holds the gate and the output
* at their operating point, with the amplifier's driver and the pass gate on the gate
lbreak driver gate 1k
cbreak gate 0 1
choldout vout 0 1

.nodeset v(vout)=1.2 v(xdut.dn)=0 v(xdut.up)={vdd} v(xdut.permit)={vdd}

.control
save i(vppvdd) i(vppgate)
tran 20n 10u 0 20n
meas tran supply_light avg i(vppvdd) from=5u to=9.9u
meas tran gate_light avg i(vppgate) from=5u to=9.9u
let rest_light = supply_light + max(0, gate_light)
alterparam iload=10m
reset
save i(vppvdd) i(vppgate)
tran 20n 10u 0 20n
meas tran supply_heavy avg i(vppvdd) from=5u to=9.9u
meas tran gate_heavy avg i(vppgate) from=5u to=9.9u
let rest_heavy = supply_heavy + max(0, gate_heavy)
let rest_ua = 1e6 * max(tran1.rest_light, rest_heavy)
print rest_ua
.endc
.end
