Paurex 1.2 V low-dropout regulator
==================================

Paurex is a 1.2 V low-dropout regulator macro on IHP SG13G2 for the analog front end of a capacitive sensor readout. It runs from a 2.7 to 3.6 V supply between -40 and 85 C, delivers 0.1 to 10 mA into an external 1 uF capacitor, and powers down between sensor bursts. A small sequencer on the chip's 1 MHz clock wakes it in a fixed order and raises ready after a fixed count of cycles, by which the output has settled with the specified 1 uF and 0.3 ohm. When the front end's bias and sampling switches step from 0.1 to 10 mA in 100 ns, the output dips by about 5 mV, against the 40 mV that the specification allows, with a ceramic capacitor as with the specified 0.3 ohm ESR.

All figures in this datasheet come from simulation. Each names the run that made it and whether it comes from the real-number model, the schematic, the extracted core or the extracted blocks. "Extracted blocks" means that every block of the regulator was simulated from its extracted layout, with its wiring capacitance. "Extracted core", in runs made before the other blocks were drawn, means that the amplifier (ea) and the reference controller (refctl) were simulated from their extracted layout and the pass device, divider, bias, level shifters and push-pull driver from their schematics with estimated wire loads. No figure comes from silicon.

Design
------

The regulator has six analog blocks and the level shifters on vdd, built from the kit's 3.3 V devices, and a sequencer on dvdd.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Block
     - Function
   * - ea
     - Transconductance amplifier. Each input drives a PMOS follower in a flipped-voltage-follower loop, and the resistor Rd (50 k) between the two follower outputs carries (vrefp - fb)/Rd. Mirrors of ratio K = 2 deliver gm = 2K/Rd, about 80 uS, into a high-impedance node, which a PMOS source follower copies onto the pass gate. A zero at the node follows the load: 7.35 pF in series with a PMOS in triode whose gate is the pass gate, so its conductance follows the pass device's transconductance and the loop needs no ESR zero. A current limit fed by a sense finger of the pass device lifts the gate directly.
   * - refctl
     - Reference controller. It feeds Rf (5 k), which lies between the reference pin vref and the amplifier's reference input vrefp.
   * - pass
     - PMOS pass device of 1000 fingers (1.5 mm by 0.45 um) with two sense fingers of 1/1000 of its width, one for the controller and one for the current limit.
   * - divider
     - 240 k rppd string from vout with 16 taps around 0.6 V, selected by trim[3:0] through a tree of NMOS switches that carry no DC current.
   * - bias
     - Beta-multiplier bias of 1.92 uA at tt with a start-up that acts whenever the bias is enabled. Its resistor is rppd in series with rsil, whose temperature coefficient offsets the fall of mobility, so the current holds within 2% from -40 to 85 C at tt (design note "Quiescent current at 85 C") and the quiescent current peaks at the fast resistor corner rather than at 85 C.
   * - pushpull
     - Dynamic push-pull driver at the pass gate, enabled with the controller. It stays off through the specified load step and pulls the gate down or up once the output error passes its trips (below).
   * - lvlshift
     - Level shifter from dvdd to vdd swing, one for each enable and trim bit, which resolves to off when dvdd is absent.
   * - sequencer
     - Synthesisable SystemVerilog on clk, reset by rst_n. It enables the bias, then the amplifier and pass device, then the controller, and raises ready.

Adaptive reference control
~~~~~~~~~~~~~~~~~~~~~~~~~~

A plain regulator's amplifier sees only the error at its input, so during a fast load step the pass gate moves no faster than that error builds. Paurex moves the amplifier's reference with the error. The controller takes copies of the currents in the amplifier's two feedback devices, whose difference is the amplifier's own signal current, and a copy of the load current from the sense finger, and passes their sum through Rf:

   vrefp = vref + ((vrefp - fb) 2K/Rd + IL/N) Rf

The first term is positive feedback with a loop gain of 2K Rf/Rd, which is 0.40 in this design (0.398 to 0.403 over the corners, 0.429 at worst over 20 mismatch samples). It raises the amplifier's effective transconductance by 1/(1 - 0.4), about 1.7 times, while the divider's negative feedback keeps the whole loop stable, since 0.40 stays below the 0.5 that the design allows. The second term raises vrefp with the load and takes back part of the droop that the finite loop gain leaves at heavy load. It adds 39 mV to vrefp for each ampere of pass current at tt, 0.39 mV at 10 mA (model bench at tt, extracted core), because the controller's copy divides the sensed current by less than the plan's 200 at low currents. Both ends of Rf are driven with the same signed current, so the reference pin carries no standing current. Power-down opens the controller's own legs and never touches the gates that it shares with the amplifier.

