"""Layout of the level shifter (lvlshift)."""

import sys

from common import METAL, NWELL, VIA, Block, place_mos, place_row, place_tap

TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)

STUB = 0.29
CUT = 0.19
TRACK = 0.3
PITCH = 0.6
WELL_GAP = 2.5
PORTS = ["vdd", "dvdd", "vss", "in", "out", "outb"]

block = Block("lvlshift")
terminals = []
tracks = {}
wells = {}


def mos(kind, x, y, finger, length, strips, gates):
    return place_mos(block, terminals, kind, x, y, finger, length, strips, gates)


def tap(kind, x, y, net):
    return place_tap(block, terminals, kind, x, y, net)


def well(net, x1, y1, x2, y2):
    left, bottom, right, top = wells.get(net, (x1, y1, x2, y2))
    wells[net] = (min(left, x1), min(bottom, y1), max(right, x2), max(top, y2))


def via(number, x, y):
    block.box(VIA[number], x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)


def row(y, place, top_nets, bottom_nets):
    return place_row(block, terminals, tracks, y, place, top_nets, bottom_nets, PITCH, top_gap=0.8, bottom_gap=1.0, stub=STUB, cut=CUT)


# nmos: input inverter with the default pull-down, latch pull-downs, output pull-downs
def nmos(y):
    x = tap("ptap1", 0, y, "vss") + 1.0
    x = mos("nmosHV", x, y, 0.5, 0.45, ["inb", "vss", "right"], ["in", "left"]) + 1.0
    x = mos("nmosHV", x, y, 3, 0.45, ["left", "vss", "right"], ["in", "inb"]) + 1.0
    x = mos("nmosHV", x, y, 2, 0.45, ["out", "vss", "outb"], ["left", "right"]) + 1.0
    tap("ptap1", x, y, "vss")


# pmos: input inverter in its own dvdd well, then the latch and output pull-ups in the vdd well
def pmos(y):
    x = tap("ntap1", 0, y, "dvdd")
    x = mos("pmosHV", x + 0.8, y, 1, 0.45, ["dvdd", "inb"], ["in"])
    well("dvdd", -0.62, y - 0.62, x + 0.62, y + 1.62)
    x += 0.62 + WELL_GAP + 0.62
    start = x
    x = tap("ntap1", x, y, "vdd") + 0.8
    x = mos("pmosHV", x, y, 0.5, 3, ["vdd", "left"], ["right"]) + 0.8
    x = mos("pmosHV", x, y, 0.5, 10, ["right", "vdd"], ["left"]) + 0.8
    x = mos("pmosHV", x, y, 2, 0.45, ["out", "vdd", "outb"], ["left", "right"]) + 0.8
    x = tap("ntap1", x, y, "vdd")
    well("vdd", start - 0.62, y - 0.62, x + 0.62, y + 2.62)


ROWS = [
    (nmos, ["in", "inb", "left", "right"], ["vss", "inb", "right", "left", "out", "outb"]),
    (pmos, ["in", "right", "left"], ["left", "right", "inb", "dvdd", "vdd", "out", "outb"]),
]

y = 0
bases = {}
for place, top_nets, bottom_nets in ROWS:
    y += 1.0 + PITCH * (len(bottom_nets) - 1)
    bases[place] = y
    top = row(y, place, top_nets, bottom_nets)
    y = top + 1.0
for net, (x1, y1, x2, y2) in wells.items():
    block.box(NWELL, x1, y1, x2, y2)

# mim over the vdd row, top plate on vdd; both plates reach their trunks on metal 4
right = max(x for xs in tracks.values() for x in xs) + 1.5
cap_x = right - 7.5
cap_y = bases[pmos] + 0.2
block.place("cmim", cap_x, cap_y, w="3u", l="3u")
plate_link = cap_y - 1.1
block.box(METAL[5], cap_x + 0.9, plate_link - 0.3, cap_x + 2.1, cap_y)
via(4, cap_x + 1.5, plate_link)
top_link = cap_y + 1.5
block.box(TOPMETAL1, cap_x + 0.24, cap_y + 0.24, cap_x + 6.0, cap_y + 2.76)
block.box(TOPVIA1, cap_x + 4.29, top_link - 0.21, cap_x + 4.71, top_link + 0.21)
block.box(METAL[5], cap_x + 4.19, top_link - 0.31, cap_x + 4.81, top_link + 0.31)
via(4, cap_x + 4.5, top_link)
links = {"left": (cap_x + 1.5, plate_link), "vdd": (cap_x + 4.5, top_link)}

# trunks on metal 3 at the right, one per net; the ports run down to the bottom edge
bottom_edge = min(level for _, level in tracks) - 0.5
nets = sorted({net for net, _ in tracks}, key=lambda net: (net not in PORTS, net))
for index, net in enumerate(nets):
    levels = sorted(level for (name, level) in tracks if name == net)
    trunk = right + index * PITCH
    for level in levels:
        block.box(METAL[2], min(tracks[(net, level)]) - 0.2, level - TRACK / 2, trunk + 0.2, level + TRACK / 2)
        via(2, trunk, level)
    low, high = levels[0] - 0.2, levels[-1] + 0.2
    if net in links:
        x, link = links[net]
        block.box(METAL[4], x - 0.2, link - 0.2, trunk + 0.2, link + 0.2)
        via(3, trunk, link)
        high = max(high, link + 0.2)
    if net in PORTS:
        low = bottom_edge
        block.port(net, 3, trunk - TRACK / 2, low, trunk + TRACK / 2, low + 1.0)
    block.box(METAL[3], trunk - TRACK / 2, low, trunk + TRACK / 2, high)

block.label_inner_nets(tracks, PORTS)

# thick oxide over everything
block.cover_thick_oxide()
block.write(sys.argv[1])
