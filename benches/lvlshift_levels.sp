lvlshift_levels: output levels at dvdd 1.08 V with the input low, high and low again
vvdd vdd 0 {vdd}
* the lowest dvdd of the specification at every corner
vdvdd dvdd 0 1.08

* input from a dvdd source through 1 k, 1 ns edges
vin ins 0 pulse(0 1.08 200n 1n 1n 400n 1u)
rin ins in 1k

xdut vdd dvdd 0 in out outb lvlshift

* each output drives about 55 fF of switch and enable gates, half nmos and half pmos
xoutn 0 out 0 0 sg13_hv_nmos w=8u l=1u
xoutp vdd out vdd vdd sg13_hv_pmos w=8u l=1u
xoutbn 0 outb 0 0 sg13_hv_nmos w=8u l=1u
xoutbp vdd outb vdd vdd sg13_hv_pmos w=8u l=1u

.control
save v(vdd) v(out) v(outb)
tran 0.2n 1u 0 1n
meas tran rail avg v(vdd) from=150n to=990n
meas tran out_low avg v(out) from=150n to=190n
meas tran outb_high avg v(outb) from=150n to=190n
meas tran out_high avg v(out) from=550n to=590n
meas tran outb_low avg v(outb) from=550n to=590n
meas tran out_again avg v(out) from=950n to=990n
meas tran outb_again avg v(outb) from=950n to=990n

* distance of each level from its rail; a measure that found no window leaves its vector undefined and stops the run
let worst = out_low
if outb_high < rail
  if rail - outb_high > worst
    let worst = rail - outb_high
  end
end
if rail - out_high > worst
  let worst = rail - out_high
end
if outb_low > worst
  let worst = outb_low
end
if out_again > worst
  let worst = out_again
end
if rail - outb_again > worst
  let worst = rail - outb_again
end
let level_mv = 1000 * worst
print level_mv
.endc
.end
