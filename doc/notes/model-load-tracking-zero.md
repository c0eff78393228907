# The model's load-tracking zero

The amplifier's load-tracking zero is the capacitor xcz from the node eo to its far plate zc, the PMOS xmz from zc to vdd with its gate on the pass gate, and the switch xmw in series with xmz at vdd. The model adds one state for it, the voltage across xcz, and one current, that of xmz into the far plate, which charges xcz and enters the node. The switch is open, and the branch carries nothing, while the pass current is above its threshold.

xmz is 4 um long and, while the switch is closed, its source sits at its bulk, so its current follows the forward and reverse form of a long device. From vdd into the far plate it is the saturation current at the pass gate's source-gate voltage less the saturation current at that voltage lowered by the slope factor times the far plate's fall below vdd. Near vdd this is the triode conductance, the slope factor times the slope of the saturation current. With the far plate further below vdd the device saturates, and above vdd its source and drain swap. The model interpolates the logarithm of the saturation current between the 10 mV points of its table, so an exponential is read exactly between the points and the weak-inversion conductance at 0.1 mA keeps its value.

| Parameter | Run | tt | ss_cold | ff_hot | ff_cold_slowrc |
|---|---|---|---|---|---|
| xcz (pF) | AC at 1 kHz, far plate driven, node held, current into the node | 7.36 | 8.09 | 6.63 | 8.09 |
| Slope factor of xmz | conductance with the far plate 5 mV either side of vdd over the slope of the saturation current, median from 0.1 to 10 mA | 1.521 | 1.514 | 1.530 | 1.480 |
| Conductance at 0.1 mA (uS) | the model's, within 5% of AC at the same gate | 0.0404 | 0.0564 | 0.0306 | 0.0182 |
| Conductance at 1 mA (uS) | the same | 0.402 | 0.549 | 0.315 | 0.325 |
| Conductance at 10 mA (uS) | the same | 2.09 | 2.59 | 1.74 | 2.33 |
| Switch threshold (mA) | pass current at 1.2 V where the branch through the switch carries half of xmz's current alone, far plate at 0 V | 23.9 | 17.9 | 32.4 | 21.5 |

The saturation current comes from the gate swept from 0 V to vdd in 10 mV steps with the far plate held at 0 V, the switch's drain held at vdd, the node at vdd so that the driver is off, and the output at 1.2 V. All figures are from the schematic (`signoff sim signoff/paurex.toml model --schematic` at each corner on commit c7bf165), because the drawn amplifier did not contain the zero when they were run. The keeper xmk, 8.4 to 9.3 Mohm from the switch's drain to vdd, came after them and is not in the model: it is 15 to 22 times weaker than xmz at 10 mA and matters only while the switch is open or at light load, where the branch carries almost nothing. With it the model bench on the extracted amplifier gives 1.20% at tt and 2.54% at ss_cold (`signoff sim signoff/paurex.toml model --corner tt,ss_cold` on commit c881208). The AC conductance at 1 kHz is 0.0406, 0.396 and 2.07 uS at tt, and the model's lies within 2.1% of it at every corner and load. The threshold at ff_hot lies just above the 18 to 31 mA that the amplifier's schematic gives, because the switch is taken as open only at half of xmz's current.

## Node fit read the zero

The first model run on the amplifier with the zero stopped in its amplifier run, where the node's phase at 1 MHz led its fitted pole by 48.9 degrees (tt, schematic). The node's AC response held xcz in series with xmz, so the -3 dB point fell to the pole of Ro with xcz added to Cn, and the branch's zero followed it.

Fix: during the node's AC run the far plate follows the node through a unity-gain source, so xcz carries no current and the run reads the node's own Ro, Cn and mirror lag (3.84 Mohm, 84.3 fF and 36.8 ns at tt). The zero's own runs give the branch. The other amplifier runs leave the far plate free, where it carries no DC current.

## Conductance alone

The model first carried xmz as a conductance against the pass gate's source-gate voltage, from the sweeps with the far plate 5 mV either side of vdd. Its undershoot was 13.5 mV against the transistors' 5.04 mV (168%) and its overshoot 3.75 mV against 6.60 mV (tt, schematic). There were two causes:

