import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from common import METAL, NWELL, VIA, Rows  # noqa: E402

TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)

# rsil in 11 equal units that sum to the schematic's 2200 um, which lvs compares after merging
# the series units; the 10 added pairs of heads put 180 ohm, 0.26%, on the resistor
RSIL_UNITS = 11
RSIL_UNIT = 200
RPPD = 74.95
RESISTOR_WIDTH = 0.5
RESISTOR_PITCH = 1.2
RPPD_GAP = 2.0

PORTS = ["vdd", "vss", "en", "enb", "ibias"]

block = Rows("bias", PORTS)


def heads(kind, length, x, y):
    """Centres and boxes of the two metal 1 heads of a resistor laid along x, right end of its body at x."""
    cell = block.pcell(kind, w=f"{RESISTOR_WIDTH:g}u", l=f"{length:g}u")
    pads = []
    for shape in cell.shapes(block.layer(METAL[1])).each():
        box = shape.box
        # rotation by 90 degrees takes (u, v) to (-v, u)
        x1, x2 = x - box.top / 1000, x - box.bottom / 1000
        y1, y2 = y + box.left / 1000, y + box.right / 1000
        pads.append((x1, y1, x2, y2))
    return sorted(pads)


def join(lower, upper):
    block.box(METAL[1], min(lower[0], upper[0]), lower[1], max(lower[2], upper[2]), upper[3])


# rppd below, then the rsil units, all ending on one right edge; heads joined in a serpentine
def resistors(y):
    right = RSIL_UNIT + 1.0
    lines = [("rppd", RPPD, y)]
    lines += [("rsil", RSIL_UNIT, y + RPPD_GAP + index * RESISTOR_PITCH) for index in range(RSIL_UNITS)]
    pads = []
    for kind, length, base in lines:
        block.place(kind, right, base, rotation=90, w=f"{RESISTOR_WIDTH:g}u", l=f"{length:g}u")
        pads.append(heads(kind, length, right, base))
    for index in range(len(lines) - 1):
        side = 1 if index % 2 == 0 else 0
        join(pads[index][side], pads[index + 1][side])
    block.net_label("rmid", 1, (pads[0][1][0] + pads[0][1][2]) / 2, (pads[0][1][1] + pads[0][1][3]) / 2)

    start = pads[0][0]
    block.terminal((start[0] + start[2]) / 2, start[1] + 0.08, "bottom", "rtop")
    end = pads[-1][0 if RSIL_UNITS % 2 else 1]
    block.terminal((end[0] + end[2]) / 2, end[1] + 0.28, "top", "vss")


# xn2 in two pairs either side of xn1 and xout, a tie between each two of these 17 um devices so that all
# their N+ Activ lies within 20 um of one (LU.b), then the start-up and power-down devices
def nmos(y):
    x = block.tap("ptap1", -2.5, y, "vss") + 1.5
    x = block.mos("nmosHV", x, y, 4, 8, ["rtop", "p", "rtop"], ["n1", "n1"]) + 1.2
    x = block.tap("ptap1", x, y, "vss") + 1.2
    x = block.mos("nmosHV", x, y, 4, 8, ["n1", "vss", "ibias"], ["n1", "n1"]) + 1.2
    x = block.tap("ptap1", x, y, "vss") + 1.2
    x = block.mos("nmosHV", x, y, 4, 8, ["rtop", "p", "rtop"], ["n1", "n1"]) + 1.2
    x = block.tap("ptap1", x, y, "vss") + 1.2
    x = block.mos("nmosHV", x, y, 1, 1, ["kick", "vss"], ["n1"]) + 1.2
    x = block.mos("nmosHV", x, y, 0.5, 2, ["p", "vss"], ["kick"]) + 1.2
    x = block.mos("nmosHV", x, y, 0.5, 8, ["kick", "vss"], ["enb"]) + 1.2
    x = block.mos("nmosHV", x, y, 0.5, 0.5, ["n1", "vss"], ["enb"]) + 1.5
    block.tap("ptap1", x, y, "vss")


