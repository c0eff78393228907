Design review of the Paurex plan
================================

The plan was reviewed before any design work by reviewers who had only the specification and the plan. The table keeps each fault that they could show, with its failing case, severity, the fix now in the design or the reason for none, and the run that covers it. Cases R17 to R19 came from a second reading of the plan and were checked by simulation where the design exists. Cases R20 to R26 came from a review of the first whole regulator, which read every cell, bench and waveform at the three corners and ran further load, line, ESR and wake cases at four crossings of the ranges. Cases R27 and R28 were met while the amplifier and the controller were drawn. Cases R29 to R33 came from a review of the signed-off regulator, and R34 to R38 from a review of the plan for the next stage by hand calculation; R37 belongs to the capless variant, which is not built yet. Runs name their bench in the sign-off configuration (``signoff/paurex.toml``). Figures of the regulator are from ``signoff run`` on a clone of commit 1af99a3, with the amplifier and the controller simulated from their extracted layout and the other blocks from the schematic, unless a figure says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 28 25

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - K 2, Rd 50 k and Rf 10 k give 2K Rf/Rd = 0.8: the adaptive reference multiplies the loop gain by 5 and the 10 mA phase margin falls to about 35 degrees.
     - high
     - Rf 5 k (rppd, like Rd), so the ratio is 0.4 at every corner.
     - arc and loop at every corner (rows arc_ratio, phase_margin_heavy).
   * - R2
     - With fb forced, d vrefp/d fb is -a/(1-a), so a correct 0.4 reads -0.67, and a row on a magnitude passes any value with its sign.
     - high
     - arc prints d(vrefp - vref)/d(vrefp - fb) with the pass gate held at its 1 mA value. The measurement refuses a negative ratio and a sweep that misses the balance point.
     - tests/test_measure.py (a known 0.4 reads 0.40, a swapped sign fails, a missing or garbled table fails); arc at every corner.
   * - R3
     - A plain PMOS follower holds its drain at vdd - \|Vgs\|, so a 0.6 V input cannot bias it at 2.7 to 3.6 V.
     - high
     - Follower drains held near 0.5 V by NMOS common-gate devices (xm5a, xm5b).
     - eaop at 2.7 and 3.6 V at every corner (project row ea_headroom, Vds - Vdsat of at least 150 mV).
   * - R4
     - In power-down the driver conducts from the held-up gate when the undriven node drifts low, and a start-up that is on while the core is held off draws current.
     - high
     - en_amp low parks the node, the gate and the mirror gates at vdd and grounds the NMOS bias lines. The bias start-up is switched by en_bias: powered down it draws only leakage, and enabled it draws 0.11 to 0.36 uA once the core runs (R27).
     - idle at ff_hot (power_down); parked, which starts the node and gate at 0 V (project row parked_power_down); startup's en toggle at every corner.
   * - R5
     - With 40 dB before the adaptive reference, the load term can cancel only about 28% of the droop, and load regulation reaches 0.52 mV/mA at ff_hot.
     - high
     - Amplifier gain near 48 dB set by the output resistance of xm3; load regulation is met without the load term.
     - loadreg at every corner (load_regulation, and the stretch row ea_gain that prints the gain aim).
   * - R6
     - With vdd present and dvdd absent, a level shifter in a random state can release the gate with nothing driving it, so vout rises toward vdd.
     - high
     - The level shifter resolves to out low without dvdd (unequal latch pull-ups, a default pull-down and a small MIM to vdd).
     - nodvdd at ss_cold and ff_hot (project rows no_dvdd_output and no_dvdd_supply), which then raises dvdd and wakes the regulator.
   * - R7
     - A one-directional sink at the vref end cannot carry a negative Ia, which then flows through the 5 k reference source, and the reference becomes regenerative.
     - high
     - Both ends of Rf carry the signed current through push-pull copies, so the pin carries no standing current.
     - arc with the bench's 5 k source in place, against the 0.6 V source node; step overshoot at every corner.
   * - R8
     - Above the ESR zero the 10 mA loop gain is flat near 1 to 3, so the amplifier node and gate poles set the crossover.
     - medium
     - Node capacitance chosen by a sweep for a crossover near 1 MHz at 10 mA; the driver's 4 uA pull-up keeps the gate pole above it.
     - loop at every corner, which prints crossover and gain margin.
   * - R9
     - An uncascoded NMOS mirror output on the node turns the gate's tracking of vdd into 3.6 mV at the output.
     - medium
     - NMOS side of the node cascoded (xm6), and xm3a cascoded from a vdd-referenced bias so that both output mirrors track vdd.
     - loadreg's vdd sweep at 10 mA at every corner (line_reg_mv_per_v); trim over 2.7 to 3.6 V.
   * - R10
     - A controller power-down that pulls its gates to the rails would ground the gates that it shares with the amplifier.
     - medium
     - The controller opens its own legs with NMOS switches and never drives fbgp or fbgn.
     - wake at every corner, whose amplifier runs from en_amp to en_ctl.
   * - R11
     - At en_amp the gate is driven fully down: 65 to 205 mA of inrush, then an overshoot that 0.1 mA bleeds off slowly, so a timer-only ready can rise with vout more than 1% off.
     - medium
     - A current limit from a second sense finger holds the wake-up current, and a 10 uA ceiling on the driver's pull-down slows the first fall of the gate. The first limit oscillated and acted too early in regulation, and its redesign is R20 and R21.
     - wake at every corner printing inrush_ma and ready_error_mv, at 0.1 and 1 mA (project row ready_error).
   * - R12
     - Without a power-on reset, the timer raises ready while vdd is still ramping.
     - medium
     - rst_n is the chip's power-on reset, held low until vdd and dvdd are valid.
     - startup, with a 1 ms vdd ramp and rst_n low, prints the highest ready level during the ramp.
   * - R13
     - A linear model misses the transistor undershoot by a factor of several, because the pass current grows exponentially in weak inversion.
     - medium
     - The model takes the pass device's drain current against source-gate and output voltage from a DC sweep at each corner, and the limit's gate current against the pass current and output. The amplifier enters by its transconductance with its slew limits, node resistance and capacitance, mirror lag and offset, and the output capacitor by its ESR. Since the loop has its own zero (R29), the model also carries the zero's capacitor, xmz from a table of its saturation current with a slope factor, the far plate's capacitance and the switch. Design notes "Block runs of the model at the cold corner" and "The model's load-tracking zero".
     - model at every corner (model_agreement at tt; model_agreement_1ma for the 1 to 10 mA case and model_overshoot_agreement), and the model's own tests in tests/test_model.py.
   * - R14
     - If en_bias falls before en_amp, the follower loses its bias while still pulling the gate low.
     - low
     - Power-down order ready, then en_ctl and en_amp, then en_bias.
     - Row sequencer_bench: the sequencer bench checks the order at every fall of en, with en_ctl and en_amp on the next clock edge and en_bias one edge later, and the planted fault sequencer_bias_with_amp, which drops en_bias with en_amp, gives 10 failures. The regulator model's output rose by 0.000 mV at most after en fell, against 12 mV, but the model parks the gate as soon as en_amp falls, so it cannot show this hazard and the order check is what covers it (``signoff sim`` at tt).
   * - R15
     - Two synchroniser flops leave no cycle for registered outputs to clear.
     - low
     - ready drops at once with en; the enables follow on the clock.
     - Row sequencer_bench checks that ready falls at the same instant as en, before the next clock edge. Row sequencer_reset finds no unknown output after reset in Icarus, with en low, high, and rising after the release.
   * - R16
     - Sixteen codes have no centre: code 8 gives 1.2025 V.
     - low
     - Untrimmed benches use code 8.
     - wake at tt (regulation_tt).
   * - R17
     - At 0.1 mA the overshoot after the inrush decays at only 0.1 mV/us, so ready can rise with the output more than 1% above its final value, and no row checks it.
     - medium
     - The current limit of R11 shortens the ramp and its overshoot, and the controller's taps are held at vss while it is off, so that enabling it at en_ctl no longer kicks the output up by 13 mV.
     - Project row ready_error, within 12 mV from ready onward at 0.1 and 1 mA and every corner.
   * - R18
     - A short low pulse on en while ready gives a false ready for about two cycles, because the low value is still in the synchroniser.
     - medium
     - en low clears both synchroniser flops and the ready flag at once, so every low pulse restarts the sequence.
     - Row sequencer_bench: low pulses on en of 300 ns between clock edges, 400 ns across an edge, 2.5 us and 20 us while ready, and falls of en 4, 60 and 120 clocks into a sequence. ready falls with en and rises again only after a new sequence with its full counts.
   * - R19
     - A trim bench that searches at the corner's own supply and temperature trims out the drift that the trimmed row must show.
     - medium
     - The trim bench takes only the process from the corner, chooses the code at 27 C, 3.3 V and 1 mA, and keeps that code and sample over 2.7 to 3.6 V, -40 to 85 C and 0.1 to 10 mA.
     - trim (trimmed_error, untrimmed_error) and its tests in tests/test_trim.py.
   * - R20
     - The current-limit loop oscillated through the whole wake ramp, at about 3.5 MHz between 28 and 53 mA at tt and between 39 and 70 mA at ff_hot. A 4 ohm overload showed the same oscillation, 24.2 mA peak-to-peak at tt.
     - high
     - The limit mirrors its excess onto the pass gate instead of the amplifier node. Against the driver's 10 uA pull-down ceiling the node then leaves the loop, and the gate with its 2.5 pF is the one slow pole. The limit loop has about 87 degrees of margin near 2 MHz.
     - limit at every corner (project rows limit_overload, limit_phase_margin) and wake (wake_ramp_ripple, the supply current's peak-to-peak while the output ramps).
   * - R21
     - With the output in regulation the limit acted just above the maximum load. At ff devices with slow passives, -40 C and 3.6 V the output dropped 1% at 13.4 mA, and a resistive load of 10.5 mA there made the regulator oscillate between 4.4 and 18.7 mA of supply current.
     - high
     - A second diode, switched in by vout, takes a third of the sensed current, so the limit rises by half once the output is up. That crossing is a corner of the project's own, ff_cold_slowrc, so every row runs there.
     - limit at every corner including ff_cold_slowrc (project rows limit_onset, at least 20 mA, and limit_load_step); the planted fault limit_sense_two_fingers, which limit_onset catches.
   * - R22
     - The untrimmed error of the 20 trim samples at tt reached 40.2 mV, beyond the 37.5 mV reach of the trim. The output sigma of 13.8 mV came from the controller (8.3 mV), the amplifier's feedback devices and output mirrors (7.5 mV) and its input followers (5.1 mV, 6.6 mV with a wider group).
     - high
     - Larger followers and bias devices, mirrors of 0.55 um long fingers in larger counts (8 um wide since the layout), and controller taps and NMOS copies of the same fingers for both ends of Rf, each tap behind a PMOS cascode. The controller's share fell to 4.0 mV and the followers' to 2.3 mV, and a run with every device on gives 9.0 mV (``make spread``, schematic, before the layout). On the extracted core the untrimmed error of the 20 samples is 2.1 to 16.9 mV and the reference pin carries -182 to 533 nA. The mirrors' share fell only to 4.5 mV, because their output resistance sets the gain and the margin at 10 mA. Four sizings are recorded in the design notes, and the item stays open.
     - trim at tt with 20 samples (project row untrimmed_budget, at most 30 mV), refpin with 20 samples (stretch row refpin_samples), ``make spread`` for the breakdown by group.
   * - R23
     - The two flipped-voltage-follower loops and the current-limit loop had no run that showed their stability.
     - medium
     - The follower loops settle without overshoot. The limit loop is stabilised as in R20.
     - fvf at every corner (project rows fvf_overshoot and fvf_ringing, 1 mV steps on each input with the pass gate held) and limit (limit_phase_margin).
   * - R24
     - The loop keeps 45 degrees only near the specified 0.3 ohm ESR, since the 10 mA crossover relies on the ESR zero. The schematic left about 8 degrees above the limit at 10 mA for the extracted core's parasitics.
     - medium
     - No change of the specified load. On the extracted core the 10 mA margin is 57.1 degrees at tt, 58.0 at ss_cold, 59.4 at ff_hot and 57.2 at ff_cold_slowrc (CI run of commit edb486f), against 54.6 worst on the schematic. Both loads keep 45 degrees at every corner for an ESR from 0.22 to 0.63 ohm. The 10 mA margin sets both edges, at tt below (43.35 degrees at 0.21 ohm) and at ff_cold_slowrc above (44.81 degrees at 0.64 ohm; ``make esr`` on commit 73d459e, extracted core, with the bias of flat temperature coefficient). Superseded by R29: the loop now has a zero of its own and keeps 45 degrees from 0.01 to 1 ohm.
     - loop at every corner on the extracted core (phase_margin_heavy). ``make esr`` runs loop over 20 ESR values from 0.1 to 1 ohm at every corner into the generated page "Output capacitor ESR", whose range-finding has tests in tests/test_esr.py.
   * - R25
     - settle_us reads 0 because the output never leaves the 1% band, so it says nothing about the recovery.
     - low
     - step also prints the settling time to within 1 mV of the final value.
     - step at every corner (stretch row settling_1mv) and its tests in tests/test_measure.py.
   * - R26
     - .ci/run checked for its tools but installed only pytest, and a committed test case held an absolute kit path.
     - low
     - .ci/run installs make, Icarus Verilog, python3 and pytest where they are missing and names what cannot come from a registry (ngspice 45 with its OSDI models and Icarus bridge, the kit, signoff). The trim header case takes the kit's path from $PDK_ROOT.
     - CI on a clean clone; tests/test_trim.py.
   * - R27
     - With the amplifier and the controller extracted, the operating points of loop at 10 mA and of eaop at 2.7 V found no solution at ss_cold, because the bias has a zero-current state and the search fell into it. Its start-up acted only on the rising edge of en, so a bias held at zero current while enabled stayed there: 2.3e-11 uA 99 us after it was let go (restart, tt).
     - high
     - A 0.5 by 200 um PMOS lifts the start-up node whenever the bias is enabled, and the core's own current holds the node low against it, so the bias starts at any time. It draws 0.11 to 0.36 uA. Design note "Bias that stayed at zero current while enabled".
     - restart at every corner (project row bias_restart, at least 0.5 uA, 1.48 uA worst at ff_cold_slowrc; bias_restart_held, at most 0.5 uA while the core is held, 0.155 uA worst at tt); loop and eaop at ss_cold on the extracted core.
   * - R28
     - With every finger of a drawn block extracted as a device of its own, ngspice lost the regulator's operating point: at tt the step bench started with vout at -3.44 V and read 11.7 mV of undershoot, and at ss_cold the loop gain never reached 0 dB.
     - high
     - The simulated netlist of each drawn block merges the fingers that share model, sizes and all four nets into one device, with their junction areas summed, as the schematic writes them; the sign-off matches it to the schematic. Design note "Operating point with the fingers of the drawn blocks apart".
     - tests/test_extract.py; every bench of the regulator on the extracted core.
   * - R29
     - The loop still rested on the ESR zero. With 0.1 ohm the 10 mA margin was 20 to 24 degrees at every corner and crossing, and with 10 mohm, a ceramic capacitor's ESR, -1.5 degrees at tt (loop on commit 82a510e, extracted core), so the product needed a series resistor on the board.
     - high
     - A zero at the amplifier node that tracks the load: 7.35 pF of MIM in series with xmz, a PMOS in triode on the pass gate with no dc current, whose conductance follows the pass device's transconductance. xmw opens the zero above 18 mA so that the wake-up ramp lands fast, and xmk keeps a dc path while it is open. Design note "Compensation for any output capacitor".
     - loop at every corner with 0.01 and 1 ohm and 1 and 2.2 uF (project rows phase_margin_light_any_capacitor, 65.5 degrees worst, and phase_margin_heavy_any_capacitor, 54.95 degrees worst at ss_cold with 2.2 uF and 0.01 ohm); step with 10 mohm (undershoot_ceramic 6.59 mV, overshoot_ceramic 8.46 mV); CI run of commit 9bd07f4, extracted core. ``make esr`` over 0.01 to 1 ohm with both capacitors into the page "Output capacitor ESR" (commit 7b72b4e).
   * - R30
     - The output noise was not known, while the supply noise sets the resolution of the sensor readout.
     - medium
     - A .noise bench of the whole regulator at 0.1 and 10 mA, after a one-resistor run showed that rppd and rsil give 4kTR in this ngspice (KLU off). Design note "Noise benches".
     - rnoise at every corner (rppd_thermal_noise, rsil_thermal_noise, 0.9 to 1.1, both 1.000); noise at every corner (stretch rows noise_density_light, noise_density_heavy, noise_rms_light, noise_rms_heavy: 574 nV/sqrt(Hz) at 1 kHz and 71.8 and 78.2 uV from 10 Hz to 100 kHz at tt, CI run of commit 9bd07f4); the density curve at tt in the datasheet.
   * - R31
     - The lowest supply at which the output holds at 10 mA was not known.
     - low
     - A dropout bench sweeps the supply down at 10 mA.
     - dropout at every corner (stretch rows dropout_supply and dropout: 1.50 to 1.96 V, 307 to 774 mV, CI run of commit 9bd07f4), and the datasheet's section Dropout.
   * - R32
     - An integrator's plain dc sweep of the load did not converge at two corners, and a transient with an ideal sink started from vout at -5.1 V.
     - low
     - The datasheet's section on simulating the macro states the nodeset, the options and a load that cannot pull vout below ground, and a plain load sweep with only those aids runs at every corner.
     - dcsweep at every corner (project row dc_sweep_regulation, -4.91 mV worst against 37.5 mV, CI run of commit 9bd07f4); design note "DC analysis of the macro".
   * - R33
     - The open items held two entries that were no unmet figure (the sequencer bench's corner and the controller's load-sense division), and the README gave the halved bias resistor four times the current where the model's slew current moves by under three times.
     - low
     - Both entries left the open items; the README gives 10.0 to 29.5 uA (2.95 times) and 10.2 to 31.2 uA (3.05 times).
     - the open items that CI prints.
   * - R34
     - The push-pull driver's pull-down overrides the current limit. The limit lifts the gate and wins only against the amplifier's 10 uA pull-down ceiling; a pull-down of a hundred microamperes that turns on with the output low would fight it in every overload and move the limit about tenfold.
     - high
     - permit, a copy of the limit's sense diode against a copy of the bias, opens the pull-down above 17 to 23 mA of pass current in regulation and about two thirds of that with the output low, under the limit at every corner. With permit's gate tied to vdd in a scratch copy the onset moved from 44.7 to 124 mA at tt and from 39.5 to 171 mA at ss_cold (onset, schematic driver). Design note "Push-pull driver at the pass gate".
     - limit and onset with the driver enabled at every corner (rows limit_onset, at least 34.0 mA, limit_load_step, at most 0.144 mA, limit_overload, under 0.001 mA, and limit_phase_margin, at least 85.4 degrees); wake with the driver in the regulator (stretch row wake_inrush, 34.1 to 54.9 mA); CI run of commit b10c07f.
   * - R35
     - A fixed series resistor with the node capacitance cannot cover 1 to 2.2 uF and 0.01 to 1 ohm over the load range: it needs about a nanofarad on the node.
     - medium
     - The zero tracks the load (R29). The hand calculation over both loads, both capacitors, both ESR ends and the slow and fast ends of gm and the resistors, and every sizing attempt that failed, are in the design note "Compensation for any output capacitor".
     - the design note; the loop rows of R29.
   * - R36
     - The controller's load term, 0.13 ohm of negative output resistance, was bounded against the 0.3 ohm ESR, which at 10 mohm would allow 3 mohm.
     - medium
     - Bound derived again: the term is positive feedback through the capacitor's admittance and costs about atan(Rn wc Cout) of phase, so it must stay well below the capacitor's reactance at the crossover (0.76 to 0.80 ohm), which no longer depends on the ESR. The term is kept. Design note "Compensation for any output capacitor", section on the load term.
     - loopterm at every corner with 10 mohm and 1 and 2.2 uF, the load term removed and doubled (stretch rows phase_margin_without_load_term, 59.1 to 67.1 degrees, and phase_margin_double_load_term, 51.6 to 59.6 degrees, against 54.95 degrees worst as designed; CI run of commit 9bd07f4; with every block extracted 58.3 to 65.4 and 50.8 to 58.0 degrees against 54.2 degrees, `signoff run signoff/paurex.toml` on commit b7b436d); arc and its rows.
   * - R38
     - Redrawing ea can leave the planted layout fault's patch unable to apply.
     - low
     - The patch was regenerated with the redraw and is caught by LVS. With every block drawn, five faults patch a layout script, and they still apply after the scripts came to share their helpers in layout/common.py.
     - the sign-off's fault check in signoff/ea.toml (ea_pair_cross_drain), signoff/pass.toml (pass_sense_source_on_vout, caught by LVS) and signoff/paurex.toml (limit_sense_two_fingers, bias_resistor_half_length and pushpull_ratio_below_one, each rebuilding the layouts, caught by limit_onset, quiescent and pushpull_rest; `signoff run signoff/paurex.toml` on commit b7b436d).
   * - R39
     - ready, a fixed count, was documented as the output within 1% over the whole capacitor range, and the powered-down current without its charged output.
     - low
     - The rows state their conditions.
     - wake copied for 400 us, by hand; idle.
