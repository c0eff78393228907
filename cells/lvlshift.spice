* level shifter from dvdd logic to vdd swing, defaults to out low without dvdd
.subckt lvlshift vdd dvdd vss in out outb

* input inverter on dvdd
* thick-oxide devices keep the dvdd leakage in the pA range at 85 C
xinp inb in dvdd dvdd sg13_hv_pmos w=1u l=0.45u
xinn inb in vss vss sg13_hv_nmos w=0.5u l=0.45u

* latch
* wide pull-downs, three times the width that still switches at ss, -40 C,
* dvdd 1.08 V and vdd 3.6 V
xdownl left in vss vss sg13_hv_nmos w=3u l=0.45u
xdownr right inb vss vss sg13_hv_nmos w=3u l=0.45u
* the pull-up on left is three times stronger than the one on right, so the latch
* comes up with left high (out low) while vdd ramps without dvdd
xupl left right vdd vdd sg13_hv_pmos w=0.5u l=3u
xupr right left vdd vdd sg13_hv_pmos w=0.5u l=10u
* default pull-down, off whenever left is low
xdefault right left vss vss sg13_hv_nmos w=0.5u l=0.45u
* about 14 fF, lifts left with the supply ramp
xlift vdd left cap_cmim w=3u l=3u

* output inverters for about 50 fF
xoutn out left vss vss sg13_hv_nmos w=2u l=0.45u
xoutp out left vdd vdd sg13_hv_pmos w=2u l=0.45u
xoutbn outb right vss vss sg13_hv_nmos w=2u l=0.45u
xoutbp outb right vdd vdd sg13_hv_pmos w=2u l=0.45u
.ends lvlshift