# core pair sharing vdd, the clamp on p and the long hold device
def pmos(y):
    x = block.tap("ntap1", -2.5, y, "vdd") + 1.5
    x = block.mos("pmosHV", x, y, 4, 4, ["n1", "vdd", "p"], ["p", "p"]) + 1.2
    x = block.mos("pmosHV", x, y, 0.5, 0.5, ["p", "vdd"], ["en"]) + 1.2
    hold = x
    x = block.mos("pmosHV", x, y, 0.5, 200, ["kick", "vdd"], ["enb"]) + 1.5
    # well tie along the hold device, whose channel is otherwise up to 100 um from a tap (LU.a)
    block.place("ntap1", hold + 2, y - 1.6, w="196u", l="1u")
    block.terminal(hold + 100, y - 1.1, "bottom", "vdd")
    block.tap("ntap1", x, y, "vdd")


ROWS = [
    (resistors, ["vss"], ["rtop"]),
    (nmos, ["n1", "enb", "kick"], ["vss", "ibias", "n1", "p", "rtop", "kick"]),
    (pmos, ["p", "en", "enb"], ["vdd", "n1", "p", "kick"]),
]

# keep the nmos row clear of the nwell
bases = block.stack(ROWS, lambda place: 6 if place is nmos else 1.6)

pmos_base = bases[pmos]
pmos_right = max(x for x, _, side, _ in block.terminals if side == "bottom") + 3
block.box(NWELL, -4, pmos_base - 2.5, pmos_right, pmos_base + 5.5)

right = max(x for xs in block.tracks.values() for x in xs) + 3
trunks_end = block.trunks(right)

right_edge = block.cover_thick_oxide()[2]

for net in PORTS:
    trunk, low, _ = block.trunk_x[net]
    block.port(net, 3, trunk - block.TRACK / 2, low - 0.25, trunk + block.TRACK / 2, low + 1.5)


def stack(x, y, top):
    """Vias from metal 3 up to metal top, with pads."""
    for level in range(3, top):
        block.box(VIA[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        block.box(METAL[level], x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        block.box(METAL[level + 1], x - 0.2, y - 0.2, x + 0.2, y + 0.2)


# kick capacitor beside the core, clear of the thick oxide; top plate on en, bottom plate on kick
en_x, en_y, _ = block.trunk_x["en"]
cap_x = right_edge + 3.0
cap_y = en_y - 5.0
block.place("cmim", cap_x, cap_y, w="10u", l="10u")

kick_x, kick_low, kick_high = block.trunk_x["kick"]
kick_y = min(max(cap_y + 2.0, kick_low), kick_high)
stack(kick_x, kick_y, 5)
block.box(METAL[5], kick_x - 0.3, kick_y - 0.3, cap_x, kick_y + 0.3)
block.box(METAL[5], cap_x - 0.6, min(kick_y - 0.3, cap_y), cap_x, max(kick_y + 0.3, cap_y))

via_x = cap_x + 11.5
via_y = en_y
block.box(TOPMETAL1, cap_x + 5.0, min(cap_y + 3.0, via_y - 1.0), via_x + 1.0, max(cap_y + 7.0, via_y + 1.0))
block.box(TOPVIA1, via_x - 0.21, via_y - 0.21, via_x + 0.21, via_y + 0.21)
block.box(METAL[5], via_x - 0.31, via_y - 0.31, via_x + 0.31, via_y + 0.31)
block.box(VIA[4], via_x - 0.095, via_y - 0.095, via_x + 0.095, via_y + 0.095)
block.box(METAL[4], en_x - 0.2, via_y - 0.2, via_x + 0.2, via_y + 0.2)
stack(en_x, en_y, 4)

block.write(sys.argv[1])
