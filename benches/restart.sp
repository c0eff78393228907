restart: the bias core held near zero current while enabled, then let go, with no enable edge
.include ../cells/paurex.spice
.include supplies.inc
.include enabled.inc
xdut vdd dvdd 0 vref vout en_bias en_amp en_ctl trim0 trim1 trim2 trim3 paurex
* 1 mA that fades below 50 mV, as a load's own supply would, so the output is not driven below ground
bload vout 0 i={1m*tanh(v(vout)/0.05)}

* 20 uA drawn from the core's diode node holds the bias near zero current (ibias_held, against
* 1.5 to 2.6 uA running) through the operating point and the first 1 us, with the start-up pulling
* against it; once the sink lets go there is no enable edge for the start-up to act on
ipull xdut.xbias.n1 0 pwl(0 20u 1u 20u 1.1u 0)

.control
save v(vout) @n.xdut.xbias.xout.nsg13_hv_nmos[ids]
tran 20n 100u 0 100n
meas tran ibias_held avg @n.xdut.xbias.xout.nsg13_hv_nmos[ids] from=0.5u to=1u
meas tran ibias avg @n.xdut.xbias.xout.nsg13_hv_nmos[ids] from=95u to=100u
meas tran vout_end avg v(vout) from=95u to=100u
let ibias_held_ua = ibias_held*1e6
let ibias_ua = ibias*1e6
print ibias_held_ua ibias_ua vout_end
.endc
.end
