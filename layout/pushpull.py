import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from common import METAL, NWELL, Rows  # noqa: E402

PORTS = ["vdd", "vss", "fbgp", "fbgn", "gate", "ibias", "ilim", "en", "enb"]

# pairs of 0.5 by 8 um units around a shared drain: N xnd (16 pairs), D xsd (20), U xsu (13);
# the grid is symmetric about its centre pair, so the three centroids coincide
MIRROR = [
    "DNUDUND",
    "NUDNDUN",
    "UDNDNDU",
    "DNDUDND",
    "UDNDNDU",
    "NUDNDUN",
    "DNUDUND",
]
DRAINS = {"N": "nd", "D": "dn", "U": "usink"}

block = Rows("pushpull", PORTS)


# taps of the feedback devices, one finger each side of the centre in every device: A xtp1, B xtp2, C xtn,
# in three diffusions D A | B C C B | A D, so that every dummy has all its terminals on vdd
def taps(y):
    x = block.tap("ntap1", -2.5, y, "vdd") + 1.5
    x = block.mos("pmosHV", x, y, 10, 1.1, ["vdd", "vdd", "sp1"], ["vdd", "fbgp"]) + 1.2
    x = block.mos("pmosHV", x, y, 10, 1.1, ["sp2", "vdd", "sn", "vdd", "sp2"], ["fbgp", "fbgn", "fbgn", "fbgp"]) + 1.2
    x = block.mos("pmosHV", x, y, 10, 1.1, ["sp1", "vdd", "vdd"], ["fbgp", "vdd"]) + 1.5
    block.tap("ntap1", x, y, "vdd")


# cascodes of the taps, the pull-up hold and clamp, the output pair and the permit source
def pmos(y):
    x = block.tap("ntap1", -2.5, y, "vdd") + 1.5
    x = block.mos("pmosHV", x, y, 4, 1, ["sp1", "cp1"], ["vss"]) + 1.2
    x = block.mos("pmosHV", x, y, 4, 1, ["nd", "sn"], ["vss"]) + 1.2
    x = block.mos("pmosHV", x, y, 1, 1, ["sp2", "up"], ["vss"]) + 1.2
    x = block.mos("pmosHV", x, y, 0.5, 0.5, ["up", "vdd"], ["en"]) + 1.2
    x = block.mos("pmosHV", x, y, 0.5, 1, ["vdd", "ku", "up"], ["ku", "up"]) + 1.2
    x = block.mos("pmosHV", x, y, 8, 0.5, ["vdd", "pu", "gate"], ["up", "vss"]) + 1.2
    x = block.mos("pmosHV", x, y, 1, 8, ["vdd", "permit"], ["ibias"]) + 1.5
    block.tap("ntap1", x, y, "vdd")


# load term, enables, holds, permit sink, clamps and the pull-down pair
def nmos(y):
    x = block.tap("ptap1", -2.5, y, "vss") + 1.5
    x = block.mos("nmosHV", x, y, 0.5, 12, ["dn", "vss", "usink"], ["ilim", "ilim"]) + 1.2
    x = block.tap("ptap1", x, y, "vss") + 1.2
    x = block.mos("nmosHV", x, y, 1, 0.5, ["cp1", "dn"], ["en"]) + 1.2
    x = block.mos("nmosHV", x, y, 1, 0.5, ["usink", "up"], ["en"]) + 1.2
    x = block.mos("nmosHV", x, y, 0.5, 0.5, ["dn", "vss"], ["enb"]) + 1.2
    x = block.mos("nmosHV", x, y, 1, 0.5, ["vss", "cp1"], ["enb"]) + 1.2
    x = block.mos("nmosHV", x, y, 1, 4, ["permit", "vss"], ["ilim"]) + 1.2
    x = block.tap("ptap1", x, y, "vss") + 1.2
    x = block.mos("nmosHV", x, y, 0.5, 1, ["dn", "kd", "vss"], ["dn", "kd"]) + 1.2
    x = block.mos("nmosHV", x, y, 2.5, 0.5, ["vss", "pd"], ["dn"]) + 1.2
    x = block.mos("nmosHV", x, y, 4, 0.5, ["pd", "gate"], ["permit"]) + 1.5
    block.tap("ptap1", x, y, "vss")


# the right end of each mirror row by its base line, for the tie along it
MIRROR_RIGHT = {}


def mirror_row(pattern):
    def place(y):
        strips = ["vss", "vss"]
        gates = ["vss"]
        for unit in pattern:
            strips += [DRAINS[unit], "vss"]
            gates += ["nd", "nd"]
        strips.append("vss")
        gates.append("vss")
        x = block.tap("ptap1", -2.5, y, "vss") + 1.5
        x = block.mos("nmosHV", x, y, 0.5, 8, strips, gates) + 1.5
        MIRROR_RIGHT[y] = block.tap("ptap1", x, y, "vss")
    return place


ROWS = [
    (taps, ["fbgp", "fbgn", "vdd"], ["vdd", "sp1", "sp2", "sn"]),
    (pmos, ["vss", "en", "ku", "up", "ibias"], ["sp1", "cp1", "nd", "sn", "sp2", "up", "vdd", "ku", "pu", "gate",
                                                "permit"]),
    (nmos, ["ilim", "en", "enb", "dn", "kd", "permit"], ["dn", "vss", "usink", "cp1", "up", "permit", "kd", "pd",
                                                           "gate"]),
]
ROWS += [(mirror_row(pattern), ["nd", "vss"], ["vss", "nd", "dn", "usink"]) for pattern in MIRROR]

# keep the nmos rows clear of the nwell
bases = block.stack(ROWS, lambda place: 4 if place is pmos else 1.6)

# a tie along each mirror row, in the gap above its vss track: a row is one diffusion 134 um long between ties
# at its ends, and all N+ Activ must lie within 20 um of a tie (LU.b); metal 1 from the tie under the track,
# with a via every 10 um
TIE = 0.5
for base, row_right in MIRROR_RIGHT.items():
    level = min(level for net, level in block.tracks if net == "vss" and level > base)
    block.place("ptap1", -2.5, level + 0.55, w=f"{row_right + 2.5:g}u", l=f"{TIE:g}u")
    block.box(METAL[1], -2.5 + 0.23, level - 0.3, row_right - 0.23, level + 0.55 + TIE / 2)
    vias = block.tracks[("vss", level)]
    for x in range(math.ceil(min(vias)) + 5, math.floor(max(vias)) - 4, 10):
        block.via(1, x, level)

# one well over both pmos rows
pmos_right = max(x for x, _, side, _ in block.terminals if side == "bottom") + 3
block.box(NWELL, -4, bases[taps] - 2.5, pmos_right, bases[pmos] + 9.5)

right = max(x for xs in block.tracks.values() for x in xs) + 3
block.trunks(right)

# fbgp and fbgn leave at the bottom edge, which faces the amplifier's mirrors
left, bottom, right_edge, top_edge = block.bbox_um()
for net in PORTS:
    trunk, low, high = block.trunk_x[net]
    if net in ("fbgp", "fbgn"):
        block.box(METAL[3], trunk - block.TRACK / 2, bottom, trunk + block.TRACK / 2, low)
        block.port(net, 3, trunk - block.TRACK / 2, bottom, trunk + block.TRACK / 2, bottom + 1.5)
    else:
        block.port(net, 3, trunk - block.TRACK / 2, low - 0.25, trunk + block.TRACK / 2, low + 1.5)

block.cover_thick_oxide()
block.write(sys.argv[1])
