"""Layout of the trim divider (divider)."""

import sys

from common import GATE_SPACE, METAL, VIA, Block, place_mos, place_tap

STUB = 0.29
CUT = 0.19
TRACK = 0.4
PITCH = 0.8
PORTS = ["vout", "fb", "vss", "t0", "t0b", "t1", "t1b", "t2", "t2b", "t3", "t3b"]

UPPER_LENGTH = 56.23
LOWER_LENGTH = 56.345
STEP_LENGTHS = [3.835, 3.800, 3.765, 3.730, 3.695, 3.665, 3.630, 3.600,
                3.565, 3.535, 3.505, 3.475, 3.440, 3.410, 3.380]
UNIT_PITCH = 2.0
STEP_PITCH = 3.0

block = Block("divider")
terminals = []
tracks = {}


def mos(x, y, strips, gates):
    """One nmosHV PCell of minimum switches."""
    return place_mos(block, terminals, "nmosHV", x, y, 0.3, 0.45, strips, gates)


def resistor(x, y, width, length, bottom, top):
    """A straight rppd standing on y, its heads stubbed down and up."""
    block.place("rppd", x, y, w=f"{width:g}u", l=f"{length:g}u")
    terminals.append((x + width / 2, y - 0.38, "bottom", bottom))
    terminals.append((x + width / 2, y + length + 0.18, "top", top))


def tap(x, y, net):
    return place_tap(block, terminals, "ptap1", x, y, net)


def via(number, x, y):
    block.box(VIA[number], x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)


def levels(placed, side, trunked):
    """Track index of every net on one side; nets that stay on their track share one where they do not overlap."""
    spans = {}
    for x, _, where, net in placed:
        if where == side:
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
    ends = []
    index = {}
    for net in sorted(spans, key=lambda net: (net not in trunked, spans[net][0], net)):
        low, high = spans[net]
        high = float("inf") if net in trunked else high
        for number, end in enumerate(ends):
            if end < low - 1.0:
                ends[number] = high
                index[net] = number
                break
        else:
            index[net] = len(ends)
            ends.append(high)
    return index, len(ends)


def row(y, place, trunked):
    """Devices on one base line, gate and upper head tracks above, the other tracks below, each stub ending on a via."""
    start = len(terminals)
    place(y)
    placed = terminals[start:]
    top = max([t[1] for t in placed if t[2] == "top"], default=y)
    above, _ = levels(placed, "top", trunked)
    below, count = levels(placed, "bottom", trunked)
    assert count <= depth[place], (place.__name__, count)
    for x, edge, side, net in placed:
        if side == "bottom":
            level = y - 1.2 - PITCH * below[net]
            block.box(METAL[1], x - STUB / 2, level - 0.145, x + STUB / 2, edge + 0.1)
        else:
            level = top + 0.9 + PITCH * above[net]
            block.box(METAL[1], x - STUB / 2, edge, x + STUB / 2, level + 0.145)
        via(1, x, level)
        tracks.setdefault((net, level), []).append(x)
    return top + 0.9 + PITCH * (max(above.values(), default=0))


def unit_x(position):
    """Left edge of a unit; the tap steps fill the gap between positions 7 and 8."""
    return position * UNIT_PITCH + (len(STEP_LENGTHS) * STEP_PITCH if position >= 8 else 0.0)


# switch tree in order of the tree, so that each inner node stays between its two switches,
# centred under the tap steps
def switches(y):
    nodes = {1: "pair", 2: "quad", 3: "octet"}
    width = 15 * (2 * 0.45 + GATE_SPACE + 0.68 + 1.2) + 5 * 2.2 + 1.5
    x = tap((unit_x(-1) + unit_x(16) + 1) / 2 - width / 2, y, "vss") + 1.5
    order = []

    def visit(level, index):
        if level > 0:
            visit(level - 1, 2 * index)
        order.append((level, index))
        if level > 0:
            visit(level - 1, 2 * index + 1)

    visit(3, 0)
    for count, (level, index) in enumerate(order):
        below = (lambda number: f"tap{number}") if level == 0 else (lambda number: f"{nodes[level]}{number}")
        common = "fb" if level == 3 else f"{nodes[level + 1]}{index}"
        x = mos(x, y, [below(2 * index), common, below(2 * index + 1)], [f"t{level}b", f"t{level}"]) + 1.2
        if count % 5 == 4:
            x = tap(x, y, "vss") + 1.2
    tap(x, y, "vss")


# the string: upper and lower units interleaved about the tap steps, a dummy at each end
def string(y):
    upper = [0, 3, 4, 7, 8, 11, 12, 15]
    lower = [1, 2, 5, 6, 9, 10, 13, 14]
    resistor(unit_x(-1), y, 1, UPPER_LENGTH, "vss", "vss")
    resistor(unit_x(16), y, 1, UPPER_LENGTH, "vss", "vss")

    # units alternate their ends, so each link lies along one edge of the row
    for name, positions, length, first, last in (("upper", upper, UPPER_LENGTH, "vout", "tap0"),
                                                 ("lower", lower, LOWER_LENGTH, "tap15", "vss")):
        nodes = [first] + [f"{name}{number}" for number in range(1, 8)] + [last]
        for number, position in enumerate(positions):
            high, low = nodes[number], nodes[number + 1]
            if number % 2:
                high, low = low, high
            resistor(unit_x(position), y, 1, length, low, high)

    left = unit_x(7) + UNIT_PITCH
    for number, length in enumerate(STEP_LENGTHS):
        high, low = f"tap{number}", f"tap{number + 1}"
        if number % 2:
            high, low = low, high
        resistor(left + number * STEP_PITCH, y, 2, length, low, high)


TRUNKED = set(PORTS) | {f"tap{number}" for number in range(16)}
ROWS = [switches, string]
depth = {switches: 21, string: 11}

y = 0
for place in ROWS:
    y += 1.2 + PITCH * (depth[place] - 1)
    top = row(y, place, TRUNKED)
    y = top + 1.6

# trunks on metal 3 at the right, one per net, joining its tracks
right = max(x for xs in tracks.values() for x in xs) + 3
nets = sorted({net for net, _ in tracks if net in TRUNKED}, key=lambda net: (net not in PORTS, net))
for index, net in enumerate(nets):
    levels_of_net = sorted(level for (name, level) in tracks if name == net)
    trunk = right + index * PITCH
    for level in levels_of_net:
        block.box(METAL[2], min(tracks[(net, level)]) - 0.25, level - TRACK / 2, trunk + 0.25, level + TRACK / 2)
        via(2, trunk, level)
    block.box(METAL[3], trunk - TRACK / 2, levels_of_net[0] - 0.25, trunk + TRACK / 2, levels_of_net[-1] + 0.25)
    if net in PORTS:
        block.port(net, 3, trunk - TRACK / 2, levels_of_net[0] - 0.25, trunk + TRACK / 2, levels_of_net[0] + 1.5)
for (net, level), xs in tracks.items():
    if net not in TRUNKED:
        block.box(METAL[2], min(xs) - 0.25, level - TRACK / 2, max(xs) + 0.25, level + TRACK / 2)

block.label_inner_nets(tracks, PORTS)

# thick oxide over everything
block.cover_thick_oxide()
block.write(sys.argv[1])
