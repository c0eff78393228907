nodvdd: vdd ramped to its corner value with dvdd absent, then dvdd up and a wake
.include ../cells/paurex.spice
.include sequencer.inc
vvdd vdd 0 pwl(0 0 1m {vdd})
vdvdd dvdd 0 pwl(0 0 1.1m 0 1.15m {dvdd})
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

* logic inputs follow dvdd; reset released after it
* the clock's edges start with dvdd, which holds the clock at zero before, so the ramp is solved without them
vclk clks 0 pulse(0 1 1100.5u 1n 1n 0.499u 1u)
bclk clkd 0 v={v(clks)*v(dvdd)}
rclk clkd clk 1k
ben end 0 v={v(dvdd)}
ren end en 1k
vrst rsts 0 pwl(0 0 1.2m 0 1.201m 1)
brst rstd 0 v={v(rsts)*v(dvdd)}
rrst rstd rst_n 1k

.control
set wr_singlescale
set wr_vecnames
save v(vout) i(vvdd)
tran 50n 1.4m 0 200n
meas tran vout_nodvdd_max max v(vout) from=0 to=1.1m
meas tran isupply_nodvdd avg i(vvdd) from=0.9m to=1.1m
meas tran vout_end avg v(vout) from=1.38m to=1.4m
let vout_nodvdd_mv = vout_nodvdd_max*1000
let isupply_nodvdd_ua = -isupply_nodvdd*1e6
let vout_after_wake_v = vout_end
print vout_nodvdd_mv isupply_nodvdd_ua vout_after_wake_v
.endc
.end
