noisecurve: output noise density from 10 Hz to 1 MHz at 0.1 and 10 mA
.include ../cells/paurex.spice
.include supplies.inc
.include enabled.inc
.param iload=0.1m
xdut vdd dvdd 0 vref vout en_bias en_amp en_ctl trim0 trim1 trim2 trim3 paurex
iload vout 0 {iload}

* an ideal 10 mA sink has a second operating point with vout below ground, held by the junctions
.nodeset v(vout)=1.2

* ngspice refuses .noise under KLU
.options sparse

* 1 kHz is point 40 of each sweep
.control
set wr_singlescale
set wr_vecnames
alter vref0 acmag=1
noise v(vout) vref0 dec 20 10 1meg
setplot noise1
wrdata noise_light.txt onoise_spectrum
if abs(frequency[40] - 1000) < 1e-3
  let density_light_nv = 1e9*onoise_spectrum[40]
  print density_light_nv
end

alterparam iload=10m
reset
alter vref0 acmag=1
noise v(vout) vref0 dec 20 10 1meg
setplot noise3
wrdata noise_heavy.txt onoise_spectrum
if abs(frequency[40] - 1000) < 1e-3
  let density_heavy_nv = 1e9*onoise_spectrum[40]
  print density_heavy_nv
end
.endc
.end
