# Layout of the reference controller

layout/refctl.py draws refctl in four rows from the kit's PCells, each with a channel of metal 2 tracks above it for the gates and one below it for the sources and drains. A metal 1 stub runs from every strip or gate contact to its net's track, and metal 3 trunks at the right join each net's tracks and carry the port labels.

| Row | Devices |
|---|---|
| taps | xta1, xtb1, xtb2 and xta2 in one pmos row of 24 fingers of 8 by 0.55 um, in pairs that share a drain, in the order a1 b2 b1 a2 a1 b2 b2 a1 a2 b1 b2 a1, with a dummy finger at each end |
| cascodes | xca1, xcb1, xcb2, xca2, and xcp with xcp2 sharing their source |
| copies | three nmos pairs of 4 by 8 um fingers sharing a source, kb1 with ka2, kb with ka, kb1 with ka2, so each copy's fingers lie either side of its diode |
| switches | the enable switches, the pull-downs, the load sense, xco1 and xco2 with a tie after them, and Rf on its side |

Both pmos rows share one NWell at vdd, and one ThickGateOx rectangle covers the block. The extracted netlist matches the schematic, and the block takes 8,202 um2 (signoff run signoff/refctl.toml at commit 370f989).

## Latch-up taps

The first cut had a single ntap1 in the pmos rows and a single ptap1 in each nmos row, and the kit's deck reported LU.a (3 places) and LU.b (10 places): P+ Activ in the NWell and N+ Activ in the substrate lay more than 20 um from a tie. Each row now has a tie at its left end and others between its groups of devices, and the deck reports no error. The deck judges a diffusion by its nearest part, so the tie after xco1 and xco2 is what keeps their far end within 20 um of a tie (design note "Substrate ties within 20 um").
