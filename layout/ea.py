import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from common import ACTIV, CONT, GATPOLY, METAL, NWELL, THICKGATEOX, VIA, Block  # noqa: E402

TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)

STRIP = 0.15
STRIP_PITCH = 0.38
PAD = 0.145
TRACK_PITCH = 0.5
ROW_GAP = 1.0
WELL_GAP = 2.4


class Array:
    """One PCell of equal fingers; every strip and every gate has its own net."""

    def __init__(self, kind, width, length, strips, gates, well=None):
        assert len(strips) == len(gates) + 1
        self.kind = kind
        self.width = width
        self.length = length
        self.strips = strips
        self.gates = gates
        self.well = well

    @property
    def fingers(self):
        return len(self.gates)

    @property
    def span(self):
        return self.fingers * (self.length + STRIP_PITCH) + 0.3

    def strip_x(self, index):
        return self.x + STRIP + index * (self.length + STRIP_PITCH)

    def finger_left(self, index):
        return self.x + 0.34 + index * (self.length + STRIP_PITCH)

    def finger_x(self, index):
        return self.finger_left(index) + self.length / 2


def size(value):
    return f"{round(value, 3):g}u"


class Drawing:
    def __init__(self):
        self.block = Block("ea")
        self.stubs = []
        self.active = []

    def box(self, layer, x1, y1, x2, y2):
        self.block.box(layer, x1, y1, x2, y2)

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def via(self, level, x, y, below=PAD, above=PAD):
        # pads run along the stub, so the end enclosure holds in y
        self.square(VIA[level], x, y, 0.095)
        half = 0.105 if level == 1 else 0.1
        self.box(METAL[level], x - half, y - PAD, x + half, y + PAD)
        self.box(METAL[level + 1], x - 0.1, y - below, x + 0.1, y + above)

    def stack(self, x, y, levels):
        # inner pads of a stack are stretched down to their least area
        for level in range(1, levels + 1):
            self.via(level, x, y, below=0.62 if level < levels else PAD)

    def contact(self, x, y):
        self.square(CONT, x, y, 0.08)

    # devices

    def place(self, array, x, edge):
        """Activ from x; edge is its side on the channel."""
        array.x = x
        array.edge = edge
        array.far = edge + array.width if array.kind == "p" else edge - array.width
        kind = "pmosHV" if array.kind == "p" else "nmosHV"
        y = edge if array.kind == "p" else edge - array.width
        self.block.place(kind, x, y, w=size(array.width * array.fingers), l=size(array.length), ng=array.fingers)
        low, high = sorted((edge, array.far))
        self.active.append((x, low, x + array.span, high))

    def wire(self, array, rail, rail_edge):
        side = -1 if array.kind == "p" else 1
        inner = array.edge - side * 0.25

        for index, net in enumerate(array.strips):
            x = array.strip_x(index)
            if net == rail:
                self.box(METAL[1], x - 0.08, array.far, x + 0.08, rail_edge)
            else:
                self.stubs.append((net, x, inner, array.kind))

        groups = []
        for index, net in enumerate(array.gates):
            if groups and groups[-1][0] == net and groups[-1][2] == index - 1:
                groups[-1][2] = index
            else:
                groups.append([net, index, index])
        for net, first, last in groups:
            x1 = array.finger_left(first)
            x2 = array.finger_left(last) + array.length
            x = array.finger_x(first)
            if net == rail:
                # dummies: contacted on the far side and tied to the rail
                base = array.far + (0.14 if array.kind == "p" else -0.14)
                outer = array.far + (0.54 if array.kind == "p" else -0.54)
                centre = array.far + (0.36 if array.kind == "p" else -0.36)
                self.box(GATPOLY, x1, base, x2, outer)
                self.contact(x, centre)
                self.box(METAL[1], x - 0.105, centre, x + 0.105, rail_edge)
                self.box(METAL[1], x - 0.105, centre - PAD, x + 0.105, centre + PAD)
                continue
            base = array.edge + side * 0.14
            outer = array.edge + side * 0.54
            centre = array.edge + side * 0.36
            self.box(GATPOLY, x1, base, x2, outer)
            self.contact(x, centre)
            self.box(METAL[1], x - 0.105, min(centre + side * 0.3, centre - side * 0.16),
                     x + 0.105, max(centre + side * 0.3, centre - side * 0.16))
            self.stubs.append((net, x, centre, array.kind))

    def tap_well(self, array, tap_x):
        # ntap of the array's own well, on its left, stubbed like a strip
        self.block.place("ntap1", tap_x, array.edge, w="1u", l="2u")
        self.box(METAL[1], tap_x + 0.08, array.edge + 0.02, tap_x + 0.92, array.edge + 1.98)
        self.stubs.append((array.well, tap_x + 0.5, array.edge + 0.25, "p"))
        top = array.edge + max(array.width, 2.0)
        self.box(NWELL, tap_x - 0.62, array.edge - 0.62, array.x + array.span + 0.62, top + 0.62)
        self.active.append((tap_x, array.edge, tap_x + 1.0, array.edge + 2.0))

    # channel

    def route(self, order, bottom):
        tracks = {}
        for net, x, y, kind in self.stubs:
            tracks.setdefault(net, []).append((x, y, kind))
        names = [net for net in order if net in tracks] + sorted(net for net in tracks if net not in order)
        self.track_y = {net: bottom + index * TRACK_PITCH for index, net in enumerate(names)}
        self.track_span = {}
        for net, points in tracks.items():
            y = self.track_y[net]
            left = min(x for x, _, _ in points) - PAD
            right = max(x for x, _, _ in points) + PAD
            if right - left < 2.0:
                right = left + 2.0
            self.box(METAL[3], left, y - 0.1, right, y + 0.1)
            self.track_span[net] = (left, right)
            for x, start, kind in points:
                if kind == "cap":
                    self.square(VIA[3], x, y, 0.095)
                elif kind == "p":
                    self.via(1, x, start)
                    self.box(METAL[2], x - 0.1, y - PAD, x + 0.1, start + PAD)
                    self.square(VIA[2], x, y, 0.095)
                else:
                    self.stack(x, start, 3)
                    self.box(METAL[4], x - 0.1, start - PAD, x + 0.1, y + PAD)
                    self.square(VIA[3], x, y, 0.095)
        return bottom + len(names) * TRACK_PITCH


