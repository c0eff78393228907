"""Layout of the reference controller (refctl)."""

import sys

from common import METAL, NWELL, VIA, Block, place_mos, place_row, place_tap

STUB = 0.29
CUT = 0.19
TRACK = 0.4
PITCH = 0.8
PORTS = ["vdd", "vss", "vref", "vrefp", "isen", "fbgp", "fbgn", "en", "enb"]

block = Block("refctl")
terminals = []
tracks = {}


def mos(kind, x, y, finger, length, strips, gates):
    return place_mos(block, terminals, kind, x, y, finger, length, strips, gates)


def tap(kind, x, y, net):
    return place_tap(block, terminals, kind, x, y, net)


def via(number, x, y):
    block.box(VIA[number], x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)


def row(y, place, top_nets, bottom_nets):
    return place_row(block, terminals, tracks, y, place, top_nets, bottom_nets, PITCH, stub=STUB, cut=CUT)


# taps of the feedback devices: pairs around a shared drain, in common centroid, a dummy at each end
def tap_array(y):
    pairs = [("sa1", "fbgp"), ("sb2", "fbgn"), ("sb1", "fbgn"), ("sa2", "fbgp"), ("sa1", "fbgp"), ("sb2", "fbgn")]
    pairs += pairs[::-1]
    strips = ["vdd", "vdd"]
    gates = ["vdd"]
    for drain, gate in pairs:
        strips += [drain, "vdd"]
        gates += [gate, gate]
    strips.append("vdd")
    gates.append("vdd")
    x = mos("pmosHV", 0, y, 8, 0.55, strips, gates)
    tap("ntap1", -2.5, y, "vdd")
    tap("ntap1", x + 1.5, y, "vdd")


# cascodes with their gates at vss, and the pmos mirror of the load sense
def cascodes(y):
    tap("ntap1", -2.5, y, "vdd")
    x = mos("pmosHV", 0, y, 8, 1, ["sa1", "ca1", "sa1"], ["vss", "vss"]) + 1.2
    x = mos("pmosHV", x, y, 8, 1, ["sb1", "cb1"], ["vss"]) + 1.2
    x = mos("pmosHV", x, y, 8, 1, ["sb2", "cb2", "sb2"], ["vss", "vss"]) + 1.2
    x = mos("pmosHV", x, y, 8, 1, ["sa2", "ca2"], ["vss"]) + 1.2
    x = mos("pmosHV", x, y, 1, 4, ["cp", "vdd", "vrefp"], ["cp", "cp"]) + 2
    tap("ntap1", x, y, "vdd")


# nmos copies: each copy's two fingers either side of its diode
def copies(y):
    x = tap("ptap1", -2.5, y, "vss") + 1.5
    for left, right in (("ks1", "ks2"), ("kb", "ka"), ("ks1", "ks2")):
        x = mos("nmosHV", x, y, 4, 8, [left, "vss", right], ["kb", "ka"]) + 1.2
        x = tap("ptap1", x, y, "vss") + 1.2


# switches, power-down pull-downs, load sense and rf
def switches(y):
    tap("ptap1", -2.5, y, "vss")
    x = mos("nmosHV", 0, y, 4, 0.5, ["ca1", "vrefp", "ks1"], ["en", "en"]) + 1.2
    x = mos("nmosHV", x, y, 4, 0.5, ["kb", "cb1"], ["en"]) + 1.2
    x = mos("nmosHV", x, y, 4, 0.5, ["cb2", "vref", "ks2"], ["en", "en"]) + 1.2
    x = mos("nmosHV", x, y, 4, 0.5, ["ka", "ca2"], ["en"]) + 1.2
    x = tap("ptap1", x, y, "vss") + 1.2
    x = mos("nmosHV", x, y, 1, 0.5, ["ca1", "vss", "cb1"], ["enb", "enb"]) + 1.2
    x = mos("nmosHV", x, y, 1, 0.5, ["cb2", "vss", "ca2"], ["enb", "enb"]) + 1.2
    x = mos("nmosHV", x, y, 4, 0.5, ["isen", "si"], ["en"]) + 1.2
    x = tap("ptap1", x, y, "vss") + 1.2
    x = mos("nmosHV", x, y, 10, 1, ["si", "vss", "si"], ["si", "si"]) + 1.2
    x = mos("nmosHV", x, y, 1, 10, ["vref", "vss", "cp"], ["si", "si"]) + 1.2
    # a tie after xco1 and xco2, without which their far end lies 21 um from a tie (LU.b)
    x = tap("ptap1", x, y, "vss") + 1.5

    # rf on its side, its contact heads drawn out to the stubs
    block.place("rppd", x + 19.61, y, rotation=90, w="1u", l="19u")
    terminals.append((x + 0.33, y + 0.5, "bottom", "vref"))
    terminals.append((x + 19.89, y + 0.5, "bottom", "vrefp"))
    x += 20.22
    tap("ptap1", x + 1.5, y, "vss")


ROWS = [
    (switches, ["en", "enb", "si"],
     ["vrefp", "vref", "ca1", "cb1", "ca2", "cb2", "ks1", "ks2", "kb", "ka", "isen", "si", "cp", "vss"]),
    (copies, ["kb", "ka"], ["ks1", "ks2", "kb", "ka", "vss"]),
    (cascodes, ["vss", "cp"], ["sa1", "sb1", "sb2", "sa2", "ca1", "cb1", "cb2", "ca2", "cp", "vrefp", "vdd"]),
    (tap_array, ["fbgp", "fbgn", "vdd"], ["vdd", "sa1", "sb1", "sb2", "sa2"]),
]

y = 0
bases = {}
for place, top_nets, bottom_nets in ROWS:
    y += 1.2 + PITCH * (len(bottom_nets) - 1)
    bases[place] = (y, len(terminals))
    top = row(y, place, top_nets, bottom_nets)
    # keep the nmos rows clear of the nwell
    y = top + (6 if place is copies else 1.6)

# one well over both pmos rows
pmos_base, pmos_first = bases[cascodes]
pmos_right = max(x for x, _, side, _ in terminals[pmos_first:] if side == "bottom") + 3
block.box(NWELL, -4, pmos_base - 2.5, pmos_right, bases[tap_array][0] + 9.5)

# trunks on metal 3 at the right, one per net, joining its tracks
right = max(x for xs in tracks.values() for x in xs) + 3
nets = sorted({net for net, _ in tracks}, key=lambda net: (net not in PORTS, net))
for index, net in enumerate(nets):
    levels = sorted(level for (name, level) in tracks if name == net)
    trunk = right + index * PITCH
    if len(levels) > 1 or net in PORTS:
        for level in levels:
            block.box(METAL[2], min(tracks[(net, level)]) - 0.25, level - TRACK / 2, trunk + 0.25, level + TRACK / 2)
            via(2, trunk, level)
        block.box(METAL[3], trunk - TRACK / 2, levels[0] - 0.25, trunk + TRACK / 2, levels[-1] + 0.25)
        if net in PORTS:
            block.port(net, 3, trunk - TRACK / 2, levels[0] - 0.25, trunk + TRACK / 2, levels[0] + 1.5)
    else:
        xs = tracks[(net, levels[0])]
        block.box(METAL[2], min(xs) - 0.25, levels[0] - TRACK / 2, max(xs) + 0.25, levels[0] + TRACK / 2)

# thick oxide over everything
block.cover_thick_oxide()
block.write(sys.argv[1])
