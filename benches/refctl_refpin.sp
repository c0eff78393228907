refctl_refpin: standing current of the reference pin, refctl alone at the 1 mA operating point
* positive out of the pin into the 5 k source

* supplies and reference
vvdd vdd 0 {vdd}
vref0 vref0 0 0.6
rref vref0 vref 5k
cref vref 0 10p

* enables at the level shifters' swing
venable enables 0 {vdd}
ren enables en 1k
vdisable disables 0 0
renb disables enb 1k

* feedback devices of the amplifier, 4 fingers of 8 um by 0.55 um each, with equal currents, so the error term is zero
* the mean current of xm2a and xm2b in the regulator at 1 mA, at each corner's supply (regulator operating point, schematic)
.param ifb = {vdd < 3 ? 1.85u : vdd > 3.4 ? 3.25u : 2.45u}
xm2a fbgp fbgp vdd vdd sg13_hv_pmos w=32u l=0.55u ng=4
xm2b fbgn fbgn vdd vdd sg13_hv_pmos w=32u l=0.55u ng=4
ifba fbgp 0 {ifb}
ifbb fbgn 0 {ifb}

* input device of the amplifier on vrefp, its source held near the follower's 1.25 V
xm1a na vrefp na na sg13_hv_pmos w=40u l=1u ng=2
vna na 0 1.25

* sense current, 1 mA over 1000, from a pmos mirror like the pass device's sense finger
xsd sd sd vdd vdd sg13_hv_pmos w=4u l=2u
xsc isen sd vdd vdd sg13_hv_pmos w=4u l=2u
isd sd 0 1u

xdut vdd 0 vref vrefp isen fbgp fbgn en enb refctl

.control
op
let refpin_na = (v(vref) - v(vref0)) / 5k * 1e9
print refpin_na
.endc
.end