def mirror_array():
    # pairs of fingers share a drain; A xm2a, B xm2b, C xm3a, D xm3, centroids at the middle
    units = {"A": ("na", "fbgp"), "B": ("nb", "fbgn"), "C": ("m3c", "fbgp"), "D": ("eo", "fbgn")}
    strips = ["vdd", "vdd", "vdd"]
    gates = ["vdd", "vdd"]
    for unit in "CDABCDDCBADC":
        drain, gate = units[unit]
        strips += [drain, "vdd"]
        gates += [gate, gate]
    strips += ["vdd", "vdd"]
    gates += ["vdd", "vdd"]
    return Array("p", 8.0, 0.55, strips, gates)


def main(gds):
    drawing = Drawing()

    band = [
        Array("p", 0.5, 4.0, ["zc", "zs"], ["gate"]),  # xmz
        Array("p", 2.0, 0.5, ["zs", "vdd"], ["zw"]),  # xmw
        Array("p", 0.5, 50.0, ["vdd", "zs"], ["ibias"]),  # xmk
        Array("p", 0.5, 10.0, ["vdd", "zw"], ["gate"]),  # xmt
        Array("p", 2.0, 2.0, ["ncas", "vdd", "cp1"], ["ibias", "cp1"]),  # xmbc, xmcp1
        Array("p", 4.0, 2.0, ["ibias", "vdd", "ndio"], ["ibias", "ibias"]),  # xmb0, xmbn
        Array("p", 4.0, 2.0, ["vdd", "lim"], ["ibias"]),  # xmlr
        Array("p", 2.0, 1.0, ["lim", "vdd", "gate", "vdd", "gate", "vdd", "gate"], ["lim"] * 6),  # xmlj, xmlg
        Array("p", 4.0, 0.5, ["vdd", "gate"], ["en"]),  # xpk5
        Array("p", 8.0, 2.0, ["vdd", "gate"], ["ibias"]),  # xmbd
        Array("p", 1.0, 0.5, ["ibias", "vdd", "fbgp"], ["en", "en"]),  # xpk1, xpk2
        Array("p", 1.0, 0.5, ["fbgn", "vdd", "eo"], ["en", "en"]),  # xpk3, xpk4
        Array("p", 3.0, 6.0, ["fbgp", "vdd", "fbgn", "vdd", "fbgp"], ["ibias"] * 4),  # xmbta, xmbtb
        mirror_array(),  # xm2a, xm2b, xm3a, xm3
        Array("p", 8.0, 1.0, ["m3c", "m4d"], ["vcp"]),  # xm3c
    ]
    islands_left = [
        Array("p", 2.0, 2.0, ["cp1", "vcp"], ["vcp"], well="cp1"),  # xmcp2
        Array("p", 10.0, 0.5, ["gate", "dsink", "gate", "dsink", "gate"], ["eo"] * 4, well="gate"),  # xmd
    ]
    islands_right = [
        Array("p", 20.0, 1.0, ["da", "na"], ["vrefp"], well="na"),  # xm1a
        Array("p", 20.0, 1.0, ["nb", "db"], ["fb"], well="nb"),  # xm1b
        Array("p", 20.0, 1.0, ["db", "nb"], ["fb"], well="nb"),
        Array("p", 20.0, 1.0, ["na", "da"], ["vrefp"], well="na"),
    ]
    nrow = [
        Array("n", 2.0, 4.0, ["vss", "vcp"], ["ndio"]),  # xmcs
        Array("n", 1.0, 16.0, ["vss", "ncas"], ["ncas"]),  # xmnc
        Array("n", 4.0, 4.0, ["vss", "ndio"], ["ndio"]),  # xmnd
        Array("n", 0.5, 4.0, ["vss", "zw"], ["ndio"]),  # xmts
        Array("n", 1.0, 0.5, ["ndio", "vss", "ncas"], ["enb", "enb"]),  # xpk6, xpk7
        Array("n", 4.0, 1.0, ["vss", "lim"], ["ilim"]),  # xmls
        Array("n", 10.0, 1.0, ["vss", "ilim", "vss", "ilim", "vss", "ilim"], ["ilim"] * 5),  # xmld
        Array("n", 8.0, 1.0, ["fold", "ilim", "fold", "ilim"], ["ilim"] * 3),  # xmlx
        Array("n", 10.0, 0.5, ["vss", "fold", "vss"], ["vout"] * 2),  # xmlf
        Array("n", 10.0, 4.0, ["vss", "dsink", "vss"], ["ndio"] * 2),  # xmdl
        Array("n", 8.0, 1.0, ["m6s", "eo", "m6s"], ["ncas"] * 2),  # xm6
        Array("n", 4.0, 4.0, ["m4d", "vss", "m6s", "vss", "m4d"], ["m4d"] * 4),  # xm4 outside, xm4a inside
        Array("n", 10.0, 1.0, ["fbgp", "da"], ["ncas"]),  # xm5a
        Array("n", 10.0, 1.0, ["fbgn", "db"], ["ncas"]),  # xm5b
        Array("n", 12.0, 16.0, ["da", "vss", "db", "vss", "da"], ["ndio"] * 4),  # xmnsa outside, xmnsb inside
    ]

    # rows about a channel; y of the rows is fixed once the track count is known
    # tracks from the nmos side up; the quiet bias nets part the high-impedance ones, and the nets
    # mostly on the pmos row sit at the top, so that their stubs stay short
    # zc lies between eo and zs, which xcz and xmz tie it to anyway
    order = ["m6s", "fold", "vout", "ilim", "enb", "ndio", "zw", "m4d", "ncas", "dsink", "lim", "vcp", "da", "cp1",
             "db", "vrefp", "na", "fb", "nb", "fbgp", "ibias", "fbgn", "en", "zs", "zc", "eo", "m3c", "gate"]
    nets = set(order)
    channel_bottom = 1.0
    edge_n = 0.0
    tracks = len(nets)
    edge_p = channel_bottom + tracks * TRACK_PITCH + 0.9

    x = 0.0
    for array in islands_left:
        tap_x = x + 0.62
        x = tap_x + 1.8
        drawing.place(array, x, edge_p)
        x += array.span + 0.62 + WELL_GAP
    band_left = x
    x += 0.62
    for array in band:
        drawing.place(array, x, edge_p)
        x += array.span + ROW_GAP
    band_right = x - ROW_GAP + 0.62
    x = band_right + WELL_GAP
    for array in islands_right:
        tap_x = x + 0.62
        x = tap_x + 1.8
        drawing.place(array, x, edge_p)
        x += array.span + 0.62 + WELL_GAP
    resistor_x = x + 1.0

    x = 0.0
    for array in nrow:
        drawing.place(array, x, edge_n)
        x += array.span + ROW_GAP
    nrow_right = x - ROW_GAP

    # rails with their taps
    band_height = max(array.width for array in band)
    rail_p = edge_p + band_height + 1.2
    nrow_depth = max(array.width for array in nrow)
    rail_n = edge_n - nrow_depth - 1.2
    for array in band:
        drawing.wire(array, "vdd", rail_p)
    for array in islands_left + islands_right:
        drawing.wire(array, "vdd", rail_p)
        drawing.tap_well(array, array.x - 1.8)
    for array in nrow:
        drawing.wire(array, "vss", rail_n)

    drawing.block.place("ntap1", band_left + 0.62, rail_p, w=size(band_right - band_left - 1.24), l="1u")
    drawing.box(METAL[1], band_left + 0.62, rail_p, band_right - 0.62, rail_p + 1.0)
    drawing.box(NWELL, band_left, edge_p - 0.62, band_right, rail_p + 1.62)
    drawing.block.place("ptap1", 0.0, rail_n - 1.0, w=size(nrow_right), l="1u")
    drawing.box(METAL[1], 0.0, rail_n - 1.0, nrow_right, rail_n)
    drawing.active.append((band_left, edge_p, band_right, rail_p + 1.0))
    drawing.active.append((0.0, rail_n - 1.0, nrow_right, rail_n))

    # rd, five units in a serpentine, na at the first and nb at the last
    units = 5
    pitch = 2.0
    length = 37.8
    right = resistor_x + length + 0.43
    for index in range(units):
        y = edge_p + index * pitch
        drawing.block.place("rppd", right, y, rotation=90, w="1u", l=size(length))
    head_left = right - length - 0.28
    head_right = right + 0.28
    for index in range(units - 1):
        x = head_right if index % 2 == 0 else head_left
        drawing.box(METAL[1], x - 0.15, edge_p + index * pitch + 0.02, x + 0.15, edge_p + (index + 1) * pitch + 0.98)
    drawing.stubs.append(("na", head_left, edge_p + 0.5, "p"))
    drawing.stubs.append(("nb", head_right, edge_p + (units - 1) * pitch + 0.5, "p"))

    # node capacitor over the vdd rail, top plate on eo
    nstub_x = [x for net, x, y, kind in drawing.stubs if kind == "n"]
    mirror = band[-2]
    cap_x = mirror.x + 2.0
    while any(abs(cap_x + 4.5 - x) < 0.6 for x in nstub_x):
        cap_x += 0.2
    cap_y = rail_p + 3.0
    drawing.block.place("cmim", cap_x, cap_y, w="3u", l="3u")
    drawing.box(METAL[5], cap_x + 0.9, rail_p + 0.2, cap_x + 2.1, cap_y)
    drawing.stack(cap_x + 1.5, rail_p + 0.75, 4)
    drawing.box(TOPMETAL1, cap_x + 0.24, cap_y + 0.24, cap_x + 6.0, cap_y + 2.76)
    tv_x = cap_x + 4.5
    tv_y = cap_y + 1.5
    drawing.square(TOPVIA1, tv_x, tv_y, 0.21)
    drawing.square(METAL[5], tv_x, tv_y, 0.31)
    drawing.via(4, tv_x, tv_y)
    drawing.stubs.append(("eo", tv_x, tv_y, "cap"))

    # xcz beside the block, so that no wire under its plate couples into zc
    plate_right = -3.5
    zero_x = plate_right + 0.6
    node_x = plate_right + 2.1
    drawing.stubs.append(("zc", zero_x, None, "cap"))
    drawing.stubs.append(("eo", node_x, None, "cap"))

    top = drawing.route(order, channel_bottom)
    assert top <= edge_p - 0.9, (top, edge_p)

    # the capacitor's stub comes down in metal4, where no nmos stub runs
    y = drawing.track_y["eo"]
    drawing.box(METAL[4], tv_x - 0.1, y - PAD, tv_x + 0.1, tv_y + PAD)

    # bottom plate on zc, which xmz holds at heavy load, because on eo its substrate
    # capacitance would load the high-impedance node at every load
    drawing.block.place("cmim", plate_right - 70.6, rail_n - 1.3, w="70u", l="70u")
    y = drawing.track_y["zc"]
    drawing.box(METAL[5], plate_right - 0.5, y - 0.3, zero_x + 0.3, y + 0.3)
    drawing.square(VIA[4], zero_x, y, 0.095)
    drawing.box(METAL[4], zero_x - 0.1, y - 0.4, zero_x + 0.1, y + 0.4)
    y = drawing.track_y["eo"]
    drawing.box(TOPMETAL1, plate_right - 1.5, y - 1.0, node_x + 1.0, y + 1.0)
    drawing.square(TOPVIA1, node_x, y, 0.21)
    drawing.square(METAL[5], node_x, y, 0.31)
    drawing.square(VIA[4], node_x, y, 0.095)
    drawing.box(METAL[4], node_x - 0.1, y - 0.4, node_x + 0.1, y + 0.4)

    # one thick-oxide region over every device and tap
    left = min(box[0] for box in drawing.active) - 0.9
    bottom = min(box[1] for box in drawing.active) - 0.9
    right_edge = max(max(box[2] for box in drawing.active), right + 0.5) + 0.9
    top_edge = max(box[3] for box in drawing.active) + 0.9
    drawing.box(THICKGATEOX, left, bottom, right_edge, top_edge)

    # ports
    for net in ("vrefp", "fb", "gate", "ibias", "en", "enb", "fbgp", "fbgn", "ilim", "vout"):
        x1, _ = drawing.track_span[net]
        y = drawing.track_y[net]
        drawing.block.port(net, 3, x1, y - 0.1, x1 + 1.0, y + 0.1)
    drawing.block.port("vdd", 1, band_left + 0.62, rail_p, band_left + 2.62, rail_p + 1.0)
    drawing.block.port("vss", 1, 0.0, rail_n - 1.0, 2.0, rail_n)
    # every inner net of the channel carries its name, so benches find the devices by their nets
    ports = {"vdd", "vss", "vrefp", "fb", "gate", "ibias", "en", "enb", "fbgp", "fbgn", "ilim", "vout"}
    for net in sorted(set(drawing.track_span) - ports):
        x1, _ = drawing.track_span[net]
        drawing.block.net_label(net, 3, x1 + 0.3, drawing.track_y[net])

    drawing.block.write(gds)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: ea.py LAYOUT.gds")
    main(sys.argv[1])
