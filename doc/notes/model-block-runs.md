# Block runs of the model at the cold corner

The model bench first failed at ff_cold_slowrc in two of its block runs, while tt, ss_cold and ff_hot ran.

The bias start-up run loaded the bias with the whole amplifier and its pass device, held enabled while the bias was still off. With no bias current the amplifier's nodes float, and ngspice's operating point failed through gmin and source stepping before the transient fallback found one. The bench treats a failed operating point as a failed run. The run now loads the bias with the amplifier's input diode alone (a 4 by 2 um PMOS from vdd), which is all that the bias output sees in the regulator while the amplifier is enabled, and the operating point converges at every corner. The amplifier parks that net at vdd while it is disabled, so the whole amplifier is the wrong load for this run anyway.

The pass device's sweep is checked to rise as the gate opens. At ff_cold_slowrc the drain current near the off state wanders by tens of pA with the gate voltage, so the check now ignores steps under 1 nA.

At every corner the model's undershoot reads 0.25 to 0.34 mV below the transistors' (5.7 to 7.5% of about 4.5 mV, `signoff sim` of the model bench at the four corners with the first bias; 6.1 to 7.3% in the CI run of commit edb486f, with the bias of flat temperature coefficient), and its overshoot about 0.24 mV below. The model has one lag in the amplifier's mirrors, fitted to the node's excess phase at 1 MHz, while the node's AC response shows further poles above 3 MHz. A second lag would narrow the gap but is not needed for the rows.

The first model runs never wrote their table: the bench passed the settling time before the load list in ns while the model's bench read it in seconds, so the list never started and the run went on for minutes. The bench now passes seconds, and a model run that writes no table fails the bench.
