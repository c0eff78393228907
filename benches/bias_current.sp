bias_current: bias current into the amplifier's input diode after the enable edge
vvdd vdd 0 {vdd}

* enables from the level shifter, through 1 k with 1 ns edges, disabled at the operating point
ven ens 0 pwl(0 0 2u 0 2.001u {vdd})
ren ens en 1k
venb enbs 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
renb enbs enb 1k

xdut vdd 0 en enb ibias bias

* the amplifier's input diode xmb0, its supply through a probe
vload vdd loads 0
xload ibias ibias loads vdd sg13_hv_pmos w=4u l=2u

.control
save i(vload)
tran 20n 60u 0 100n
meas tran early avg i(vload) from=40u to=50u
meas tran late avg i(vload) from=50u to=60u
* a current still moving by 1% over the last 20 us has not started
if abs(late - early) < 0.01 * abs(late)
  let ibias_ua = late * 1e6
  print ibias_ua
else
  echo bias current not settled
end
.endc
.end
