"""Kit set-up shared by the layout scripts: the SG13_dev PCells, layers, labels and views."""

import os
import shutil
import sys
import tempfile
from pathlib import Path

KLAYOUT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"
sys.path[:0] = [str(KLAYOUT / "python"), str(KLAYOUT / "python" / "pycell4klayout-api" / "source" / "python")]

import klayout.db as db  # noqa: E402

# the kit's PCell library writes and removes its preprocessed modules under fixed names in the temporary
# folder, so layouts built at the same time (the planted faults) removed each other's; each build has its own
tempfile.tempdir = tempfile.mkdtemp(prefix="pycells-")
import sg13g2_pycell_lib  # noqa: E402,F401  registers the library SG13_dev
shutil.rmtree(tempfile.tempdir, ignore_errors=True)
tempfile.tempdir = None

# layer, datatype
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
THICKGATEOX = (44, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
PIN = {1: (8, 2), 2: (10, 2), 3: (30, 2), 4: (50, 2), 5: (67, 2)}
TEXT = {1: (8, 25), 2: (10, 25), 3: (30, 25), 4: (50, 25), 5: (67, 25)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}


def um(value):
    return int(round(value * 1000))


class Block:
    """One top cell drawn in um, with the kit's PCells as subcells."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self._pcells = {}

    def layer(self, spec):
        return self.layout.layer(*spec)

    def pcell(self, kind, **parameters):
        # one variant per parameter set; the PCells take their values as strings
        key = (kind, tuple(sorted(parameters.items())))
        if key not in self._pcells:
            cell = self.layout.create_cell(kind, "SG13_dev", {name: str(value) for name, value in parameters.items()})
            if cell is None:
                raise ValueError(f"SG13_dev has no PCell {kind}")
            self._pcells[key] = cell
        return self._pcells[key]

    def place(self, kind, x, y, mirror=False, rotation=0, **parameters):
        cell = self.pcell(kind, **parameters)
        trans = db.Trans(rotation // 90, mirror, um(x), um(y))
        self.top.insert(db.CellInstArray(cell.cell_index(), trans))
        return cell.bbox().transformed(trans)

    def box(self, spec, x1, y1, x2, y2):
        self.top.shapes(self.layer(spec)).insert(db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))

    def path(self, spec, width, *points):
        shape = db.Path([db.Point(um(x), um(y)) for x, y in points], um(width), um(width / 2), um(width / 2))
        self.top.shapes(self.layer(spec)).insert(shape)

    def text(self, spec, name, x, y):
        self.top.shapes(self.layer(spec)).insert(db.Text(name, db.Trans(um(x), um(y))))

    def port(self, name, metal, x1, y1, x2, y2):
        """A pin shape and its label on the metal below it, in the top cell."""
        self.box(METAL[metal], x1, y1, x2, y2)
        self.box(PIN[metal], x1, y1, x2, y2)
        self.text(PIN[metal], name, (x1 + x2) / 2, (y1 + y2) / 2)
        self.text(TEXT[metal], name, (x1 + x2) / 2, (y1 + y2) / 2)

    def net_label(self, name, metal, x, y):
        """A text label only, which names an inner net without making it a port."""
        self.text(TEXT[metal], name, x, y)

    def cover_thick_oxide(self):
        """ThickGateOx over the whole block, 0.5 um beyond its shapes; returns the box of the shapes."""
        left, bottom, right, top = self.bbox_um()
        self.box(THICKGATEOX, left - 0.5, bottom - 0.5, right + 0.5, top + 0.5)
        return left, bottom, right, top

    def label_inner_nets(self, tracks, ports):
        """A Metal2 label on the lowest track of every net that is not a port, for probes and for reading the
        extraction."""
        for (net, level), xs in sorted(tracks.items()):
            if net not in ports and level == min(other for name, other in tracks if name == net):
                self.net_label(net, 2, min(xs), level)

    def bbox_um(self):
        box = self.top.bbox()
        return box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000

    def write(self, gds):
        Path(gds).parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(gds))


def write_png(gds, png, width=900, height=700):
    """A view of the layout with the kit's layer colours, for the datasheet."""
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(KLAYOUT / "tech" / "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)



GATE_SPACE = 0.38


def place_mos(block, terminals, kind, x, y, finger, length, strips, gates):
    """A PCell of len(gates) fingers with a contact on top of every gate; its terminals are appended as
    (x, edge, side, net), and the x after it is returned."""
    fingers = len(gates)
    assert len(strips) == fingers + 1
    block.place(kind, x, y, w=f"{round(finger * fingers, 3):g}u", l=f"{length:g}u", ng=fingers)
    step = length + GATE_SPACE
    for index, net in enumerate(strips):
        terminals.append((x + 0.15 + index * step, y, "bottom", net))
    for index, net in enumerate(gates):
        left = x + 0.34 + index * step
        middle = left + length / 2
        top = y + finger
        block.box(GATPOLY, left, top, left + length, top + 0.53)
        block.box(CONT, middle - 0.08, top + 0.30, middle + 0.08, top + 0.46)
        block.box(METAL[1], middle - 0.13, top + 0.25, middle + 0.13, top + 0.51)
        terminals.append((middle, top + 0.38, "top", net))
    return x + fingers * length + (fingers - 1) * GATE_SPACE + 0.68


def place_row(block, terminals, tracks, y, place, top_nets, bottom_nets, pitch=0.8, top_gap=0.9, bottom_gap=1.2,
              stub=0.29, cut=0.19):
    """Devices placed on one base line by place(y), a Metal2 track above them for each of top_nets and below for
    each of bottom_nets, and a Metal1 stub from every terminal to a Via1 on its track; tracks gathers the x of
    every via by (net, level). Returns the level of the top track."""
    start = len(terminals)
    place(y)
    placed = terminals[start:]
    top = max([t[1] for t in placed if t[2] == "top"], default=y)
    levels = {"top": {net: top + top_gap + pitch * index for index, net in enumerate(top_nets)},
              "bottom": {net: y - bottom_gap - pitch * index for index, net in enumerate(bottom_nets)}}
    for x, edge, side, net in placed:
        level = levels[side][net]
        if side == "bottom":
            block.box(METAL[1], x - stub / 2, level - 0.145, x + stub / 2, edge + 0.1)
        else:
            block.box(METAL[1], x - stub / 2, edge, x + stub / 2, level + 0.145)
        block.box(VIA[1], x - cut / 2, level - cut / 2, x + cut / 2, level + cut / 2)
        tracks.setdefault((net, level), []).append(x)
    return top + top_gap + pitch * (len(top_nets) - 1)


def place_tap(block, terminals, kind, x, y, net):
    """A 1 by 1 um tap, its terminal appended; returns the x after it."""
    block.place(kind, x, y, w="1u", l="1u")
    terminals.append((x + 0.5, y + 0.1, "bottom", net))
    return x + 1


class Rows(Block):
    """Devices in rows, as layout/refctl.py draws them: every terminal has a metal 1 stub to a metal 2 track above
    or below its row, and metal 3 trunks at the right join the tracks of each net."""

    STUB = 0.29
    CUT = 0.19
    TRACK = 0.4
    PITCH = 0.8

    def __init__(self, name, ports):
        super().__init__(name)
        self.ports = ports
        self.terminals = []
        self.tracks = {}
        self.trunk_x = {}

    def terminal(self, x, edge, side, net):
        self.terminals.append((x, edge, side, net))

    def mos(self, kind, x, y, finger, length, strips, gates):
        """A PCell of len(gates) fingers with a contact on top of every gate; returns the x after it."""
        return place_mos(self, self.terminals, kind, x, y, finger, length, strips, gates)

    def tap(self, kind, x, y, net):
        return place_tap(self, self.terminals, kind, x, y, net)

    def stack(self, rows, clearance):
        """Rows of (place, top nets, bottom nets) upward from y = 0, each clearance(place) above the last one's
        top track; returns the base line of each row."""
        y = 0
        bases = {}
        for place, top_nets, bottom_nets in rows:
            y += 1.2 + self.PITCH * (len(bottom_nets) - 1)
            bases[place] = y
            top = self.row(y, place, top_nets, bottom_nets)
            y = top + clearance(place)
        return bases

    def via(self, number, x, y):
        half = self.CUT / 2
        self.box(VIA[number], x - half, y - half, x + half, y + half)

    def row(self, y, place, top_nets, bottom_nets):
        """Devices on one base line, gate tracks above them and the other tracks below; returns the top track."""
        return place_row(self, self.terminals, self.tracks, y, place, top_nets, bottom_nets, self.PITCH,
                         stub=self.STUB, cut=self.CUT)

    def trunks(self, right):
        """Metal 3 trunks from x = right, ports first; a net on one track keeps it alone."""
        nets = sorted({net for net, _ in self.tracks}, key=lambda net: (net not in self.ports, net))
        for index, net in enumerate(nets):
            levels = sorted(level for (name, level) in self.tracks if name == net)
            trunk = right + index * self.PITCH
            if len(levels) > 1 or net in self.ports:
                for level in levels:
                    self.box(METAL[2], min(self.tracks[(net, level)]) - 0.25, level - self.TRACK / 2,
                             trunk + 0.25, level + self.TRACK / 2)
                    self.via(2, trunk, level)
                self.box(METAL[3], trunk - self.TRACK / 2, levels[0] - 0.25, trunk + self.TRACK / 2, levels[-1] + 0.25)
                self.trunk_x[net] = (trunk, levels[0], levels[-1])
            else:
                xs = self.tracks[(net, levels[0])]
                self.box(METAL[2], min(xs) - 0.25, levels[0] - self.TRACK / 2, max(xs) + 0.25, levels[0] + self.TRACK / 2)
            if net not in self.ports:
                self.net_label(net, 2, min(self.tracks[(net, levels[0])]), levels[0])
        return right + len(nets) * self.PITCH


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: common.py LAYOUT.gds VIEW.png")
    write_png(sys.argv[1], sys.argv[2])
