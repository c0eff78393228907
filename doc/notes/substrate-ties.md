# Substrate ties within 20 um

The kit's latch-up rule LU.b asks that every part of the N+ Activ outside an NWell lie within 20 um of a pSD tie to the substrate (the kit's layout rules, section 7.2, "Latch-up"). The kit's KLayout deck grows the ties by 20 um and reports only a diffusion that the grown ties do not touch at all. A long diffusion that reaches a tie at one end therefore passes, however far its other end lies. The sign-off's DRC runs that deck, so it passes such a layout.

Cause: three blocks had ties only at the ends of long diffusions, and the deck passed them. Fix: ties beside those diffusions, as below.

| Block | Diffusion | Farthest part from a tie at commit 4a9a49a, before these ties | Ties drawn |
|---|---|---|---|
| bias | xn1 with xout, 17 um long, between the two halves of xn2 | 28.3 um | a ptap1 between each two of the three 4 by 8 um devices, symmetric about xn1 and xout |
| pushpull | each of the seven mirror rows, one diffusion 134 um long | 62.9 um | a ptap1 strip 0.5 um wide along each row, in the gap above its top vss track, joined to that track by metal 1 and a Via1 every 10 um |
| refctl | xco1 and xco2, 21 um long, after the load sense | 21.3 um | a ptap1 after them, before Rf |

The farthest part of any N+ Activ outside the wells now lies this far from a substrate tie, and the farthest part of any P+ Activ in an NWell this far from a well tie (LU.a):

| Block | N+ Activ to a substrate tie | P+ Activ to a well tie |
|---|---|---|
| ea | 13.2 um | 18.2 um |
| refctl | 13.9 um | 15.4 um |
| pass | no N+ Activ outside the well | 2.2 um |
| divider | 8.7 um | no P+ Activ in a well |
| bias | 10.3 um | 9.0 um |
| lvlshift | 5.3 um | 9.8 um |
| pushpull | 13.9 um | 15.2 um |

These distances, and those before the ties, were measured by hand on the GDS that `make layout` builds at commits 370f989 and 4a9a49a, with a KLayout script that is not part of the project: it grows the ties by a 128-sided polygon inscribed in a circle and bisects the circle's radius, to 20 nm, for the least one that leaves no part of the Activ outside. DRC and LVS of the three changed blocks pass in their own sign-off at commit 370f989. The ties add no device, so no schematic changed; refctl grows from 8024 to 8202 um2 and pushpull from 18823 to 18957 um2.