With the 0.3 ohm ESR of the specified capacitor, 3 mV of the 5.2 mV undershoot is the ESR's drop, which no controller removes. The controller takes the undershoot from 9.60 to 5.20 mV at tt, from 11.18 to 5.98 mV at ss_cold and from 8.66 to 5.19 mV at ff_hot, and the overshoot from 10.69 to 6.87 mV at tt (stepctl, ``make datasheet`` on commit 7b72b4e, extracted core; figure below). Its share has grown since the loop gained its own zero, which puts the 10 mA crossover near 200 kHz: the controller's gain of 1/(1 - 0.4) then acts on the whole of the slower loop's response.

Controller and push-pull driver
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The push-pull driver acts on the pass gate directly. It takes copies of the currents in the amplifier's two feedback devices and pulls the gate down once the fbgp copy exceeds 40/32 of the fbgn copy, or up once the fbgn copy exceeds 32/26 of the fbgp copy. At rest it draws 0.61 to 1.53 uA. Its trips lie at 6.2 to 11.7 mV of output error low and 8.5 to 11.6 mV high at DC, and at 13.2 to 18.6 mV low and 15.0 to 18.5 mV high on a ramp of 0.5 mV/us, beyond the errors of the specified load step at every corner, because a driver that acts within them takes turns with the amplifier on the gate (design note "Push-pull driver at the pass gate"). With the output held 20 mV off, the pull-down then sinks 47 to 228 uA and the pull-up sources 70 to 140 uA. The drawn driver's nodes carry 0.1 to 0.25 pF of wiring and are discharged only by the mirror's imbalance of about 75 nA, so each lets go 2.7 to 10 us after the error falls to 2 mV, against 0.6 to 1.9 us for the schematic with estimated wire loads (design note "Layout of the push-pull driver"). It stays off through the specified step, and acts on larger errors, such as those near dropout. Above 17 to 23 mA of pass current it opens its pull-down, so that the current limit stays in command. It is enabled with the controller by en_ctl, and the product cannot hold one off without the other. These figures come from the pushpull and model benches in ``signoff run signoff/paurex.toml`` on commit b7b436d, extracted blocks.

The techniques bench builds the regulator from its blocks, with the driver on a level shifter of its own, and runs the load step of the step bench four times: with both techniques, with the controller alone, with the driver alone and with neither. A block that is held off is enabled for the operating point and taken low 1 us into the run, as in the stepctl bench. The design of "Low-Dropout Regulators With Adaptive Reference Control and Dynamic Push-Pull Techniques for Enhancing Transient Performance" (sections III-B and IV) reports 31% less undershoot with both on a step from 1 to 100 mA in 0.1 us, which the row techniques_undershoot_reduction gives as an aim. The row undershoot_both_against_none requires that the undershoot with both on does not exceed that with neither, with 10 mohm of ESR at every corner.

.. include:: datasheet/techniques.rst

The controller gives all of the gain, including the load regulation (0.30 to 0.33 mV/mA without it, 0.11 to 0.12 mV/mA with it), and the driver moves the undershoot and overshoot by at most 5 uV and the settling by at most 0.09 us. Both together meet the reference design's 31% at every corner and ESR except ff_hot with 10 mohm (26.0%).

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 14 12 62

   * - Pin
     - Domain
     - Direction
     - Function
   * - vdd
     - 2.7 to 3.6 V
     - supply
     - regulator supply and pass-device source
   * - dvdd
     - 1.2 V +-10%
     - supply
     - sequencer and level-shifter inputs
   * - vss
     - 0 V
     - ground
     - common ground
   * - vref
     - 0.6 V
     - input
     - reference from the chip, loaded only by the mismatch of the controller's two ends
   * - vout
     - 1.2 V
     - output
     - regulated output, 1 uF external
   * - en
     - dvdd
     - input
     - asynchronous enable, high to wake
   * - rst_n
     - dvdd
     - input
     - the chip's power-on reset, active low, held low until vdd and dvdd are valid
   * - clk
     - dvdd
     - input
     - 1 MHz clock
   * - trim[3:0]
     - dvdd
     - input
     - static trim code, 0 gives 1.1625 V and 15 gives 1.2375 V in 5 mV steps; 8 (1.2025 V) is the untrimmed default
   * - ready
     - dvdd
     - output
     - rises 128 clock cycles after the synchronised en, when the output is within 1% of its final value with the specified 1 uF and 0.3 ohm, but not at every corner with 2.2 uF at 10 mA or with a ceramic capacitor at 0.1 mA

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - Supply vdd
     - 2.7
     - 3.3
     - 3.6
     - V
   * - Logic supply dvdd
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Temperature
     - -40
     - 27
     - 85
     - C
   * - Load current
     - 0.1
     -
     - 10
     - mA
   * - Load edge, 0.1 to 10 mA
     - 100
     -
     -
     - ns
   * - Output capacitor (the ends hold the phase margin, not the timing of ready)
     - 1
     - 1
     - 2.2
     - uF
   * - Output capacitor ESR (the ends hold 45 degrees of phase margin at both loads and every corner, not the timing of ready)
     - 0.01
     - 0.3
     - 1
     - ohm
   * - Reference vref, through 5 k with 10 pF
     -
     - 0.6
     -
     - V
   * - Clock clk
     -
     - 1
     -
     - MHz

