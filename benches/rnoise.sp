rnoise: thermal noise of one rppd and one rsil resistor against 4kTR
* each resistor alone on its own node, fed by a current source that carries no dc current
xrppd np 0 0 rppd w=1u l=56.23u
iprobep 0 np dc 0 ac 1
xrsil ns 0 0 rsil w=0.5u l=2200u b=0
iprobes 0 ns dc 0 ac 1

* the corner's temperature in kelvin
btemp kelvin 0 v=temper+273.15

* ngspice refuses .noise under KLU
.options sparse

.control
op
let four_kt = 4*1.380649e-23*v(kelvin)

* resistance at the frequency of the noise run
ac lin 1 1k 1k
let r_rppd = real(v(np))
let r_rsil = real(v(ns))

noise v(np) iprobep lin 1 1k 1k
let rppd_ratio = onoise_spectrum^2/(op1.four_kt*ac1.r_rppd)
print rppd_ratio

noise v(ns) iprobes lin 1 1k 1k
let rsil_ratio = onoise_spectrum^2/(op1.four_kt*ac1.r_rsil)
print rsil_ratio
.endc
.end
