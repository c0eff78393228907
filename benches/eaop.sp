eaop: amplifier operating point, headroom of every active device
.include ../cells/paurex.spice
.include supplies.inc
.include enabled.inc
.param iload=10m
xdut vdd dvdd 0 vref vout en_bias en_amp en_ctl trim0 trim1 trim2 trim3 paurex
iload vout 0 {iload}

* an ideal 10 mA sink has a second operating point with vout below ground, held by the junctions
.nodeset v(vout)=1.2

.control
set wr_vecnames
op
let vds_xmb0 = @n.xdut.xea.xmb0.nsg13_hv_pmos[vds]
let vdss_xmb0 = @n.xdut.xea.xmb0.nsg13_hv_pmos[vdss]
let vds_xmbta = @n.xdut.xea.xmbta.nsg13_hv_pmos[vds]
let vdss_xmbta = @n.xdut.xea.xmbta.nsg13_hv_pmos[vdss]
let vds_xmbtb = @n.xdut.xea.xmbtb.nsg13_hv_pmos[vds]
let vdss_xmbtb = @n.xdut.xea.xmbtb.nsg13_hv_pmos[vdss]
let vds_xmbn = @n.xdut.xea.xmbn.nsg13_hv_pmos[vds]
let vdss_xmbn = @n.xdut.xea.xmbn.nsg13_hv_pmos[vdss]
let vds_xmbc = @n.xdut.xea.xmbc.nsg13_hv_pmos[vds]
let vdss_xmbc = @n.xdut.xea.xmbc.nsg13_hv_pmos[vdss]
let vds_xmbd = @n.xdut.xea.xmbd.nsg13_hv_pmos[vds]
let vdss_xmbd = @n.xdut.xea.xmbd.nsg13_hv_pmos[vdss]
let vds_xmnd = @n.xdut.xea.xmnd.nsg13_hv_nmos[vds]
let vdss_xmnd = @n.xdut.xea.xmnd.nsg13_hv_nmos[vdss]
let vds_xmnsa = @n.xdut.xea.xmnsa.nsg13_hv_nmos[vds]
let vdss_xmnsa = @n.xdut.xea.xmnsa.nsg13_hv_nmos[vdss]
let vds_xmnsb = @n.xdut.xea.xmnsb.nsg13_hv_nmos[vds]
let vdss_xmnsb = @n.xdut.xea.xmnsb.nsg13_hv_nmos[vdss]
let vds_xmnc = @n.xdut.xea.xmnc.nsg13_hv_nmos[vds]
let vdss_xmnc = @n.xdut.xea.xmnc.nsg13_hv_nmos[vdss]
let vds_xmcs = @n.xdut.xea.xmcs.nsg13_hv_nmos[vds]
let vdss_xmcs = @n.xdut.xea.xmcs.nsg13_hv_nmos[vdss]
let vds_xmcp1 = @n.xdut.xea.xmcp1.nsg13_hv_pmos[vds]
let vdss_xmcp1 = @n.xdut.xea.xmcp1.nsg13_hv_pmos[vdss]
let vds_xmcp2 = @n.xdut.xea.xmcp2.nsg13_hv_pmos[vds]
let vdss_xmcp2 = @n.xdut.xea.xmcp2.nsg13_hv_pmos[vdss]
let vds_xm1a = @n.xdut.xea.xm1a.nsg13_hv_pmos[vds]
let vdss_xm1a = @n.xdut.xea.xm1a.nsg13_hv_pmos[vdss]
let vds_xm5a = @n.xdut.xea.xm5a.nsg13_hv_nmos[vds]
let vdss_xm5a = @n.xdut.xea.xm5a.nsg13_hv_nmos[vdss]
let vds_xm2a = @n.xdut.xea.xm2a.nsg13_hv_pmos[vds]
let vdss_xm2a = @n.xdut.xea.xm2a.nsg13_hv_pmos[vdss]
let vds_xm1b = @n.xdut.xea.xm1b.nsg13_hv_pmos[vds]
let vdss_xm1b = @n.xdut.xea.xm1b.nsg13_hv_pmos[vdss]
let vds_xm5b = @n.xdut.xea.xm5b.nsg13_hv_nmos[vds]
let vdss_xm5b = @n.xdut.xea.xm5b.nsg13_hv_nmos[vdss]
let vds_xm2b = @n.xdut.xea.xm2b.nsg13_hv_pmos[vds]
let vdss_xm2b = @n.xdut.xea.xm2b.nsg13_hv_pmos[vdss]
let vds_xm3 = @n.xdut.xea.xm3.nsg13_hv_pmos[vds]
let vdss_xm3 = @n.xdut.xea.xm3.nsg13_hv_pmos[vdss]
let vds_xm3a = @n.xdut.xea.xm3a.nsg13_hv_pmos[vds]
let vdss_xm3a = @n.xdut.xea.xm3a.nsg13_hv_pmos[vdss]
let vds_xm3c = @n.xdut.xea.xm3c.nsg13_hv_pmos[vds]
let vdss_xm3c = @n.xdut.xea.xm3c.nsg13_hv_pmos[vdss]
let vds_xm4 = @n.xdut.xea.xm4.nsg13_hv_nmos[vds]
let vdss_xm4 = @n.xdut.xea.xm4.nsg13_hv_nmos[vdss]
let vds_xm4a = @n.xdut.xea.xm4a.nsg13_hv_nmos[vds]
let vdss_xm4a = @n.xdut.xea.xm4a.nsg13_hv_nmos[vdss]
let vds_xm6 = @n.xdut.xea.xm6.nsg13_hv_nmos[vds]
let vdss_xm6 = @n.xdut.xea.xm6.nsg13_hv_nmos[vdss]
let vds_xmd = @n.xdut.xea.xmd.nsg13_hv_pmos[vds]
let vdss_xmd = @n.xdut.xea.xmd.nsg13_hv_pmos[vdss]
wrdata eaop_heavy.txt vds_xmb0 vdss_xmb0 vds_xmbta vdss_xmbta vds_xmbtb vdss_xmbtb vds_xmbn vdss_xmbn vds_xmbc vdss_xmbc vds_xmbd vdss_xmbd vds_xmnd vdss_xmnd vds_xmnsa vdss_xmnsa vds_xmnsb vdss_xmnsb vds_xmnc vdss_xmnc vds_xmcs vdss_xmcs vds_xmcp1 vdss_xmcp1 vds_xmcp2 vdss_xmcp2 vds_xm1a vdss_xm1a vds_xm5a vdss_xm5a vds_xm2a vdss_xm2a vds_xm1b vdss_xm1b vds_xm5b vdss_xm5b vds_xm2b vdss_xm2b vds_xm3 vdss_xm3 vds_xm3a vdss_xm3a vds_xm3c vdss_xm3c vds_xm4 vdss_xm4 vds_xm4a vdss_xm4a vds_xm6 vdss_xm6 vds_xmd vdss_xmd
alterparam iload=0.1m
reset
op
let vds_xmb0 = @n.xdut.xea.xmb0.nsg13_hv_pmos[vds]
let vdss_xmb0 = @n.xdut.xea.xmb0.nsg13_hv_pmos[vdss]
let vds_xmbta = @n.xdut.xea.xmbta.nsg13_hv_pmos[vds]
let vdss_xmbta = @n.xdut.xea.xmbta.nsg13_hv_pmos[vdss]
let vds_xmbtb = @n.xdut.xea.xmbtb.nsg13_hv_pmos[vds]
let vdss_xmbtb = @n.xdut.xea.xmbtb.nsg13_hv_pmos[vdss]
let vds_xmbn = @n.xdut.xea.xmbn.nsg13_hv_pmos[vds]
let vdss_xmbn = @n.xdut.xea.xmbn.nsg13_hv_pmos[vdss]
let vds_xmbc = @n.xdut.xea.xmbc.nsg13_hv_pmos[vds]
let vdss_xmbc = @n.xdut.xea.xmbc.nsg13_hv_pmos[vdss]
let vds_xmbd = @n.xdut.xea.xmbd.nsg13_hv_pmos[vds]
let vdss_xmbd = @n.xdut.xea.xmbd.nsg13_hv_pmos[vdss]
let vds_xmnd = @n.xdut.xea.xmnd.nsg13_hv_nmos[vds]
let vdss_xmnd = @n.xdut.xea.xmnd.nsg13_hv_nmos[vdss]
let vds_xmnsa = @n.xdut.xea.xmnsa.nsg13_hv_nmos[vds]
let vdss_xmnsa = @n.xdut.xea.xmnsa.nsg13_hv_nmos[vdss]
let vds_xmnsb = @n.xdut.xea.xmnsb.nsg13_hv_nmos[vds]
let vdss_xmnsb = @n.xdut.xea.xmnsb.nsg13_hv_nmos[vdss]
let vds_xmnc = @n.xdut.xea.xmnc.nsg13_hv_nmos[vds]
let vdss_xmnc = @n.xdut.xea.xmnc.nsg13_hv_nmos[vdss]
let vds_xmcs = @n.xdut.xea.xmcs.nsg13_hv_nmos[vds]
let vdss_xmcs = @n.xdut.xea.xmcs.nsg13_hv_nmos[vdss]
let vds_xmcp1 = @n.xdut.xea.xmcp1.nsg13_hv_pmos[vds]
let vdss_xmcp1 = @n.xdut.xea.xmcp1.nsg13_hv_pmos[vdss]
let vds_xmcp2 = @n.xdut.xea.xmcp2.nsg13_hv_pmos[vds]
let vdss_xmcp2 = @n.xdut.xea.xmcp2.nsg13_hv_pmos[vdss]
let vds_xm1a = @n.xdut.xea.xm1a.nsg13_hv_pmos[vds]
let vdss_xm1a = @n.xdut.xea.xm1a.nsg13_hv_pmos[vdss]
let vds_xm5a = @n.xdut.xea.xm5a.nsg13_hv_nmos[vds]
let vdss_xm5a = @n.xdut.xea.xm5a.nsg13_hv_nmos[vdss]
let vds_xm2a = @n.xdut.xea.xm2a.nsg13_hv_pmos[vds]
let vdss_xm2a = @n.xdut.xea.xm2a.nsg13_hv_pmos[vdss]
let vds_xm1b = @n.xdut.xea.xm1b.nsg13_hv_pmos[vds]
let vdss_xm1b = @n.xdut.xea.xm1b.nsg13_hv_pmos[vdss]
let vds_xm5b = @n.xdut.xea.xm5b.nsg13_hv_nmos[vds]
let vdss_xm5b = @n.xdut.xea.xm5b.nsg13_hv_nmos[vdss]
let vds_xm2b = @n.xdut.xea.xm2b.nsg13_hv_pmos[vds]
let vdss_xm2b = @n.xdut.xea.xm2b.nsg13_hv_pmos[vdss]
let vds_xm3 = @n.xdut.xea.xm3.nsg13_hv_pmos[vds]
let vdss_xm3 = @n.xdut.xea.xm3.nsg13_hv_pmos[vdss]
let vds_xm3a = @n.xdut.xea.xm3a.nsg13_hv_pmos[vds]
let vdss_xm3a = @n.xdut.xea.xm3a.nsg13_hv_pmos[vdss]
let vds_xm3c = @n.xdut.xea.xm3c.nsg13_hv_pmos[vds]
let vdss_xm3c = @n.xdut.xea.xm3c.nsg13_hv_pmos[vdss]
let vds_xm4 = @n.xdut.xea.xm4.nsg13_hv_nmos[vds]
let vdss_xm4 = @n.xdut.xea.xm4.nsg13_hv_nmos[vdss]
let vds_xm4a = @n.xdut.xea.xm4a.nsg13_hv_nmos[vds]
let vdss_xm4a = @n.xdut.xea.xm4a.nsg13_hv_nmos[vdss]
let vds_xm6 = @n.xdut.xea.xm6.nsg13_hv_nmos[vds]
let vdss_xm6 = @n.xdut.xea.xm6.nsg13_hv_nmos[vdss]
let vds_xmd = @n.xdut.xea.xmd.nsg13_hv_pmos[vds]
let vdss_xmd = @n.xdut.xea.xmd.nsg13_hv_pmos[vdss]
wrdata eaop_light.txt vds_xmb0 vdss_xmb0 vds_xmbta vdss_xmbta vds_xmbtb vdss_xmbtb vds_xmbn vdss_xmbn vds_xmbc vdss_xmbc vds_xmbd vdss_xmbd vds_xmnd vdss_xmnd vds_xmnsa vdss_xmnsa vds_xmnsb vdss_xmnsb vds_xmnc vdss_xmnc vds_xmcs vdss_xmcs vds_xmcp1 vdss_xmcp1 vds_xmcp2 vdss_xmcp2 vds_xm1a vdss_xm1a vds_xm5a vdss_xm5a vds_xm2a vdss_xm2a vds_xm1b vdss_xm1b vds_xm5b vdss_xm5b vds_xm2b vdss_xm2b vds_xm3 vdss_xm3 vds_xm3a vdss_xm3a vds_xm3c vdss_xm3c vds_xm4 vdss_xm4 vds_xm4a vdss_xm4a vds_xm6 vdss_xm6 vds_xmd vdss_xmd
.endc
.end
