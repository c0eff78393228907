ea_gm: amplifier transconductance read at two controller taps
.include ../cells/bias.spice
.include ../cells/pass.spice

vvdd vdd 0 {vdd}

* bias block enabled, amplifier enabled
ren vdd bias_on 1k
renb bias_off 0 1k
xbias vdd 0 bias_on bias_off ibias bias
ramp vdd amp_on 1k
rampb amp_off 0 1k

* inputs around 0.6 V through the controller's 5 k and a divider tap's 60 k
vrefp0 vrefp0 0 0.6
rrefp vrefp0 vrefp 5k
vfb0 fb0 0 0.6
rfb fb0 fb 60k

xdut vdd 0 vrefp fb gate ibias amp_on amp_off fbgp fbgn ilim vout ea

* the pass device on the gate, its drain held at 1.2 V
xpass vdd 0 gate pvout isen ilim pass
vout0 vout0 0 1.2
rout vout0 pvout 10
rvout pvout vout 1k
vsen isen 0 0.6

* taps of the controller's size, 8 units of 8 by 0.55 um, drains held near 0.6 V
xtapp tapp fbgp vdd vdd sg13_hv_pmos w=64u l=0.55u ng=8
xtapn tapn fbgn vdd vdd sg13_hv_pmos w=64u l=0.55u ng=8
vtapp tapp 0 0.6
vtapn tapn 0 0.6

.control
* the taps carry K I2a and K I2b, and I2a - I2b = 2 (vrefp - fb)/Rd,
* so gm = 2K/Rd = d(i(vtapp) - i(vtapn)) / d(vrefp - fb)
dc vrefp0 0.599 0.601 0.002
let difference = i(vtapp) - i(vtapn)
let input = v(vrefp) - v(fb)
let gm_us = 1e6 * (difference[1] - difference[0]) / (input[1] - input[0])
print gm_us
.endc
.end
