dcsweep: a plain DC sweep of the load and an AC run, started as the datasheet tells an integrator
.include ../cells/paurex.spice
.include supplies.inc
.include enabled.inc
xdut vdd dvdd 0 vref vout en_bias en_amp en_ctl trim0 trim1 trim2 trim3 paurex
iload vout 0 0.1m
* the front end's sink for the AC run's operating point, off through the sweep
.param acload=0
bload vout 0 i={acload*tanh(v(vout)/0.05)}

.control
set wr_singlescale
set wr_vecnames
dc iload 0.1m 10m 0.1m
wrdata dcsweep.txt v(vout)
* the last point is 10 mA, which a measure at 10m misses by the rounding of the sweep
let vout_10ma = v(vout)[length(v(vout)) - 1]
let vout_error_10ma_mv = 1e3 * (vout_10ma - 1.2025)
print vout_error_10ma_mv

* supply rejection at 10 mA from its own operating point; with the ideal sink at 10 mA that point was
* found by ngspice's transient fallback at tt, with the output following the supply
alterparam acload=10m
reset
alter iload dc=0
alter vvdd acmag=1
ac dec 10 100 10k
meas ac vout_1k find vm(vout) at=1k
let psrr_1khz_db = -20 * log10(vout_1k)
print psrr_1khz_db
.endc
.end
