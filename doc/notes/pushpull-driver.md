# Push-pull driver at the pass gate

The push-pull driver (`cells/pushpull.spice`) follows section III-B and figure 4 of the reference paper. Three PMOS taps copy the amplifier's two follower feedback currents, two on fbgp (I2a, which rises when the output is low) and one on fbgn (I2b). The fbgn copy feeds an NMOS diode of 32 units, and copies of 40 and 26 units sink it at the two comparison nodes. At dn the fbgp copy sources against 40/32 of the fbgn copy, so dn sits at vss at rest and swings up once the output is far enough low. At up the fbgp copy sources against 26/32 of it, so up sits at vdd and swings down once the output is far enough high. dn drives the pull-down xmn through xmd, whose gate is permit, and up drives the pull-up xmp through the cascode xmc. Two stacked thresholds clamp each node's swing. The driver is enabled with the controller (ctl_on, ctl_off), and while it is off dn and the pull-down tap's drain are held at vss and up at vdd.

The driver draws 0.63 to 1.54 uA at rest over the corners, and its output devices carry no current in any small-signal run: at the loop bench's operating points the pull-down's gate and the pull-up's source-gate voltage are at most 73 mV at every corner, and at most 111 mV in 20 mismatch samples at tt (rows pushpull_rest, pushpull_off_small_signal and pushpull_off_samples; pushpull, loop and drive in the CI run of commit b10c07f, schematic driver, extracted amplifier and controller).

## Trips beyond the specified step

The amplifier itself does not run with I2a equal to I2b. Its node balances xm3 (Vds of vdd less eo) against xm3a (Vds near 0.69 V, held by its cascode), and with 0.55 um devices their channel-length modulation differs. At the operating point (schematic, 0.1 and 10 mA) I2a/I2b is 1.043 and 1.072 at tt, 1.076 and 1.107 at ss_cold and 1.020 and 1.047 at ff_hot. The driver's ratios sit about this offset, and the copy of the limit's sense current that both nodes sink (xld, xlu, about 5 nA at 10 mA) takes out the part that grows with the load. The part that moves with the corner, about 3 mV of output error each way, stays.

A first design put both trips near 7 mV at tt, so that 10 mV of error would give at least 100 uA. At ss_cold the pull-down's trip then fell to 4.2 mV, inside the 6.6 mV undershoot of the specified step with 10 mohm. The driver pulled the gate down with 255 uA, the pass current rose to 16 to 25 mA within a microsecond, the output rose past its target and permit cut the pull-down. The gate then returned to where the amplifier's node held it, which had not moved, and the output fell again. Driver and amplifier took turns on the gate for about 15 us, and settling to within 1 mV took 22.4 us instead of 14.0 us (techniques, ss_cold, 0.01 ohm, on the first design).

The gate is the wrong place for a small push. Its 2.5 pF integrates the driver's current, so 100 uA moves it by 40 mV in a nanosecond, while the comparison nodes need 0.3 to 1 us to swing and to come back. Any push large enough to matter overshoots before the driver lets go, and the amplifier's node, which carries the 7.35 pF of the load-tracking zero, follows only at the amplifier's own rate. A trip inside the errors of normal operation therefore becomes a limit cycle. The ratios were set so that the trips lie beyond the specified step at every corner: the pull-down trips at 8.4 mV (ss_cold) to 15.0 mV (ff_hot) of output error, the pull-up at 11.2 to 15.2 mV, against at most 6.6 mV of undershoot and 8.5 mV of overshoot on the step. The driver then stays off through the step at every corner (pushpull, techniques and step in the CI run of commit b10c07f), and it acts on larger errors.

