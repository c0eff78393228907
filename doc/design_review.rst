Design review of the Paurex plan
================================

The plan was reviewed before any design work by reviewers who had only the specification and the plan. The table keeps each fault that they could show, with its failing case, severity, the fix now in the design or the reason for none, and the run that covers it. Cases R17 to R19 came from a second reading of the plan and were checked by simulation where the design exists. Runs name their bench in the sign-off configuration (``signoff/paurex.toml``); every figure is from the schematic.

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
     - A plain PMOS follower holds its drain at vdd - |Vgs|, so a 0.6 V input cannot bias it at 2.7 to 3.6 V.
     - high
     - Follower drains held near 0.5 V by NMOS common-gate devices (xm5a, xm5b).
     - eaop at 2.7 and 3.6 V at every corner (project row ea_headroom, Vds - Vdsat of at least 150 mV).
   * - R4
     - In power-down the driver conducts from the held-up gate when the undriven node drifts low, and a start-up that is on while the core is held off draws current.
     - high
     - en_amp low parks the node, the gate and the mirror gates at vdd and grounds the NMOS bias lines. The bias start-up is switched by en_bias and draws nothing once the core runs.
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
     - A current limit from a second sense finger lifts the amplifier node above about 40 mA of pass current, and a 10 uA ceiling on the driver's pull-down slows the first fall of the gate. The supply still peaks at 72 mA at ff_hot for under 1 us, which stays on the list of open items.
     - wake at every corner printing inrush_ma and ready_error_mv, at 0.1 and 1 mA (project row ready_error).
   * - R12
     - Without a power-on reset, the timer raises ready while vdd is still ramping.
     - medium
     - rst_n is the chip's power-on reset, held low until vdd and dvdd are valid.
     - startup, with a 1 ms vdd ramp and rst_n low, prints the highest ready level during the ramp.
   * - R13
     - A linear model misses the transistor undershoot by a factor of several, because the pass current grows exponentially in weak inversion.
     - medium
     - The model is to take the pass current against gate voltage from a DC sweep.
     - Not built yet: the model bench is listed in signoff/pending.
   * - R14
     - If en_bias falls before en_amp, the follower loses its bias while still pulling the gate low.
     - low
     - Power-down order ready, then en_ctl and en_amp, then en_bias.
     - The sequencer's own self-checking bench is not built yet (listed); the power-down order was seen in a co-simulation run at tt, ss_cold and ff_hot.
   * - R15
     - Two synchroniser flops leave no cycle for registered outputs to clear.
     - low
     - ready drops at once with en; the enables follow on the clock.
     - As R14.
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
     - Checked in a standalone Icarus run with pulses shorter and longer than one clock; the project's sequencer bench is not built yet (listed).
   * - R19
     - A trim bench that searches at the corner's own supply and temperature trims out the drift that the trimmed row must show.
     - medium
     - The trim bench takes only the process from the corner, chooses the code at 27 C, 3.3 V and 1 mA, and keeps that code and sample over 2.7 to 3.6 V, -40 to 85 C and 0.1 to 10 mA.
     - trim (trimmed_error, untrimmed_error) and its tests in tests/test_trim.py.
