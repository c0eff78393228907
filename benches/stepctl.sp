stepctl: 0.1 to 10 mA and back with 100 ns edges, controller enabled and then disabled
.include ../cells/paurex.spice
.include supplies.inc
xdut vdd dvdd 0 vref vout en_bias en_amp en_ctl trim0 trim1 trim2 trim3 paurex
vload vout load 0
iload load 0 pwl(0 0.1m 100u 0.1m 100.1u 10m 200u 10m 200.1u 0.1m)

* bias and amplifier held high, the controller through a source of its own
venable enables 0 {dvdd}
renbias enables en_bias 1k
renamp enables en_amp 1k

* the second run takes en_ctl low 1 us in, because its operating point with the controller off fell below ground at ss_cold
.param ctl_kept=1
vctl ctls 0 pwl(0 {dvdd} 1u {dvdd} 1.1u {dvdd*ctl_kept})
renctl ctls en_ctl 1k

.control
set wr_singlescale
set wr_vecnames
save v(vout) i(vload)
tran 5n 300u 0 20n
wrdata step_on.txt v(vout) i(vload)
alterparam ctl_kept=0
reset
save v(vout) i(vload)
tran 5n 300u 0 20n
wrdata step_off.txt v(vout) i(vload)
.endc
.end
