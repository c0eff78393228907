refpin: current of the reference pin at 1 mA through the bench's 5 k source
.include ../cells/paurex.spice
.include supplies.inc
.include enabled.inc
xdut vdd dvdd 0 vref vout en_bias en_amp en_ctl trim0 trim1 trim2 trim3 paurex
iload vout 0 1m
.nodeset v(vout)=1.2

.control
op
* positive out of the pin into the source
let refpin_na = (v(vref) - v(vref0)) / 5k * 1e9
print refpin_na
.endc
.end