- On the rising step the node falls 0.45 V within about 1 us and takes the far plate 0.40 V below vdd, while xmz has about 0.36 V of overdrive at 10 mA. It saturates and carries about half of what its conductance gives. On the falling step the far plate rises 0.5 V above vdd, where xmz's source and drain swap and it conducts far more than its conductance at the rising gate voltage. In the model the node rose to 2.67 V within 2 us and shut the pass device, while in the transistors it took about 20 us to reach 2.73 V.
- The model woke at 0.1 mA, where xmz's saturation current is about 1 nA. After 350 us its far plate was still 190 mV below vdd, while the transistors start from their operating point with the far plate at vdd.

Fix: the forward and reverse form above, and a wake of the model at 10 mA for 150 us with a ramp of 100 us down to 0.1 mA, so that the node never overshoots and the far plate approaches vdd from above, where xmz conducts strongly. The far plate then sits 1.5 to 11.4 mV above vdd at the step, 3.5 mV at tt. With the far plate 62 mV below vdd instead, the model's undershoot changed by 0.2%. A run of the zero's deck with the far plate at several voltages about vdd (tt, schematic, not kept as a bench) gave, from 0.4 to 1.65 V of source-gate voltage, xmz's current within 1.5% of the form with the far plate 0.1 and 0.3 V below vdd. With the far plate 0.1 to 0.3 V above vdd the current was 1 to 7% above the form, and at 0.5 V above vdd 6 to 12%, because the form leaves out xmz's drain junction and the body effect of its swapped source.

## Agreement

| Figure | tt | ss_cold | ff_hot | ff_cold_slowrc |
|---|---|---|---|---|
| Undershoot, 0.1 to 10 mA, transistors (mV) | 5.04 | 5.99 | 4.48 | 5.24 |
| Undershoot error (%) | 1.84 | 2.22 | 1.90 | 2.12 |
| Overshoot, 10 to 0.1 mA, transistors (mV) | 6.60 | 7.32 | 6.00 | 6.85 |
| Overshoot error (%) | 3.64 | 2.96 | 3.82 | 3.23 |
| Undershoot, 1 to 10 mA, transistors (mV) | 4.33 | 5.24 | 3.73 | 4.63 |
| Undershoot error, 1 to 10 mA (%) | 0.88 | 1.43 | 1.26 | 1.20 |

The model reads the undershoot 0.04 to 0.13 mV high and the overshoot 0.22 to 0.24 mV low (model bench, schematic, commit c7bf165). With the model of the same commit the sequencer bench at tt (schematic) gives no failure and no unknown output. Its output at ready is 1.19949 V against 1.19977 V after 1 ms, because the far plate is still recovering from the wake-up ramp and xmz's saturation current at 1 mA, about 18 nA, enters the node.

## The far plate's capacitance on the extracted amplifier

On the extracted amplifier the model read the undershoot 12.05% low at ff_hot (4.57 against 5.19 mV), against 1.90% on the schematic, and 1.20% at tt (CI run of commit a932d12). The drawn xcz has its bottom plate on zc, with about 48 fF from zc to the substrate, which the schematic does not have. At 0.1 mA xmz is open, so that capacitance sits in series with xcz across the node and slows the node's first fall on the load step.

Fix: the zero's AC run also reads the current that its source drives into the far plate, and the far plate's own capacitance (zero_plate) is that current's capacitance less xcz, 47.9 to 48.3 fF at the four corners. The model carries it from the far plate to ground, so xmz's current divides between it and xcz, and the node's current between the node and xcz. The model bench then gives 1.68% at tt, 2.09% at ss_cold, 8.22% at ff_hot and 1.99% at ff_cold_slowrc (`signoff sim signoff/paurex.toml model --corner tt,ss_cold,ff_hot,ff_cold_slowrc -j 4`, extracted amplifier and controller, on the working tree of the change that added it). What remains at ff_hot, 0.43 mV, was not traced.

The first version of this change broke the sequencer bench: at the first wake-up the model's output rose to 1.368 V by ready (CI run of commit 9c8d92f, sequencer at tt, one failure). While the amplifier holds the node on its lower rail during the ramp, the model clips the node, but it still gave the far plate its share of the node's current as if the node moved, so the far plate ran tens of volts away and kicked the node at the end of the ramp. Fix: in a step that would take the node past a rail, the node rests there and xmz's current charges the far plate's two capacitors alone. The model's wake at 1 mA then peaks at 1.2154 V against 1.2130 V with the far plate's capacitance left out (model_step with the parameters of that run, by hand), and the model's tests hold the steady state with the far plate's capacitance within 0.1 mV.

