drive: push-pull driver's output gates at the regulator's operating points, 0.1 and 10 mA
.include ../cells/paurex.spice
.include supplies.inc
.include enabled.inc
xdut vdd dvdd 0 vref vout en_bias en_amp en_ctl trim0 trim1 trim2 trim3 paurex

* a sink that needs some output voltage, its current in amps set by v(sink), and the driver's nodes started
* at their rails, as in the loop bench
vsink sink 0 dc 0.1m
bload vout 0 i={v(sink)*tanh(v(vout)/0.05)}
.nodeset v(vout)=1.2 v(xdut.xpushpull.dn)=0 v(xdut.xpushpull.up)={vdd} v(xdut.xpushpull.permit)={vdd}

* the 10 mA point is reached by a sweep of the load from the 0.1 mA point, each step starting from the last
* one's solution: an operating point solved afresh at 10 mA can fail Newton, gmin and source stepping, and
* ngspice's transient fallback then stops with the output still charging the capacitor
.control
set wr_singlescale
set wr_vecnames
dc vsink 0.1m 10m 0.1m
* each table in a plot of its own, whose vectors hold one point
setplot new
let load = dc1.v(sink)[0]
let dn = dc1.v(xdut.xpushpull.dn)[0]
let up = dc1.v(xdut.xpushpull.up)[0]
let supply = dc1.v(vdd)[0]
wrdata drive_light.txt load dn up supply
let last = length(dc1.v(sink)) - 1
let load = dc1.v(sink)[last]
let dn = dc1.v(xdut.xpushpull.dn)[last]
let up = dc1.v(xdut.xpushpull.up)[last]
let supply = dc1.v(vdd)[last]
* a sweep that stopped short of 10 mA leaves no heavy table, and the measurement fails
if load > 9.999e-3
  wrdata drive_heavy.txt load dn up supply
else
  echo drive: the load sweep stopped short of 10 mA
end
.endc
.end
