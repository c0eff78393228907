pass_ratio: current ratio of the pass device to each sense finger at 10 mA
vvdd vdd 0 {vdd}

* gate from a source below vdd through 1 k, swept to find 10 mA of pass current
vgs vdd gsrc 1
rgate gsrc gate 1k

xdut vdd 0 gate vout isen ilim pass

* all three drains held at 1.2 V
vdrain vout 0 1.2
vsen isen 0 1.2
vlim ilim 0 1.2

.save i(vdrain) i(vsen) i(vlim)

.control
dc vgs 0.5 1.8 1m
let ipass = i(vdrain)
let sense = ipass / i(vsen)
let limit = ipass / i(vlim)

* gm/Id of a sense finger, for the strap drops
let gmid = deriv(i(vsen)) / i(vsen)

* a measure that misses its event leaves its value below zero, and then no figure is printed
let ratio_sen = -1
let ratio_lim = -1
let gmid_per_v = -1
meas dc ratio_sen find sense when ipass=10m
meas dc ratio_lim find limit when ipass=10m
meas dc gmid_per_v find gmid when ipass=10m
if ratio_sen > 0 & ratio_lim > 0 & gmid_per_v > 0
  let ratio_worst = ratio_sen
  if abs(ratio_lim - 1000) > abs(ratio_sen - 1000)
    let ratio_worst = ratio_lim
  end
  print ratio_sen ratio_lim ratio_worst gmid_per_v
end
.endc
.end
