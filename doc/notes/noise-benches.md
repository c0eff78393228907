# Noise benches

The noise bench runs ngspice's small-signal noise analysis of the whole regulator at 0.1 and 10 mA, and the rnoise bench checks one rppd and one rsil resistor alone against 4kTR. Four things failed while they were written, all in the simulator or the sign-off rather than in the circuit.

| Failure | Cause | Fix |
|---|---|---|
| `meas noise ... find onoise_spectrum at=1k` stopped with "measure limited to tran, dc, sp, or ac analysis" | ngspice 45 has no measure on a noise plot | The sweep runs from 10 Hz at 20 points a decade, so 1 kHz is point 40. The deck prints that point only when its frequency is 1 kHz, so a changed sweep leaves the row without a value, which fails. |
| A trial run of rnoise under `.options klu` stopped with "Noise simulation is not (yet) supported with 'option KLU'" and printed no figure | ngspice 45 runs .noise with the Sparse solver only | Every noise deck sets `.options sparse`. |
| rnoise's single-frequency sweep failed on `onoise_spectrum[0]`, and its second run found no plot noise3 | A sweep of one point gives scalar vectors and no integrated plot, so each run makes one plot | rnoise reads the scalar in the plot of its own run. The noise bench, whose sweeps have many points, reads the spectra of plots noise1 and noise3 and the totals of noise2 and noise4. |
| `signoff sim` refused rnoise at several corners because the deck never uses {vdd} | The sign-off expects every deck to be fed from the corner's supply | The two resistor rows give the reason that one resistor alone has no supply. |

The resistor check passed at once. The density squared over 4kTR is 1.000001 for both resistors at tt, ss_cold, ff_hot and ff_cold_slowrc, with the resistance taken from an AC run at the same 1 kHz and the temperature from a behavioural source on `temper` (`signoff sim signoff/paurex.toml rnoise` on commit cdf03a0). The resistors carry no DC current there, so their flicker noise does not enter.
