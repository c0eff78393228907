"""Kit set-up shared by the layout scripts: the SG13_dev PCells, layers, labels and views."""

import os
import sys
from pathlib import Path

KLAYOUT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"
sys.path[:0] = [str(KLAYOUT / "python"), str(KLAYOUT / "python" / "pycell4klayout-api" / "source" / "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the library SG13_dev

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


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: common.py LAYOUT.gds VIEW.png")
    write_png(sys.argv[1], sys.argv[2])
