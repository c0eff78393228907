dropout: supply swept down from the corner's vdd at 10 mA
.include ../cells/paurex.spice
.include supplies.inc
.include enabled.inc
xdut vdd dvdd 0 vref vout en_bias en_amp en_ctl trim0 trim1 trim2 trim3 paurex

* front end: a current sink that needs some output voltage to run
* an ideal sink would drag the output below ground once the pass device runs out of drive
bload vout 0 i={10m*tanh(v(vout)/0.05)}

.control
set wr_singlescale
set wr_vecnames

* 10 mV steps from vdd keep a point at 2.7 V, the reference of the 1% band
let top = @vvdd[dc]
dc vvdd $&top 0.6 -10m
wrdata dropout.txt v(vout)
.endc
.end
