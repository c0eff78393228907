idle: quiescent current with no load, then powered down
.include ../cells/paurex.spice
.include supplies.inc
xdut vdd dvdd 0 vref vout en_bias en_amp en_ctl trim0 trim1 trim2 trim3 paurex

* power-down order: ctl and amp, then bias
venctl ctls 0 pwl(0 {dvdd} 100u {dvdd} 100.001u 0)
renctl ctls en_ctl 1k
venamp amps 0 pwl(0 {dvdd} 100u {dvdd} 100.001u 0)
renamp amps en_amp 1k
venbias biass 0 pwl(0 {dvdd} 101u {dvdd} 101.001u 0)
renbias biass en_bias 1k

.control
set wr_singlescale
set wr_vecnames
save i(vvdd)
tran 20n 400u 0 200n
meas tran iq avg i(vvdd) from=80u to=100u
meas tran ioff avg i(vvdd) from=380u to=400u
let iq_ua = -iq*1e6
let ioff_ua = -ioff*1e6
print iq_ua ioff_ua
.endc
.end