The benches drive the reference from 0.6 V through 5 k and 10 pF, the clock and logic inputs through 1 k with 1 ns edges, and the load as a current source. The corners are tt (3.3 V, 27 C), ss_cold (slow devices, slow resistors and capacitors, 2.7 V, -40 C), ff_hot (fast devices, fast resistors and capacitors, 3.6 V, 85 C) and ff_cold_slowrc (fast devices with slow resistors and capacitors, 3.6 V, -40 C). Mismatch runs draw 20 samples with fixed seeds at tt.

Dropout
~~~~~~~

The output is specified from a supply of 2.7 V. With the supply falling from its corner value at 10 mA, the output stays within 1% of its value at 2.7 V down to the supply in the table below. The dropout is that supply less the output there.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Corner
     - Lowest supply (V)
     - Dropout (mV)
   * - tt
     - 1.677
     - 466
   * - ss_cold
     - 1.840
     - 631
   * - ff_hot
     - 1.537
     - 325
   * - ff_cold_slowrc
     - 1.582
     - 372

The figures come from the dropout bench in ``signoff run signoff/paurex.toml`` on commit b7b436d, extracted blocks, which sweeps the supply down in 10 mV steps into the front end's load and reports them as the rows dropout_supply and dropout. The dropout is set by the lowest gate level that the drivers reach rather than by the size of the pass device. Before the push-pull driver was added, the amplifier's source follower held the pass gate above about 0.60 V at tt, so the pass device's gate drive was the supply less 0.60 V. Once that drive no longer carried the load, the output fell steeply, at tt from 1.14 V at a supply of 1.63 V to 0.04 V at 1.61 V, and it returned as the supply rose again (the same deck at tt with the pass gate saved and a second sweep upward from 1.5 V, run by hand with ngspice on the circuit of that time). As the output error reaches its trip, the push-pull driver takes the gate further down. Against the dropout bench of that circuit (CI run of commit 9bd07f4, extracted core: 539, 774, 307 and 495 mV), the dropout is now lower at tt, ss_cold and ff_cold_slowrc and 18 mV higher at ff_hot, where the comparison also holds the drawn blocks' wiring and was not traced further.

Electrical characteristics
--------------------------

Every row of the specification is listed, with the main rows of the project's own. Rows marked "aim" are printed and gate nothing.

.. include:: datasheet/characteristics.rst

The real-number model's rows compare the model's load step with the transistors' in the same run. The sequencer's rows come from its RTL, around the model, and the flow's rows from the routed sequencer at the slow and fast Liberty corners with a 5% derate.

Typical performance curves
--------------------------

The curves come from ``make datasheet`` on commit 7b72b4e (``datasheet/curves.py``), with the extracted core, and their index with the exact commands is ``doc/datasheet/index.rst``.

.. figure:: datasheet/step_tt.png

   Load step 0.1 to 10 mA and back at tt, controller enabled and disabled in the same run (stepctl, extracted core).

.. figure:: datasheet/step_ss_cold.png

   The same step at ss_cold.

.. figure:: datasheet/step_ff_hot.png

   The same step at ff_hot.

.. figure:: datasheet/loop_tt.png

   Loop gain and phase at 0.1 and 10 mA, broken at the pass gate with the controller active (loop at tt, extracted core).

