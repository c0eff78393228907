startup: slow vdd ramp with rst_n low and en high, then reset release and an en toggle
.include ../cells/paurex.spice
.include sequencer.inc
vvdd vdd 0 pwl(0 0 1m {vdd})
vdvdd dvdd 0 {dvdd}
vref0 vref0 0 0.6
rref vref0 vref 5k
cref vref 0 10p
cout vout esr 1u
resr esr 0 0.3
rtrim3 trim3 dvdd 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k
xseq dvdd 0 en rst_n clk en_bias en_amp en_ctl ready seqcosim
xdut vdd dvdd 0 vref vout en_bias en_amp en_ctl trim0 trim1 trim2 trim3 paurex
bload vout 0 i={1m*tanh(v(vout)/0.05)}

vclk clks 0 pulse(0 {dvdd} 0.5u 1n 1n 0.499u 1u)
rclk clks clk 1k
vrst rsts 0 pwl(0 0 1.05m 0 1.050001m {dvdd})
rrst rsts rst_n 1k
ven ens 0 pwl(0 {dvdd} 1.2m {dvdd} 1.200001m 0 1.22m 0 1.220001m {dvdd})
ren ens en 1k

.control
save v(ready) v(vout) @n.xdut.xbias.xout.nsg13_hv_nmos[ids]
tran 50n 1.4m 0 200n
meas tran ready_ramp max v(ready) from=0 to=1.05m
meas tran ibias avg @n.xdut.xbias.xout.nsg13_hv_nmos[ids] from=1.38m to=1.4m
meas tran vout_end avg v(vout) from=1.38m to=1.4m
let ready_ramp_mv = ready_ramp*1000
let ibias_ua = ibias*1e6
print ready_ramp_mv ibias_ua vout_end
.endc
.end
