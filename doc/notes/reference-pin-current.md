# Standing current in the reference pin

The controller's taps that feed Rf directly have their drains at vrefp or vref, near 0.60 V, while the taps that feed the nmos diodes sit at the diodes' gate voltage, 0.92 V (operating point at tt, 3.3 V, 1 mA, schematic of commit 008631c). The direct taps see 0.32 V more source-drain voltage, and at 0.55 um their output resistance lets them carry more than the copies that take the same current back out at the other end of Rf. The excess leaves through the reference pin, 257 nA at tt with no mismatch, which the bench's 5 k source turns into 1.3 mV at vref and about 2.6 mV at the output. Before the resize it was 168 nA with 0.45 um taps.

Over the 20 mismatch samples at tt the pin current ranges from -301 to 766 nA with a sigma of 254 nA (refpin, tt, schematic), against -789 to 1075 nA and a sigma of 530 nA before (make spread). The plan's aim of under 100 nA is not met, so the row refpin_samples prints without gating.

Equal drain voltages for all four taps would remove the standing part, for example by a cascode on each tap or by running the direct taps into vrefp and vref through a level that matches the diodes. The random part needs larger taps, whose gates load fbgp and fbgn and cost phase margin at 10 mA (see the note on mirror length and gain).
