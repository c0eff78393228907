* supplies, reference and output capacitor
.param esr=0.3 cout=1u
vvdd vdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vref0 vref0 0 0.6
rref vref0 vref 5k
cref vref 0 10p
cout vout esr {cout}
resr esr 0 {esr}

* trim code 8
vtrim3 trim3s 0 {dvdd}
rtrim3 trim3s trim3 1k
vtrim2 trim2s 0 0
rtrim2 trim2s trim2 1k
vtrim1 trim1s 0 0
rtrim1 trim1s trim1 1k
vtrim0 trim0s 0 0
rtrim0 trim0s trim0 1k
