onset: current limit in regulation, a resistive load swept until the output falls
.include ../cells/paurex.spice
.include supplies.inc
.include enabled.inc
xdut vdd dvdd 0 vref vout en_bias en_amp en_ctl trim0 trim1 trim2 trim3 paurex

* resistive load, its conductance in siemens is v(gsum)
vgsweep gsum goffset dc 0
vgoffset goffset 0 83.3u
vload vout loadin 0
bload loadin 0 i=v(loadin)*v(gsum)

* holds the output at v(guidelevel) while v(guideon) is 1, for the estimate of the onset
vguideon guideon 0 0
vguidelevel guidelevel 0 1.2
bguide vout 0 i=v(guideon)*1e4*(v(vout)-v(guidelevel))

.nodeset v(vout)=1.2

.control
set wr_singlescale
set wr_vecnames
* every piece keeps the 0.25 mS grid from zero, so the points are those of one long sweep
let sweepfrom = 0
let sweepto = 0.75m
let vstop = 0
let vguide = 0
let gknee = 0

* first piece, which sets the 1% and 2% levels
dc vgsweep $&sweepfrom $&sweepto 0.25m
let vstop = 0.98 * v(vout)[0]
let vguide = 0.99 * v(vout)[0]
wrdata sweep.txt v(vout) i(vload)
set appendwrite
unset wr_vecnames

* onset estimate, the load that the regulator carries with its output held 1% down
alter vguideon dc=1
alter vguidelevel dc=$&vguide
op
let gknee = (i(vload) + 1e4 * (v(vout) - v(guidelevel))) / v(vout)
alter vguideon dc=0

* one sweep up to 90% of the estimate, then pieces of 1 mS until the output is 2% down
* past the onset the foldback leaves two solutions for some loads, and a single sweep breaks there,
* so each piece starts from its own operating point
let sweepfrom = sweepto + 0.25m
let sweepto = 1m * floor(0.9 * (gknee - 83.3u) / 1m) - 0.25m
if sweepto > sweepfrom
  dc vgsweep $&sweepfrom $&sweepto 0.25m
  wrdata sweep.txt v(vout) i(vload)
  let sweepfrom = sweepto + 0.25m
  if v(vout)[length(v(vout)) - 1] < vstop
    let sweepfrom = 1
  end
end
dowhile sweepfrom < 200m
  let sweepto = sweepfrom + 0.75m
  dc vgsweep $&sweepfrom $&sweepto 0.25m
  wrdata sweep.txt v(vout) i(vload)
  let sweepfrom = sweepfrom + 1m
  if v(vout)[length(v(vout)) - 1] < vstop
    break
  end
end
.endc
.end
