# The model's push-pull driver

The push-pull driver at the pass gate compares copies of the amplifier's two follower feedback currents on two high-impedance nodes, dn for the pull-down and up for the pull-up. The model carries each node as one state, the share of its swing from its rail (0) to its clamp (1). A node integrates the model's error past its trip, so it moves at a rate proportional to how far the error lies beyond the trip, and comes back at a rate proportional to how far it lies inside:

    d(down)/dt = rate_down (error - trip_down - load_down ipass)
    d(up)/dt   = rate_up (trip_up + load_up ipass - error)

Both states are clipped to 0 and 1. The error is the model's own transconductor input, the adaptive reference less fb less the amplifier's offset at 1 mA, so it is zero at the 1 mA operating point. The trips move with the pass current because both nodes sink a copy of the limit's sense current. Each output device turns on once its node passes a knee, and its current rises as the square of the node's travel beyond it:

    drive(x) = clip((x - knee) / (1 - knee), 0, 1)^2
    pull-down = drive(down) I_down(vsg) permit(ipass, vout)
    pull-up   = drive(up) I_up(vsg)

I_down and I_up are tables by row of the pass device's source-gate voltage. permit is the share of the pull-down that the permit device passes, on the limit's grid of pass current and output. The two currents enter the gate's equation next to the amplifier's driver and the limit. The driver works while en_amp and en_ctl are both asserted, and otherwise both states are held at 0.

## Block runs

The driver's deck holds the amplifier, the pass device, the controller with both ends of its rf held, and the driver, whose gate pin is read through a probe. The node is held at vdd, so the amplifier's driver is off, the gate is held by a source and the output is held at 1.2 V. Every other deck that holds the amplifier also carries the driver, as the regulator does.

| Run | Gives |
|---|---|
| fb swept 20 mV either side of vrefp in 0.05 mV steps, gate at 0.1, 1 and 10 mA | trips where the current passes 10 uA, as model error, and their slope against the pass current by a line through the three loads |
| gate swept from 0 V to vdd, fb 30 mV above vrefp | I_up, scaled to the swing run's current at the 1 mA gate |
| gate swept, fb 30 mV below vrefp, permit held at vdd | I_down, scaled the same way |
| the same with permit free, output held at 0, 0.3, 0.6, 0.9 and 1.2 V | permit, the free current over the held one |
| transient at the 1 mA gate: fb steps from midway between the trips to 4 mV past each, for 10 us, and back, with 100 ns edges | the time to half the current after each step, which give the rate and knee of each node |

With r = 1/sqrt(2), the step out gives knee + r (1 - knee) = rate o_on t_on and the step back gives (1 - r)(1 - knee) = rate o_off t_off, where o_on and o_off are the distances of fb from the trip. The two are solved for rate and knee, and a knee outside 0 to 0.9 fails the run. The tables are taken 30 mV past the trips because the trips move by about 0.12 mV per mA, and at 4 mV the pull-down would turn off near the top of the limit's grid. Their scaling keeps the current of the swing run, which is the overdrive that a load step reaches.

## Parameters

From the model bench at each corner, extracted amplifier and controller, schematic driver (`signoff sim signoff/paurex.toml model --corner tt -j 1`, then `--corner ss_cold,ff_hot -j 2` and `--corner ff_cold_slowrc -j 1`, on the working tree that became commit 49ca652).

