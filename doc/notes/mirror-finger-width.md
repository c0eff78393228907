# Mirror ratios set by unequal finger widths

The amplifier's feedback devices were 4 um wide and the controller's ratio-0.5 taps 2 um wide. Narrow-width effects made the 2 um tap carry 9.6% more than half of its reference, and the 1:4 NMOS copy drawn as one 8 um device carried 4% more than four times its 2 um diode. The output sat 20 mV low at tt.

Fix: every device of the amplifier's and the controller's mirrors is built from 2 um fingers (ng), so a ratio is a count of equal fingers. The output moved to within 1 mV of its target at tt with an exact 2:1 divider (schematic, operating point).

For the layout the unit finger of the amplifier's mirror family was widened to 8 by 0.55 um, so that the extracted netlist holds fewer devices (xm2a and xm2b 4 units each, xm3 and xm3a 8 each). The ratios stay counts of equal fingers only once the controller's taps use the same unit. With the amplifier on 8 um fingers and the controller still on 2 um fingers, the adaptive-reference ratio at tt rose to 0.445 on the nominal sample and to 0.471 at worst over the 20 mismatch samples (arc, tt, schematic), because the narrow taps carry more than K times their reference.
