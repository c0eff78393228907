# Power-down current through the cascode bias stack

The amplifier's power-down also pulled the cascode bias node vcp to vss. That node sits at the bottom of two diode-connected PMOS devices hung from vdd, so the pull-down ran 3.5 uA through them with everything else off (idle at tt, schematic), against the 1 uA power-down limit.

Fix: vcp is left to float in power-down. Its only load is the gate of the cascode xm3c, whose mirror is off, and with no sink the stack carries no current.
