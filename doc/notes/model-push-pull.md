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

With r = 1/sqrt(2), the step out gives knee + r (1 - knee) = rate o_on t_on and the step back gives (1 - r)(1 - knee) = rate o_off t_off, where o_on and o_off are the distances of fb from the trip. The two are solved for rate and knee, and a knee above 0.9 or below -0.15 fails the run. The tables are taken 30 mV past the trips because the trips move by about 0.12 mV per mA, and at 4 mV the pull-down would turn off near the top of the limit's grid. Their scaling keeps the current of the swing run, which is the overdrive that a load step reaches.

## Parameters

From the model bench at each corner in the CI run of commit b10c07f, extracted amplifier and controller, schematic driver.

| Parameter | tt | ss_cold | ff_hot | ff_cold_slowrc |
|---|---|---|---|---|
| Pull-down trip at no pass current (mV of error) | 8.96 | 6.25 | 11.75 | 6.65 |
| Pull-up trip at no pass current (mV of error) | -10.48 | -11.67 | -10.16 | -8.51 |
| Pull-down trip shift (mV/mA) | 0.119 | 0.108 | 0.122 | 0.162 |
| Pull-up trip shift (mV/mA) | 0.150 | 0.135 | 0.154 | 0.206 |
| Pull-down rate (1/(mV us)) | 0.167 | 0.121 | 0.209 | 0.106 |
| Pull-up rate (1/(mV us)) | 0.108 | 0.086 | 0.144 | 0.068 |
| Pull-down knee | 0.157 | 0 | 0.121 | 0.199 |
| Pull-up knee | 0.012 | 0.124 | 0 | 0.115 |

The trips are not centred on the 1 mA operating point, and they lean to opposite sides at ss_cold and ff_hot, because the amplifier's own imbalance of its two feedback currents moves with the corner (design note "Push-pull driver at the pass gate"). The permit halves the pull-down near 23 mA with the output low and near 32 mA in regulation, where the foldback diode takes a third of the sense current.

The two times of the swing run over-determine the rate for a knee of 0, and with the nodes' return a little slower than their swing out the fit gives a knee just below 0 (-0.081 for the pull-down at ss_cold, -0.012 for the pull-up at ff_hot). A knee between -0.15 and 0 is taken as 0, with the rate the geometric mean of the rates that each time gives alone; below -0.15 the run fails.

## Agreement

The model bench compares the load step of 0.1 to 10 mA and back, and 1 to 10 mA, with 1 uF and 0.3 ohm of ESR, and repeats the first with 0.01 ohm. Figures are from the model against the transistors (extracted amplifier and controller, schematic of the other blocks), in the runs above.

| Figure | tt | ss_cold | ff_hot | ff_cold_slowrc |
|---|---|---|---|---|
| Undershoot error, 0.3 ohm (%) | 2.12 | 2.09 | 8.16 | 2.04 |
| Undershoot error, 1 to 10 mA (%) | 0.80 | 1.35 | 5.00 | 1.13 |
| Overshoot error, 0.3 ohm (%) | 5.38 | 4.44 | 5.82 | 4.76 |
| Undershoot, 0.01 ohm, transistors (mV) | 6.46 | 6.62 | 6.41 | 6.25 |
| Undershoot, 0.01 ohm, model (mV) | 5.71 | 6.12 | 5.65 | 5.59 |
| Undershoot error, 0.01 ohm (%) | 11.6 | 7.5 | 11.9 | 10.5 |
| Overshoot, 0.01 ohm, transistors (mV) | 7.78 | 8.49 | 7.17 | 8.02 |
| Overshoot, 0.01 ohm, model (mV) | 7.30 | 8.07 | 6.68 | 7.58 |
| Overshoot error, 0.01 ohm (%) | 6.18 | 4.99 | 6.89 | 5.42 |

In these steps the driver stays off in the transistors and in the model, at every corner, since its trips lie beyond the step's errors. The undershoot with 0.01 ohm reads low by 0.5 to 0.8 mV at every corner because the model's output turns about 0.2 us earlier than the transistors'. The model has one lag in the amplifier's mirrors, and without ESR the output follows the amplifier's first microsecond more closely, where the node's further poles above 3 MHz act. The same shortfall was there before the driver existed and does not come from it.

## Left out

- The growth of the pull currents with the error beyond the 4 mV of the swing run, as the clamps take more current (about 180 uA held 20 mV off for the pull-down at tt).
- The saturation of the nodes' rates once the followers' imbalance reaches their bias, near 100 mV of error. It matters only at wake-up, where the model's nodes reach their clamps within a few steps.
- The driver's rest current of 0.6 to 1.5 uA and its supply current while it pulls.
- The bias's start-up: the driver's tables are taken with the bias at its full current.
