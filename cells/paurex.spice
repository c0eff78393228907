* paurex: 1.2 V low-dropout regulator, analog macro
.subckt paurex vdd dvdd vss vref vout en_bias en_amp en_ctl trim0 trim1 trim2 trim3

* enables and trim into the vdd domain
xlsbias vdd dvdd vss en_bias bias_on bias_off lvlshift
xlsamp vdd dvdd vss en_amp amp_on amp_off lvlshift
xlsctl vdd dvdd vss en_ctl ctl_on ctl_off lvlshift
xlst0 vdd dvdd vss trim0 t0 t0b lvlshift
xlst1 vdd dvdd vss trim1 t1 t1b lvlshift
xlst2 vdd dvdd vss trim2 t2 t2b lvlshift
xlst3 vdd dvdd vss trim3 t3 t3b lvlshift

* regulator
xbias vdd vss bias_on bias_off ibias bias
xea vdd vss vrefp fb gate ibias amp_on amp_off fbgp fbgn ilim vout ea
xrefctl vdd vss vref vrefp isen fbgp fbgn ctl_on ctl_off refctl
xpass vdd vss gate vout isen ilim pass
xpushpull vdd vss fbgp fbgn gate ibias ilim ctl_on ctl_off pushpull
xdivider vout fb vss t0 t0b t1 t1b t2 t2b t3 t3b divider
.ends paurex
