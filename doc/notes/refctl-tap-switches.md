# Controller taps starved by their power-down switches

The first controller put a PMOS power-down switch between vdd and the source of each mirror tap. The taps run in weak inversion at 1 to 4 uA, so the few millivolts across a switch cut their current by up to 13%. The two ends of Rf no longer carried equal currents, and 1.6 uA of standing current flowed through the 5 k reference source, moving vref by 8 mV at tt.

The switches were then moved to the drain side, still as PMOS devices. Passing 0.6 to 0.8 V, a PMOS with its body at vdd has a threshold near 1.2 V, and the switch dropped 0.55 V.

Fix: each leg is opened by an sg13_hv NMOS switch on the drain side, gated by the enable at vdd swing. The reference pin now carries about 0.2 uA at tt (operating point of the core with the bench's 5 k source, schematic).
