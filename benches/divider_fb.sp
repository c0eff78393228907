divider_fb: feedback tap at trim code 8 with the output at its untrimmed 1.2025 V
.include ../cells/bias.spice
.include ../cells/ea.spice
.include ../cells/pass.spice

vvdd vdd 0 {vdd}

* output at 1.2025 V through 10 ohm
vout0 vout0 0 1.2025
rout vout0 vout 10

* code 8 at vdd swing: t3 high, t0 to t2 low
vhigh high 0 {vdd}
rt3 high t3 1k
rt2b high t2b 1k
rt1b high t1b 1k
rt0b high t0b 1k
rt3b t3b 0 1k
rt2 t2 0 1k
rt1 t1 0 1k
rt0 t0 0 1k

xdut vout fb 0 t0 t0b t1 t1b t2 t2b t3 t3b divider

* fb into the amplifier's input, biased as in the regulator, vrefp at 0.6 V through the controller's 5 k
ren vdd bias_on 1k
renb bias_off 0 1k
xbias vdd 0 bias_on bias_off ibias bias
ramp vdd amp_on 1k
rampb amp_off 0 1k
vrefp0 vrefp0 0 0.6
rrefp vrefp0 vrefp 5k
xea vdd 0 vrefp fb gate ibias amp_on amp_off fbgp fbgn ilim avout ea
ravout vout avout 1k

* the pass device on the gate, its drain held at 1.2 V
xpass vdd 0 gate pvout isen ilim pass
vpass0 vpass0 0 1.2
rpass vpass0 pvout 10
vsen isen 0 0.6

* taps of the controller's size on the follower nodes, drains held near 0.6 V
xtapp tapp fbgp vdd vdd sg13_hv_pmos w=64u l=0.55u ng=8
xtapn tapn fbgn vdd vdd sg13_hv_pmos w=64u l=0.55u ng=8
vtapp tapp 0 0.6
vtapn tapn 0 0.6

.control
op
let fb_mv = 1000 * v(fb)
let out_mv = 1000 * v(vout)
print fb_mv out_mv
.endc
.end