.. figure:: datasheet/psrr_tt.png

   Supply rejection against frequency at 10 mA (psrrcurve at tt, extracted core).

.. figure:: datasheet/wake_tt.png

   Wake-up at 1 mA with the sequencer in co-simulation: en, ready, vout and the supply current (wake at tt, extracted core).

Output noise
------------

The output noise is taken from ngspice's small-signal noise analysis of the whole regulator at trim code 8, with the 1 uF output capacitor and its 0.3 ohm ESR and the load as a current sink. It includes the thermal noise of the 5 k source through which the benches drive vref, but no noise of the reference itself.

.. list-table::
   :header-rows: 1
   :widths: 40 14 14 18 14

   * - Figure
     - 0.1 mA, tt
     - 10 mA, tt
     - Four corners
     - Unit
   * - Noise density at 1 kHz
     - 573
     - 572
     - 540 to 594
     - nV/sqrt(Hz)
   * - Noise from 10 Hz to 100 kHz, rms
     - 71.9
     - 78.2
     - 68.0 to 81.3
     - uV

The figures come from ``signoff run signoff/paurex.toml`` on commit b7b436d with the extracted blocks (noise bench, rows noise_density_light, noise_density_heavy, noise_rms_light and noise_rms_heavy). The rms figures are ngspice's own totals over a sweep from 10 Hz to 100 kHz. In the same run a deck with one rppd and one rsil resistor alone gives a noise density squared of 1.000 times 4kTR for each at every corner (rnoise), so the kit's poly resistors make their thermal noise in this simulator.

In the curve below, the density falls as 1/sqrt(f) up to about 10 kHz, which is flicker noise, and it is the same at both loads. It flattens near 200 nV/sqrt(Hz) up to the loop's crossover, then falls, above 50 kHz at 0.1 mA and above 200 kHz at 10 mA.

.. figure:: datasheet/noise_tt.png

   Output noise density from 10 Hz to 1 MHz at 0.1 and 10 mA (noisecurve at tt, ``make datasheet`` on commit 7b72b4e, extracted core).

Sequencing and power-down
-------------------------

