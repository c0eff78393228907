loadreg: load and line regulation
.include ../cells/paurex.spice
.include supplies.inc
.include enabled.inc
xdut vdd dvdd 0 vref vout en_bias en_amp en_ctl trim0 trim1 trim2 trim3 paurex
iload vout 0 0.1m

.control
set wr_singlescale
set wr_vecnames
dc iload 0.1m 10.1m 0.5m
wrdata load.txt v(vout) v(xdut.gate) v(xdut.vrefp) v(xdut.fb)
alter iload dc=10m
dc vvdd 2.7 3.6 0.05
wrdata line.txt v(vout)
.endc
.end
