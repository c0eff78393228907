# Operating point of the loopterm bench

With every block extracted, the loopterm bench at tt with 2.2 uF, 10 mohm and no load term found its operating point only through ngspice's transient fallback, after gmin and source stepping had failed. That point was wrong: 44 dB of loop gain at DC against about 90 dB elsewhere, a crossover at 2.8 MHz, and a phase margin read as 432 degrees, which the sign-off printed as a measured figure of the stretch row phase_margin_without_load_term (`signoff run signoff/paurex.toml` on commit 3a9d343).

The bench drew its 10 mA with an ideal current source and set only vout. The loop bench had met the same kind of second solution before, and it uses a sink that needs output voltage, i = I tanh(v(vout)/50 mV), with the push-pull driver's nodes set to their rails. loopterm now does the same. At the four corners every operating point converges without the fallback, and the margins read 58.3 to 65.4 degrees without the load term and 50.8 to 58.0 degrees with it doubled (`signoff sim signoff/paurex.toml loopterm` at tt, ss_cold, ff_hot and ff_cold_slowrc on commit 8d1f11f, and the same in `signoff run signoff/paurex.toml` on commit b7b436d).
