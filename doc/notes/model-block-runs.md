# Block runs of the model at the cold corner

The model bench first failed at ff_cold_slowrc in two of its block runs, while tt, ss_cold and ff_hot ran.

The bias start-up run loaded the bias with the whole amplifier and its pass device, held enabled while the bias was still off. With no bias current the amplifier's nodes float, and ngspice's operating point failed through gmin and source stepping before the transient fallback found one. The bench treats a failed operating point as a failed run. The run now loads the bias with the amplifier's input diode alone (a 4 by 2 um PMOS from vdd), which is all that the bias output sees in the regulator while the amplifier is enabled, and the operating point converges at every corner. The amplifier parks that net at vdd while it is disabled, so the whole amplifier is the wrong load for this run anyway.

The pass device's sweep is checked to rise as the gate opens. At ff_cold_slowrc the drain current near the off state wanders by tens of pA with the gate voltage, so the check now ignores steps under 1 nA.

Before the amplifier gained its load-tracking zero, the model's undershoot read 0.25 to 0.34 mV below the transistors' at every corner (5.7 to 7.5% of about 4.5 mV, `signoff sim` of the model bench at the four corners with the first bias; 6.1 to 7.3% in the CI run of commit edb486f, with the bias of flat temperature coefficient), and its overshoot about 0.24 mV below. The model has one lag in the amplifier's mirrors, fitted to the node's excess phase at 1 MHz, while the node's AC response shows further poles above 3 MHz. A second lag would narrow the gap but is not needed for the rows. With the zero the undershoot reads 0.04 to 0.13 mV high, 1.8 to 2.2%, and the overshoot 0.22 to 0.24 mV low (model bench at the four corners on commit c7bf165, schematic; design note "The model's load-tracking zero").

## The zero's runs

The zero's deck loads the amplifier like its own run, with the pass device, the controller and the output at 1.2 V, holds the node at vdd so that the driver is off, and holds the gate from a source that is swept from 0 V to vdd in 10 mV steps. The far plate (xea.zc) is held by a source, and so is the switch's drain (xea.zs) at vdd, except in the sweep that finds the switch's threshold. Both are nets inside the amplifier, so the drawn amplifier must label them for the run to use its extraction.

| Run | Far plate | Switch's drain | Gives |
|---|---|---|---|
| gate sweep | 0 V | held at vdd | xmz's saturation current, the table of the model, and the gate at 0.1, 1 and 10 mA |
| two gate sweeps | 5 mV either side of vdd | held at vdd | xmz's conductance at vdd, which over the slope of the saturation current is the slope factor |
| gate sweep | 0 V | free | the pass current at which the branch carries half of xmz's current alone, the switch's threshold |
| AC at 1 kHz at each of the three gates | vdd, driven | held at vdd | xcz from the current into the held node, and xmz's conductance, which the model's must match within 5% |

In the amplifier's own run the far plate follows the node through a unity-gain source while the node's AC response is read, so that Ro, Cn and the mirror lag belong to the node alone.

The first model runs never wrote their table: the bench passed the settling time before the load list in ns while the model's bench read it in seconds, so the list never started and the run went on for minutes. The bench now passes seconds, and a model run that writes no table fails the bench.
