# Wake-up at the ends of the capacitor range

ready and en_ctl come from the sequencer's count, 128 and 104 cycles after the synchronised en, and nothing watches the output. The wake bench runs only the specified 1 uF with 0.3 ohm, where the ramp at the current limit ends well before en_ctl. The loop's phase margin holds from 1 to 2.2 uF and from 0.01 to 1 ohm, and the documents had given ready and en_ctl as "once the output has settled" over that whole range.

A copy of the wake bench run for 400 us instead of 250 us, with the final value taken over its last 16 us, was run by hand with `signoff sim` at the four corners on commit b6e52ac, with every block extracted.

| Case | tt | ss_cold | ff_hot | ff_cold_slowrc |
|---|---|---|---|---|
| 1 uF, 0.3 ohm, 0.1 mA: largest error from ready onward | 0.06% | 0.14% | 0.32% | 0.23% |
| 1 uF, 0.3 ohm, 10 mA: largest error from ready onward | 0.33% | 0.41% | 0.27% | 0.35% |
| 2.2 uF, 0.3 ohm, 10 mA: output at ready | -0.34% | -7.70% | -0.27% | -24.95% |
| 1 uF, 10 mohm, 0.1 mA: output at ready | +1.12% | +0.29% | +1.62% | +1.03% |

Causes:
- With 2.2 uF at 10 mA, the ramp runs at the folded-back limit less the load. At ss_cold and ff_cold_slowrc it lasts past ready.
- With 10 mohm, the ramp ends above the current at which the zero's switch opens. There the loop needs an ESR near 0.3 ohm, so the output overshoots further. At 0.1 mA only the light load discharges the overshoot. The bench's own 250 us run reads 11.8 mV at tt, just inside 1%, because its final value is taken while the overshoot still decays.

Fix: no circuit change. The datasheet and the README give ready and en_ctl for 1 uF and 0.3 ohm, and they say that the ends of the capacitor's range and of its ESR hold the phase margin, not the timing of ready.

## The rise of en_ctl at 10 mA

The same runs show that at 10 mA the rise of en_ctl stops the pass device, which draws under 1 mA, for 1.8 to 2.9 us at every corner. The output dips to 2.5 to 3.6% below its final value and is back within 1% 2.5 to 4.9 us after the enable, before ready. Before en_ctl rises, it rests 0.76 to 1.17% low.

With 2.2 uF at 10 mA at tt, en_ctl rises near the end of the ramp. The supply first falls below 0.1 mA and then peaks at 108 mA, staying above 60 mA for 0.26 us. The pass device's straps are drawn for 54.9 mA.

The cause was not traced and there is no fix yet. The open item ctl-enable in signoff/pending holds it.
