drive: push-pull driver's output gates at the regulator's operating points, 0.1 and 10 mA
.include ../cells/paurex.spice
.include supplies.inc
.include enabled.inc
.param iload=0.1m
xdut vdd dvdd 0 vref vout en_bias en_amp en_ctl trim0 trim1 trim2 trim3 paurex

* a sink that needs some output voltage, and the driver's nodes started at their rails, as in the loop bench
bload vout 0 i={iload*tanh(v(vout)/0.05)}
.nodeset v(vout)=1.2 v(xdut.xpushpull.dn)=0 v(xdut.xpushpull.up)={vdd} v(xdut.xpushpull.permit)={vdd}

.control
set wr_singlescale
set wr_vecnames
op
let dn = v(xdut.xpushpull.dn)
let up = v(xdut.xpushpull.up)
let supply = v(vdd)
wrdata drive_light.txt dn up supply
alterparam iload=10m
reset
op
let dn = v(xdut.xpushpull.dn)
let up = v(xdut.xpushpull.up)
let supply = v(vdd)
wrdata drive_heavy.txt dn up supply
.endc
.end
