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
let last = length(v(sink)) - 1
let load_light = v(sink)[0]
let dn_light = v(xdut.xpushpull.dn)[0]
let up_light = v(xdut.xpushpull.up)[0]
let supply_light = v(vdd)[0]
let load_heavy = v(sink)[last]
let dn_heavy = v(xdut.xpushpull.dn)[last]
let up_heavy = v(xdut.xpushpull.up)[last]
let supply_heavy = v(vdd)[last]
setplot new
let load = dc1.load_light
let dn = dc1.dn_light
let up = dc1.up_light
let supply = dc1.supply_light
wrdata drive_light.txt load dn up supply
* a sweep that stopped short of 10 mA leaves no heavy table, and the measurement fails
if dc1.load_heavy > 9.999e-3
  let load = dc1.load_heavy
  let dn = dc1.dn_heavy
  let up = dc1.up_heavy
  let supply = dc1.supply_heavy
  wrdata drive_heavy.txt load dn up supply
else
  echo drive: the load sweep stopped short of 10 mA
end
.endc
.end
