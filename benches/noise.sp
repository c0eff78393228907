noise: output noise at 0.1 and 10 mA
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

* the noise at v(vout) does not depend on the input source, which only refers it to the reference pin.
* 1 kHz is point 40 of each sweep, and the totals integrate over the whole sweep, 10 Hz to 100 kHz.
.control
alter vref0 acmag=1
noise v(vout) vref0 dec 20 10 100k
let band_low_hz = vecmin(noise1.frequency)
let band_high_hz = vecmax(noise1.frequency)
let rms_light_uv = 1e6*onoise_total
print band_low_hz band_high_hz rms_light_uv
if abs(noise1.frequency[40] - 1000) < 1e-3
  let density_light_nv = 1e9*noise1.onoise_spectrum[40]
  print density_light_nv
end

alterparam iload=10m
reset
alter vref0 acmag=1
noise v(vout) vref0 dec 20 10 100k
let rms_heavy_uv = 1e6*onoise_total
print rms_heavy_uv
if abs(noise3.frequency[40] - 1000) < 1e-3
  let density_heavy_nv = 1e9*noise3.onoise_spectrum[40]
  print density_heavy_nv
end
.endc
.end
