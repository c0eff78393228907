# Via pads in the amplifier layout

The amplifier is drawn in two rows about a routing channel. Every strip and every gate contact that does not reach a rail drops a stub to a horizontal Metal3 track of its net, in Metal2 from the pmos row and in Metal4 from the nmos row, so that the stubs of the two rows never meet. The nmos stubs therefore start from a stacked Via1, Via2 and Via3 on the strip.

The first cut of `layout/ea.py` failed DRC with 133 errors (`signoff run signoff/ea.toml --only drc`, first drawn layout). The pads of the stacked vias were sized for enclosure only, 0.2 by 0.29 um, which is below the least areas of 0.09 um2 on Metal1 and 0.144 um2 on Metal2 to Metal4 (M1.d, M2.d, M3.d, M4.d). The lone Metal1 pad of each gate contact had the same fault. Four more errors were notches on the 0.2 um tracks (M3.b), where the upright Metal3 pad of a Via2 stood 0.045 um out of the track.

Fix: the inner pads of a stack are stretched to 0.765 um along the stub and into the row, where no other wire of their layer runs, and the gate contact's Metal1 pad is 0.46 um long. A via that lands on a track has no pad of its own on the track's metal, because the track already encloses it. The layout then passed DRC with zero errors and LVS matched.