The sequencer samples en through two flip-flops and counts clock cycles from the second. The outputs follow in this order.

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - Output
     - Raised
     - Purpose
   * - en_bias
     - at once
     - starts the bias, which settles within about 1 us (the model bench's bias run at tt)
   * - en_amp
     - after 8 cycles
     - releases the amplifier and pass gate; the output ramps at the current limit
   * - en_ctl
     - after 104 cycles
     - enables the reference controller and the push-pull driver, after the wake-up ramp with the specified 1 uF, but during it at some corners with 2.2 uF at 10 mA
   * - ready
     - after 128 cycles
     - the output is within 1% of its final value with the specified 1 uF and 0.3 ohm, but not at every corner with 2.2 uF at 10 mA or with a ceramic capacitor at 0.1 mA

en_ctl and ready follow the count alone, and nothing watches the output. With a 1 mA load at tt the output is within 1% of its final value 45.7 us after en rises and ready rises at 130.3 us (wake, ``make datasheet`` on commit 7b72b4e). Over the corners the time to 1% at 1 mA, and the output's distance from its final value once ready is high at 1 and 0.1 mA, are in the electrical characteristics (wake).

The wake bench runs the specified 1 uF with 0.3 ohm alone. The rest of this paragraph takes its figures from a copy of it that runs for 400 us instead of 250 us, with the final value taken over its last 16 us, run by hand with ``signoff sim`` at the four corners on commit b6e52ac with the extracted blocks. With the specified capacitor the output stays within 0.41% of its final value from ready onward, at 0.1 and at 10 mA and at every corner. At 10 mA it rests 0.76 to 1.17% below its final value until en_ctl rises, and the enable stops the pass device for 1.8 to 2.9 us, so the output dips to 2.5 to 3.6% below its final value and is back within 1% 2.5 to 4.9 us after the enable. The cause of that stop was not traced. With 2.2 uF at 10 mA the ramp still runs when en_ctl rises at tt, ss_cold and ff_cold_slowrc, and when ready rises the output is 7.7% below its final value at ss_cold and 25% below at ff_cold_slowrc. With 10 mohm at 0.1 mA it is 1.12% above at tt, 1.62% at ff_hot and 1.03% at ff_cold_slowrc (section Output capacitor gives the reason, and the design note "Wake-up at the ends of the capacitor range" the figures at each corner).

When en falls, ready drops at once, gated by the raw en, so no false ready is seen while the low value passes the synchroniser. The controller and the amplifier are disabled on the next clock and the bias one clock after them, so the amplifier never loses its bias while it still drives the pass gate. Any low pulse on en, however short, clears the synchroniser and restarts the whole sequence, and en that falls during the sequence restarts it too. rst_n must be held low while vdd and dvdd ramp, because the sequencer counts from the clock alone. While dvdd is absent the level shifters hold every enable off and the output stays below 50 mV.

The sequencer's self-checking testbench runs its RTL in Verilator around the real-number model, whose parameters come from block runs at tt. It checks every transition of the four outputs against its expected clock edge, the model's output when ready rises against its final value, the power-down order, low pulses on en of 300 ns, 400 ns across a clock edge, 2.5 us and 20 us while ready, en falling 4, 60 and 120 clocks into a sequence, and a ramp of vdd with rst_n low. The reset test drives rst_n from unknown to low after time 0 in Icarus, with en low, high and rising after the release, and counts the outputs left unknown. Both figures are in the electrical characteristics. The sequencer is also placed and routed with the kit's stock OpenROAD flow at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5% derate, into 63 cells on a die 94.5 um square, with the figures in the electrical characteristics.

Trim
----

The divider's 16 codes span 1.1625 to 1.2375 V in 5 mV steps around the nominal 1.2 V. Every part is trimmed once, in production test, and the code is held in the chip's configuration and applied to trim[3:0] as a static input.

Production trim procedure
~~~~~~~~~~~~~~~~~~~~~~~~~

#. Set vdd to 3.3 V, dvdd to 1.2 V and the part at 27 C, and apply the 0.6 V reference and a 1 mA load on vout with the 1 uF capacitor.
#. Hold rst_n high, raise en and wait for ready.
#. Measure vout at codes chosen by bisection: start at code 8 and halve the interval of codes toward 1.2 V until the first code whose output is at or above 1.2 V is found.
#. Measure that code and the code below it, and the neighbours of the closer of the two, and choose the code whose output lies closest to 1.2 V (the lower code on a tie).
#. Store the code. It is not changed over supply, temperature or load.

The trim bench carries out this procedure on DC operating points of the whole regulator for each mismatch sample, and then holds the chosen code over 2.7 and 3.6 V, -40, 27 and 85 C, and 0.1 and 10 mA. The largest error after trim over the 20 samples is 5.80 mV (sample 8), against 10 mV, and before trim at code 8 it ranges from 2.1 to 18.0 mV (trim, in the run named below). What remains after trim is the output's movement over supply, temperature and load, which a trim at 27 C, 3.3 V and 1 mA does not correct. The samples are listed below.

.. include:: datasheet/trim.rst

Application notes
-----------------

Output capacitor
~~~~~~~~~~~~~~~~

The loop does not rest on the zero of the output capacitor and its ESR. The amplifier's node carries a zero of its own, 7.35 pF in series with xmz, a PMOS in triode whose gate is the pass gate and which carries no dc current. Its conductance follows the pass device's transconductance, from 17 to 50 Mohm at 0.1 mA to 380 to 570 k at 10 mA (operating points of the regulator, schematic), so the zero stays below the crossover at every load while the loop gain above the ESR zero of a 1 ohm capacitor stays near 1. Both loads keep at least 45 degrees at every corner for an ESR from 0.01 to 1 ohm with 1 uF and with 2.2 uF. The least margin is 54.95 degrees, at 10 mA with 2.2 uF and 0.01 ohm at ss_cold, and 60.64 degrees with 1 uF (``make esr`` on commit 7b72b4e, extracted core; the full table is ``doc/esr.rst``). A ceramic capacitor needs no series resistor for the phase margin. The design note "Compensation for any output capacitor" gives the hand calculation and the sizing runs.

The zero is opened by a switch once the pass current passes 18 to 32 mA (the model bench's threshold at the four corners), so that the overshoot at the end of the wake-up ramp, which runs at the current limit, stays small and, with the specified 0.3 ohm, is gone by ready. Above that current, which lies outside the load range, the loop is the one without the zero and needs an ESR near the specified 0.3 ohm. With a ceramic capacitor the end of the ramp overshoots further, and at 0.1 mA only the light load discharges it, so ready can rise before the output is back within 1% (section Sequencing and power-down). The controller's load term costs 4 to 5 degrees of the margin with 10 mohm, and removing or doubling it moves the margin by the amounts in the electrical characteristics (loopterm).

After the 0.1 to 10 mA step the output never leaves the 1% band, so the settling time to 1% reads 0. The zero forms a doublet with the node's pole near 5 kHz at 10 mA, so the last millivolt settles slowly: the output reaches 1 mV of its final value 14 to 17 us after the step (step, electrical characteristics).

Current limit and inrush
~~~~~~~~~~~~~~~~~~~~~~~~

The current limit senses the pass current through its own sense finger and lifts the pass gate once the current passes its threshold. It folds back with the output: at tt it holds about 32 mA while the output is low and rises to about 45 mA once the output is in regulation (wake at tt, supply current with the output at 0.3 V and its peak). With the output in regulation the output has fallen 1% at a load of 34.0 mA at worst (ff_cold_slowrc), above twice the maximum load. During wake-up the output ramps at the limit, and with the specified capacitor the supply current peaks once the foldback raises the limit near the end of the ramp (the wake-up curve above). The peak inrush at 1 mA with the specified capacitor is given in the electrical characteristics for every corner; no row of the specification limits it. With 2.2 uF at 10 mA at tt, en_ctl rises near the end of the ramp, and the supply current then fell below 0.1 mA and peaked at 108 mA, above 60 mA for 0.26 us (the copy of the wake bench in section Sequencing and power-down), which was not traced.

Reference pin
~~~~~~~~~~~~~

The reference pin carries only the difference of the controller's two ends. Without mismatch this is 48 nA at tt (refctl alone, its own sign-off, extracted layout), and over 20 mismatch samples at 1 mA it lies between the values in the electrical characteristics, which exceed the plan's aim of 100 nA in 13 of the 20 samples. A reference source of 5 k turns 500 nA into 2.5 mV at vref, about 5 mV at vout, within the reach of the trim.

Simulating the macro
--------------------

The regulator's netlist is the subcircuit paurex in ``cells/paurex.spice``, with every block from its extraction (``build/pex/NAME.spice``, written by ``make layout``), or from its schematic in ``cells/`` for a run without the layouts. The sequencer is a separate digital block, so en, rst_n, clk and ready are not pins of paurex.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Pin of paurex
     - Connection for a DC or AC analysis
   * - vdd
     - supply, 2.7 to 3.6 V, and the AC source for supply rejection
   * - dvdd
     - logic supply, 1.08 to 1.32 V
   * - vss
     - ground
   * - vref
     - 0.6 V through the reference's source impedance (the benches use 5 k with 10 pF)
   * - vout
     - 1 uF with its ESR, and the load
   * - en_bias, en_amp, en_ctl
     - high from dvdd (the benches drive them through 1 k)
   * - trim0 to trim3
     - the stored trim code, static (code 8 is trim3 high and the others low)

Starting an analysis
~~~~~~~~~~~~~~~~~~~~

A DC or AC analysis needs an operating point with the regulator on. The sequencer counts clock cycles, which an operating point does not have, so its outputs stay at their reset value. With the sequencer in the netlist the operating point has every enable low and vout at 0 V, even with en and rst_n high (an operating point of the wake bench's netlist at tt with en and rst_n held high, run by hand with ngspice). The three enables of paurex are therefore driven high directly, and rst_n, en and clk take no part. For a transient that includes the wake-up, the sequencer is kept and rst_n is held low while the supplies ramp (section Sequencing and power-down).

The aids below were tried on the load sweep, on the operating point at a fixed load and on the AC run, at the four corners and at ss, -40 C and 3.6 V with slow resistors and capacitors, with ngspice 45 on the extracted core. Design note "DC analysis of the macro" lists the runs.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Aid
     - Effect
   * - ``.options rshunt=1e12``
     - Required. The extraction keeps the body of each rppd resistor of Rd (five units, in ea) and Rf (in refctl) as a node of its own, tied to the rest only through capacitance, so the DC matrix is singular without a conductance from every node to ground. Without it no operating point of the load sweep was found at any corner, and ngspice's transient fallback either stopped with "timestep too small" or gave an output near 0.3 V. With the schematics of ea and refctl the sweep converges without any option.
   * - A load that cannot pull vout below ground
     - Needed for an operating point at a fixed light load with reltol at 1e-4, as at the start of a transient. With an ideal 1 mA sink at ss, -40 C and 3.6 V with slow passives, Newton iteration, gmin stepping and source stepping failed, and the transient fallback settled with vout near -4 V (-3.97 to -3.99 V), with or without a nodeset and with the schematics too. The front end's sink, i = I tanh(v(vout)/50 mV), found the right point there. A DC sweep that starts at 0.1 mA found the right points with an ideal sink. With every block extracted, an AC run at 10 mA with the ideal sink took its operating point from the transient fallback at tt, with the output following the supply (0.55 dB of supply rejection at 1 kHz), and found the right point with the front end's sink (dcsweep at tt, extracted blocks).
   * - ``.nodeset v(vout)=1.2``
     - Not needed. It changed no result in these runs, with either load.

The sign-off runs every analysis with ``method=gear reltol=1e-4 itl1=500 rshunt=1e12``. Of these the DC sweep and the AC run need rshunt alone, the AC run with the front end's sink. reltol=1e-4 is the option under which an ideal sink can lose the operating point, and method=gear acts on transients only. A DC sweep of the load and an AC run at 10 mA are then started as follows, with the sources of the benches' supplies.inc and enabled.inc::

   .options rshunt=1e12
   .param acload=0
   xreg vdd dvdd 0 vref vout en_bias en_amp en_ctl trim0 trim1 trim2 trim3 paurex
   iload vout 0 0.1m
   bload vout 0 i={acload*tanh(v(vout)/0.05)}
   .control
   dc iload 0.1m 10m 0.1m
   alterparam acload=10m
   reset
   alter iload dc=0
   alter vvdd acmag=1
   ac dec 10 100 10k
   .endc

For an operating point at a fixed load, the ideal sink is replaced by a sink whose current falls to zero with the output, such as ``bload vout 0 i={1m*tanh(v(vout)/0.05)}`` for 1 mA, as in the wake and dropout benches.

The dcsweep bench is this netlist, with the options supplied by the sign-off. Its row dc_sweep_regulation holds the output at 10 mA within 37.5 mV of the code-8 target of 1.2025 V at every corner, like the specification's regulation row. It reached all 100 points of the sweep and the AC run's operating point at every corner without the transient fallback.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Corner
     - Output error at 10 mA (mV)
     - Supply rejection at 1 kHz (dB)
   * - tt
     - -3.32
     - 86.7
   * - ss_cold
     - -4.90
     - 102.9
   * - ff_hot
     - -2.14
     - 80.9
   * - ff_cold_slowrc
     - -4.12
     - 105.2

The figures come from the dcsweep bench, ``signoff sim signoff/paurex.toml dcsweep`` at the four corners, extracted blocks, on the commit that gave the AC run the front end's sink; the output errors are those of ``signoff run signoff/paurex.toml`` on commit b7b436d, whose DC sweep is the same.

Real-number model
-----------------

``rtl/paurex_model.sv`` is a real-number SystemVerilog model of the regulator for chip-level simulation. Its ports are the supply vdd, the reference vref and the load current iload as reals, the three enables and trim[3:0] as logic, and the output vout and the pass current ipass as reals. It steps its equations every 1 ns and reads its parameters at time 0 from the file given by ``+model_params=FILE``.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Part
     - Equation
   * - Output
     - C dvc/dt = ipass - iload - vout/Rdiv, vout = vc + ESR (ipass - iload - vout/Rdiv)
   * - Divider
     - fb = ratio(trim) vout, the ratio of each code from a DC run of the divider
   * - Controller
     - vrefp - vref = a (vrefp - fb) + k ipass + c while en_ctl is high, else vrefp = vref
   * - Amplifier
     - i = gm (vrefp - fb - vos), clipped at the sink and source currents and lagged by the mirrors' time constant; Cn dvn/dt = -i - (vn - (vdd - vn0))/Ro + iz
   * - Load-tracking zero
     - iz = Isat(vdd - vg) - Isat(vdd - vg - s (vdd - vz)) flows through xmz into the far plate vz, iz = Cz d(vz - vn)/dt + Cp dvz/dt, and Cz d(vz - vn)/dt enters the node, with Cp the far plate's own capacitance to ground, Isat a table of xmz's saturation current against the source-gate voltage and s its slope factor; iz = 0 while ipass is above the switch's threshold
   * - Driver
     - the pull-down device carries Iup + gd (vg - vn - vshift), between 0 and its ceiling; Cg dvg/dt = Iup - pull-down + limit
   * - Push-pull driver
     - dxd/dt = rd (e - ed - kd ipass) and dxu/dt = ru (eu + ku ipass - e), each clipped to 0 (rail) and 1 (clamp), with e = vrefp - fb - vos; the pull-down Id(vdd - vg) permit(ipass, vout) and the pull-up Iu(vdd - vg) each scale with ((x - knee)/(1 - knee))^2 past its knee and enter the gate's equation; both nodes sit at 0 unless en_amp and en_ctl are high
   * - Pass device
     - ipass from a table of drain current against source-gate voltage and output voltage, from a DC sweep
   * - Current limit
     - the current that lifts the gate, from a table against the pass current and output voltage
   * - Bias
     - first order towards full current while en_bias is high; every current of the amplifier scales with it
   * - Power-down
     - en_amp low parks the node and the gate at vdd

The model bench takes every parameter from block runs at the corner, through the same models and netlists as the sign-off: the pass device's DC sweep at three output voltages, the amplifier with the pass device as its load (its transconductance with the node held, its open-loop gain and node pole from an AC run, the driver's currents, the gate capacitance at 10 MHz and the limit's gate current), the controller with fb forced, the divider at all 16 codes and the bias start-up into the amplifier's input. A linearised pass device would miss the undershoot by a factor of several, because the pass current grows exponentially in weak inversion at light load. The bench then simulates the model and the transistors on the same load steps, 0.1 to 10 mA and 1 to 10 mA. The model's undershoot and overshoot lie within the errors given in the electrical characteristics. The zero's parameters come from a DC sweep of xmz's saturation current against the gate with the far plate held, its conductance about vdd, the capacitor from an AC run and the switch's threshold from a sweep of the pass current; design note "The model's load-tracking zero" gives the runs and the two forms of xmz that failed first. The push-pull driver's trips come from a sweep of fb at three loads with the gate held, its currents from sweeps of the gate with the error past the trips, the permit's cut on the limit's grid, and the rate and knee of each node from a step past each trip and back (design note "The model's push-pull driver"). The bench repeats the 0.1 to 10 mA step with 10 mohm of ESR. The keeper that holds the zero's nodes while the switch is open, 8.4 to 9.3 Mohm, is left out.

Layout
------

Every block is drawn. The amplifier's input pair, feedback devices and mirrors, the controller's taps and the push-pull driver's taps and mirror are in common centroid. The pass device places its two sense fingers at the middle of the array, each between pass fingers of the same orientation, and its vdd and vout straps carry the wake-up inrush at 85 C, 54.9 mA, with a least margin of 1.64 against the kit's current densities (design note "Pass device layout", from the inrush in the CI run of commit b10c07f). The divider interleaves its upper and lower units with a dummy at each end, and the bias draws its resistor as straight units in series. The blocks are not yet joined into one macro, so the routing between them is not drawn.

.. list-table::
   :header-rows: 1
   :widths: 30 20

   * - Block
     - Area (um2)
   * - ea, amplifier with its zero capacitor
     - 23443
   * - refctl, reference controller
     - 8202
   * - pass, pass device with two sense fingers
     - 7256
   * - divider
     - 10853
   * - bias
     - 12765
   * - lvlshift, one level shifter (seven placed)
     - 776
   * - pushpull, push-pull driver
     - 18957

Each block passes DRC with the kit's deck and LVS against its schematic in its own sign-off configuration (`signoff run` of each on commit 8d1f11f, and of refctl, bias and pushpull again on commit 370f989). Every part of the N+ Activ outside the wells lies within 14 um of a substrate tie, and every part of the P+ Activ in a well within 18.2 um of a well tie, against the 20 um of the kit's latch-up rules (design note "Substrate ties within 20 um", measured by hand on the GDS of commit 370f989).

.. figure:: layout_ea.png

   Amplifier ea (``make layout-views``).

.. figure:: layout_refctl.png

   Reference controller refctl (``make layout-views``).

.. figure:: layout_pass.png

   Pass device pass (``make layout-views``).

.. figure:: layout_divider.png

   Divider (``make layout-views``).

.. figure:: layout_bias.png

   Bias (``make layout-views``).

.. figure:: layout_lvlshift.png

   Level shifter lvlshift (``make layout-views``).

.. figure:: layout_pushpull.png

   Push-pull driver pushpull (``make layout-views``).
