parked: power-down current with the amplifier node started at 0 V
.include ../cells/paurex.spice
.include supplies.inc
xdut vdd dvdd 0 vref vout en_bias en_amp en_ctl trim0 trim1 trim2 trim3 paurex
renbias en_bias 0 1k
renamp en_amp 0 1k
renctl en_ctl 0 1k
.ic v(xdut.xea.eo)=0 v(xdut.gate)=0

.control
save i(vvdd)
tran 20n 100u 0 200n
meas tran ioff avg i(vvdd) from=80u to=100u
let ioff_parked_ua = -ioff*1e6
print ioff_parked_ua
.endc
.end
