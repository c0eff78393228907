psrrcurve: supply rejection against frequency at 10 mA
.include ../cells/paurex.spice
.include supplies.inc
.include enabled.inc
xdut vdd dvdd 0 vref vout en_bias en_amp en_ctl trim0 trim1 trim2 trim3 paurex
iload vout 0 10m

* an ideal 10 mA sink has a second operating point with vout below ground, held by the junctions
.nodeset v(vout)=1.2

.control
set wr_singlescale
set wr_vecnames
alter vvdd acmag=1
ac dec 40 10 10meg
wrdata psrr.txt v(vout)
meas ac vout_1k find vm(vout) at=1k
let psrr_db = -20*log10(vout_1k)
print psrr_db
.endc
.end
