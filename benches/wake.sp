wake: enable to ready, the whole regulator with its sequencer
.include ../cells/paurex.spice
.include supplies.inc
.include sequencer.inc
.param iload=1m
xseq dvdd 0 en rst_n clk en_bias en_amp en_ctl ready seqcosim
xdut vdd dvdd 0 vref vout en_bias en_amp en_ctl trim0 trim1 trim2 trim3 paurex

* front end: a current sink that needs some output voltage to run
bload vout 0 i={iload*tanh(v(vout)/0.05)}

vclk clks 0 pulse(0 {dvdd} 0.5u 1n 1n 0.499u 1u)
rclk clks clk 1k
vrst rsts 0 pwl(0 0 1u 0 1.001u {dvdd})
rrst rsts rst_n 1k
ven ens 0 pwl(0 0 2.2u 0 2.201u {dvdd})
ren ens en 1k

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(en) v(ready) i(vvdd)
tran 20n 250u 0 50n
wrdata wake.txt v(vout) v(en) v(ready) i(vvdd)
.endc
.end