| Parameter | tt | ss_cold | ff_hot | ff_cold_slowrc |
|---|---|---|---|---|
| Pull-down trip at no pass current (mV of error) | 4.96 | 2.71 | 7.18 | 3.23 |
| Pull-up trip at no pass current (mV of error) | -4.85 | -6.70 | -3.73 | -3.71 |
| Pull-down trip shift (mV/mA) | 0.124 | 0.112 | 0.127 | 0.169 |
| Pull-up trip shift (mV/mA) | 0.143 | 0.128 | 0.146 | 0.195 |
| Pull-down current 4 mV past the trip (uA) | 156 | 247 | 89 | 236 |
| Pull-up current 4 mV past the trip (uA) | 169 | 238 | 103 | 210 |
| Pull-down on, time to half current (us) | 1.03 | 1.30 | 0.79 | 1.67 |
| Pull-down off (us) | 0.23 | 0.43 | 0.16 | 0.48 |
| Pull-up on (us) | 1.54 | 2.03 | 1.12 | 2.55 |
| Pull-up off (us) | 0.43 | 0.51 | 0.29 | 0.84 |
| Pull-down rate (1/(mV us)) | 0.190 | 0.139 | 0.247 | 0.120 |
| Pull-up rate (1/(mV us)) | 0.121 | 0.095 | 0.165 | 0.076 |
| Pull-down knee | 0.262 | 0.048 | 0.255 | 0.324 |
| Pull-up knee | 0.133 | 0.219 | 0.117 | 0.247 |
| Permit halves the pull-down, output at 0 V (mA) | 23.5 | 22.3 | 29.1 | 23.2 |
| Permit halves the pull-down, output at 1.2 V (mA) | 32.6 | 31.4 | 38.5 | 29.7 |

The trips are not centred on the 1 mA operating point, and they lean to opposite sides at ss_cold and ff_hot. With permit free the pull-down is cut near 23 mA with the output low, as the circuit intends, and near 32 mA in regulation, because the foldback diode then takes a third of the sense current.

## Agreement

The model bench compares the load step of 0.1 to 10 mA and back, and 1 to 10 mA, with 1 uF and 0.3 ohm of ESR, and repeats the first with 0.01 ohm. Figures are from the model against the transistors (extracted amplifier and controller, schematic of the other blocks), in the runs above.

| Figure | tt | ss_cold | ff_hot | ff_cold_slowrc |
|---|---|---|---|---|
| Undershoot error, 0.3 ohm (%) | 2.18 | 4.10 | 8.16 | 2.05 |
| Undershoot error, 1 to 10 mA (%) | 0.80 | 8.08 | 5.07 | 1.16 |
| Overshoot error, 0.3 ohm (%) | 5.86 | 4.53 | 5.11 | 5.48 |
| Undershoot, 0.01 ohm, transistors (mV) | 6.47 | 6.86 | 6.41 | 6.25 |
| Undershoot, 0.01 ohm, model (mV) | 5.71 | 6.01 | 5.65 | 5.60 |
| Undershoot error, 0.01 ohm (%) | 11.6 | 12.4 | 11.9 | 10.5 |
| Overshoot, 0.01 ohm, transistors (mV) | 7.82 | 8.51 | 7.14 | 8.07 |
| Overshoot, 0.01 ohm, model (mV) | 7.30 | 8.07 | 6.64 | 7.59 |
| Overshoot error, 0.01 ohm (%) | 6.68 | 5.15 | 7.01 | 6.05 |

The sequencer bench at tt (`signoff sim signoff/paurex.toml sequencer --corner tt -j 1`, same tree) gives no failure and no unknown output, with the output at 1.19949 V at ready.

In these steps the driver barely acts. At tt the transistors' dn node rises to 0.17 V with 0.3 ohm and 0.21 V with 0.01 ohm on the rising step, far short of the pull-down's threshold, while up falls from 3.22 V to 2.56 V and 2.11 V on the falling step, so the pull-up conducts a little after the overshoot's peak (transistor step of the model bench at tt with dn, up and the gate saved, run by hand). The model's pull-up node reaches 0.04 and 0.60 of its swing in the same steps. The undershoot with 0.01 ohm reads low by 0.65 to 0.85 mV at every corner because the model's output turns about 0.2 us earlier than the transistors'. The model has one lag in the amplifier's mirrors, and without ESR the output follows the amplifier's first microsecond more closely, where the node's further poles above 3 MHz act.

## Left out

- The growth of the pull currents with the error beyond the 4 mV of the swing run, as the clamps take more current (about 150 uA at 4 mV and 230 uA at 30 mV for the pull-down at tt).
- The saturation of the nodes' rates once the followers' imbalance reaches their bias, near 100 mV of error. It matters only at wake-up, where the model's nodes reach their clamps within a few steps.
- The driver's rest current of about 1.1 uA and its supply current while it pulls.
- The bias's start-up: the driver's tables are taken with the bias at its full current.
