# Mirror ratios set by unequal finger widths

The amplifier's feedback devices were 4 um wide and the controller's ratio-0.5 taps 2 um wide. Narrow-width effects made the 2 um tap carry 9.6% more than half of its reference, and the 1:4 NMOS copy drawn as one 8 um device carried 4% more than four times its 2 um diode. The output sat 20 mV low at tt.

Fix: every device of the amplifier's and the controller's mirrors is built from 2 um fingers (ng), so a ratio is a count of equal fingers. The output moved to within 1 mV of its target at tt with an exact 2:1 divider (schematic, operating point).

## The 8 um finger

For the layout, the unit finger of the amplifier's and the controller's mirrors grows to 8 by 0.55 um, which cuts the controller from 124 fingers to 53 with its cascodes. While the amplifier's feedback devices still have 2 um fingers, the controller's taps carry about 9.5% less than twice their current (2 x 2.52 uA against 4.56 uA into xta1, operating point of the regulator at 1 mA, tt, schematic of commit 74ddbb3). Ia and the adaptive-reference ratio fall with them: arc_ratio went from 0.412 to 0.380 at tt with the 8 um taps, and to 0.369 with the cascodes (arc, tt, schematic). The ratio is expected back near 0.41 once the feedback devices use the same finger. With the amplifier on 8 um fingers and the taps still on 2 um fingers, the other way round, the ratio rose to 0.445 at tt and 0.471 at worst over 20 samples (arc, tt, schematic).
