# Reference kick when the controller is enabled

With the controller off, its PMOS taps still conduct, because they share their gates with the running amplifier, and their drains charged to vdd behind the open switches. When en_ctl closed the switches, that charge reached vrefp and the output jumped by 13 mV at tt. At 1 mA the output then took about 10 us to fall back, which set wake_us near 106 us at every corner, and at 0.1 mA it left 6 mV of error when ready rose (wake, schematic).

Fix: while the controller is off, each tap's drain is held at vss by a small NMOS gated by the complement of en_ctl, so the taps' currents run to ground and their drains stay low. wake_us fell to 44 us at tt with no step at en_ctl.