| Attempt | Change | Result (pushpull bench, tt unless named) |
|---|---|---|
| 1 | ratios 9/8 and 7/8, no clamps, pull-down 2 by 0.5 um | trips 4 to 6 mV low and 10 to 12.5 mV high; pull-down 500 uA; it let go 5 us after the error fell to 2 mV; pull-up 11 to 36 uA |
| 2 | NMOS units 8 um long, 19/16 and 15/16, pull-down 1 by 1 um | trips 8 to 10.5 mV low, 6.5 to 8 mV high; release 3.1 us low and 5.9 us high |
| 3 | taps of 0.37 uA, two-threshold clamps, 37/32 and 29/32, load term, pull-up 8 um | at tt every budget met (trips 7.1 to 7.4 mV low, 6.8 to 6.9 mV high, 136 to 180 uA at 10 mV, release within 1.9 us); over the corners the trips spread from 2.8 to 10 mV, and at ss_cold the driver took turns with the amplifier on the specified step |
| 3b | three-threshold clamps | pull-down 469 to 727 uA and a slower release; reverted |
| 4 | 40/32 and 26/32 | trips 8.4 to 15.0 mV low, 11.2 to 15.2 mV high; 92 to 282 uA and 109 to 228 uA held 20 mV off; release within 1.9 us; off through the specified step (CI run of commit b10c07f, every corner) |

The plan asked for at least 100 uA once the output is 10 mV off. With the trips beyond the step that holds only where the trip lies under 10 mV (the pull-down at ss_cold, 121 uA), and the rows pushpull_pulldown_10mv and pushpull_pullup_10mv print the miss. Held 20 mV off, the pull-down gives 92 uA at ff_hot, where its trip is 15 mV, and 180 to 282 uA elsewhere.

## The limit in command

The current limit lifts the gate with five times its excess current against the amplifier's 10 uA pull-down ceiling. In overload the output is low, so the driver's pull-down trips, and without a cut it would hold the gate down with its full current. With permit's gate tied to vdd in a scratch copy the onset moved from 44.7 to 124 mA at tt and from 39.5 to 171 mA at ss_cold, and the limit bench's loop gain no longer crossed 0 dB (onset and limit, schematic driver, commit e5150c3 patched). permit compares a copy of the limit's sense diode (xpl) with a copy of the bias (xpr) and opens the pull-down above 17.1 to 23.1 mA of pass current in regulation (DC load sweep, tt 19.2, ss_cold 18.1, ff_hot 23.1, ff_cold_slowrc 17.1 mA), and near two thirds of that with the output low, where the foldback diode is off. The limit, onset and overload rows hold at every corner with the driver enabled.

## A second operating point

With mismatch on, sample 9 at tt found an operating point at 10 mA with vout near 0.2 V, the fb follower cut off, dn at its clamp and permit low; without the driver the same sample solved normally. The loop bench now starts the driver's nodes at their rails with a nodeset, as the regulator starts them, and feeds its load through a sink that needs some output voltage, as the wake bench does. All 20 samples then solve normally (loop, tt, 20 samples). The solution is one of the DC solver's, and no transient has been run into it.

## Larger steps

A copy of the techniques deck with the step raised to 15 and 20 mA, run by hand with both techniques and with the controller alone (tt, ss_cold and ff_hot, schematic driver, extracted amplifier and controller, commit 79376b3), shows where the driver starts to act. With 15 mA it stays off at all three corners. With 20 mA it acts at ss_cold alone and takes the undershoot from 11.23 to 11.00 mV, while settling to within 1 mV takes 3.2 us against 3.7 us. Errors that reach its trips come from events outside the specified load range, such as a load beyond the limit's onset or a supply step.

## Dropout

Near dropout the amplifier's source-follower driver can take the gate no lower than its node allows, so the output falls and its error passes the pull-down's trip. The driver then pulls the gate further down. With it, the lowest supply that holds the output within 1% at 10 mA falls from 1.96 to 1.84 V at ss_cold and from 1.73 to 1.68 V at tt, a dropout of 632 mV against 774 mV and 467 mV against 539 mV (dropout, CI run of commit b10c07f, against a scratch copy of that commit with the driver's instance removed, extracted core).
