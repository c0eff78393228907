"""Layout of the pass device (pass)."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from common import CONT, GATPOLY, METAL, NWELL, PSD, THICKGATEOX, VIA, Block  # noqa: E402

TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
TOPMETAL1_PIN = (126, 2)
TOPMETAL1_TEXT = (126, 25)

FINGER = 1.5
LENGTH = 0.45
PITCH = LENGTH + 0.38
ROWS = 25
FINGERS = 40
ROW_PITCH = 4.6
BREAK = 0.3
SENSE_ROWS = {13: "isen", 11: "ilim"}
CENTRE = 0.0

# straps for the wake inrush at 85 C, 54.9 mA (wake_inrush at ff_hot in the CI run of commit b10c07f,
# schematic), and 61 mA in brackets, against the DC current densities of the kit's tech LEF, which are
# averages and so hold a peak with room to spare. A row carries 1/25
# of the current, 2.20 mA (2.44 mA), and a strip two fingers' share, 110 uA (122 uA).
#   metal1 strips and stubs, 0.28 um at 1 mA/um: 0.28 mA, 2.5 (2.3) times a strip's current
#   via1, two cuts a strip at 0.4 mA: 0.8 mA, 7.3 (6.6) times
#   metal2 row straps, 2 um at 2 mA/um: 4 mA, 1.82 (1.64) times a row's current
#   via2 to via4 at each row end, 24 cuts at 0.4 mA: 9.6 mA, 4.4 (3.9) times
#   topvia1 at each row end, 6 cuts at 1.4 mA: 8.4 mA, 3.8 (3.4) times
#   topmetal1 trunks, 6 um at 15 mA/um: 90 mA, 1.64 (1.48) times the whole current
# vdd enters the row straps at the left and vout leaves them at the right, with the vdd pin at the top
# and the vout pin at the bottom, so every finger sees about the same length of strap.

# strap resistance, estimated by hand from the kit's sheet and cut resistances (topmetal1 0.021,
# metal2 0.103, metal1 0.135 ohm/sq; topvia1 4, via1 to via4 20, contact 22 ohm a cut), because the
# extraction carries capacitance only. From either pin to the far fingers (bottom row right for vdd,
# top row left for vout): trunk 0.40 ohm, row-end vias 3.2 ohm, row strap 2.3 ohm, shared by a row,
# and a strip's vias, stub and contacts 16 ohm, shared by two fingers. The far fingers then lie
# 23 mV (25.7 mV) below the vdd pin at the inrush and 4.2 mV at 10 mA, and as far above the vout pin.
# At 10 mA the ilim finger's source lies 0.28 mV and the isen finger's 0.12 mV below the mean of the
# pass fingers' sources, which at a finger's gm/Id of 4.4 to 5.1 /V raises the ratios by about 0.13%
# and 0.06% (gm/Id from signoff sim signoff/pass.toml ratio on commit 4c3a188, extracted layout).


class Drawing:
    def __init__(self):
        self.block = Block("pass")
        self.rows = []

    def box(self, layer, x1, y1, x2, y2):
        self.block.box(layer, x1, y1, x2, y2)

    def cut(self, level, x, y):
        self.box(VIA[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def cuts(self, level, x1, y1, x2, y2, size=0.19, space=0.29):
        """An array of cuts centred in a box; layer level is a VIA number or TOPVIA1."""
        layer = VIA[level] if isinstance(level, int) else level
        pitch = size + space
        columns = int((x2 - x1 - size) / pitch) + 1
        rows = int((y2 - y1 - size) / pitch) + 1
        left = (x1 + x2) / 2 - ((columns - 1) * pitch + size) / 2
        bottom = (y1 + y2) / 2 - ((rows - 1) * pitch + size) / 2
        for column in range(columns):
            for row in range(rows):
                x = left + column * pitch
                y = bottom + row * pitch
                self.box(layer, x, y, x + size, y + size)
        return columns * rows

    def island(self, x, y, strips):
        """One PCell of len(strips) - 1 fingers, its strips widened; returns the strips' x and the right edge."""
        fingers = len(strips) - 1
        self.block.place("pmosHV", x, y, w=f"{FINGER * fingers:g}u", l=f"{LENGTH:g}u", ng=fingers)
        placed = []
        for index, net in enumerate(strips):
            middle = x + 0.15 + index * PITCH
            self.box(METAL[1], middle - 0.14, y, middle + 0.14, y + FINGER)
            placed.append((middle, net))
        gates = [x + 0.34 + index * PITCH for index in range(fingers)]
        for left in gates:
            centre = left + LENGTH / 2
            self.box(GATPOLY, left, y + FINGER, left + LENGTH, y + FINGER + 0.53)
            self.box(CONT, centre - 0.08, y + FINGER + 0.30, centre + 0.08, y + FINGER + 0.46)
        return placed, x + fingers * PITCH + 0.3

    def row(self, index, y):
        """Strips alternate vdd and vout from the left."""
        # a sense finger and the pass finger either side of it are drawn alone, source on the left,
        # so that all three have the same orientation and the same diffusion ends
        if index in SENSE_ROWS:
            half = FINGERS // 2 - 1
            groups = [self.alternating(half), ["vdd", "vout"], ["vdd", SENSE_ROWS[index]], ["vdd", "vout"],
                      self.alternating(half)]
        else:
            groups = [self.alternating(FINGERS)]
        width = sum((len(strips) - 1) * PITCH + 0.3 for strips in groups) + BREAK * (len(groups) - 1)
        x = CENTRE - width / 2
        strips = []
        for group in groups:
            placed, right = self.island(x, y, group)
            strips += placed
            x = right + BREAK
        self.rows.append((index, y, strips, CENTRE - width / 2, CENTRE + width / 2))

    @staticmethod
    def alternating(fingers):
        return [("vdd", "vout")[index % 2] for index in range(fingers + 1)]


def main(gds):
    drawing = Drawing()
    block = drawing.block
    for index in range(ROWS):
        drawing.row(index, index * ROW_PITCH)

    left = min(row[3] for row in drawing.rows)
    right = max(row[4] for row in drawing.rows)
    bottom_row = drawing.rows[0][1]
    top_row = drawing.rows[-1][1]

    # gate trunks on metal1 at both sides, joined over the top on metal2
    gate_left = left - 1.6
    gate_right = right + 1.6
    gate_bar = top_row + FINGER + 1.4
    for x in (gate_left, gate_right):
        drawing.box(METAL[1], x - 0.25, bottom_row + FINGER + 0.25, x + 0.25, gate_bar + 0.3)
        drawing.cut(1, x, gate_bar)
    drawing.box(METAL[2], gate_left - 0.3, gate_bar - 0.3, gate_right + 0.3, gate_bar + 0.3)

    # rows: gate bus, strip vias, straps and the well tie under each row
    ring_left = gate_left - 2.2
    ring_right = gate_right + 2.2
    stack_left = ring_left - 4.5
    stack_right = ring_right + 4.5
    for index, y, strips, row_left, row_right in drawing.rows:
        gate_y = y + FINGER + 0.38
        drawing.box(METAL[1], gate_left - 0.3, gate_y - 0.13, gate_right + 0.3, gate_y + 0.13)

        # well tie under the row, which also joins the source stubs
        tie_top = y - 0.7
        block.place("ntap1", left - 0.5, tie_top - 1.0, w=f"{right - left + 1.0:.3f}u", l="1u")

        vout_low, vout_high = y - 0.55, y + 1.45
        vdd_low, vdd_high = y - 2.85, y - 0.85
        sense_x = None
        for x, net in strips:
            if net == "vout":
                drawing.cut(1, x, y + 0.45)
                drawing.cut(1, x, y + 1.05)
            elif net == "vdd":
                drawing.box(METAL[1], x - 0.14, tie_top - 0.1, x + 0.14, y)
                drawing.cut(1, x, y - 1.0)
                drawing.cut(1, x, y - 1.45)
            else:
                sense_x = x
                drawing.cut(1, x, y + 1.2)
                drawing.box(METAL[2], x - 0.25, y + 1.05, x + 0.25, y + 1.35)
                drawing.cut(2, x, y + 1.2)
                if net == "isen":
                    drawing.box(METAL[3], x - 0.2, y + 1.0, x + 0.2, gate_bar + 3.0)
                    sense_top = (x, gate_bar + 3.0)
                else:
                    drawing.box(METAL[3], x - 0.2, bottom_row - 6.0, x + 0.2, y + 1.4)
                    sense_bottom = (x, bottom_row - 6.0)

        # the vout strap leaves room for the sense drain's pad
        if sense_x is None:
            drawing.box(METAL[2], row_left, vout_low, stack_right + 1.6, vout_high)
        else:
            drawing.box(METAL[2], row_left, vout_low, stack_right + 1.6, y + 0.75)
            drawing.box(METAL[2], row_left, y + 0.75, sense_x - 0.55, vout_high)
            drawing.box(METAL[2], sense_x + 0.55, y + 0.75, stack_right + 1.6, vout_high)
        drawing.box(METAL[2], stack_left - 1.6, vdd_low, row_right, vdd_high)

        # stacks from the straps up to the trunks
        for x, low, high in ((stack_left, vdd_low, vdd_high), (stack_right, vout_low, vout_high)):
            for level in (2, 3, 4):
                drawing.box(METAL[level + 1], x - 1.55, low, x + 1.55, high)
                drawing.cuts(level, x - 1.55 + 0.1, low + 0.1, x + 1.55 - 0.1, high - 0.1)
            drawing.cuts(TOPVIA1, x - 1.05, low + 0.25, x + 1.05, high - 0.25, size=0.42, space=0.42)

    # one well over the rows and their ties
    well_bottom = bottom_row - 1.7 - 0.62
    well_top = top_row + FINGER + 0.62
    drawing.box(NWELL, left - 1.12, well_bottom, right + 1.12, well_top)

    # substrate ring on vss around the well
    ring_bottom = well_bottom - 2.0
    ring_top = gate_bar + 1.4
    block.place("ptap1", ring_left - 1.0, ring_bottom - 1.0, w=f"{ring_right - ring_left + 2:.3f}u", l="1u")
    block.place("ptap1", ring_left - 1.0, ring_top, w=f"{ring_right - ring_left + 2:.3f}u", l="1u")
    for x in (ring_left - 1.0, ring_right):
        block.place("ptap1", x, ring_bottom + 0.3, w="1u", l=f"{ring_top - ring_bottom - 0.6:.3f}u")
        drawing.box(METAL[1], x + 0.08, ring_bottom - 0.1, x + 0.92, ring_top + 0.1)
        drawing.box(PSD, x - 0.2, ring_bottom - 0.5, x + 1.2, ring_top + 0.5)

    # trunks on topmetal1, vdd pin at the top left and vout pin at the bottom right
    trunk_low = bottom_row - 3.5
    trunk_high = top_row + 2.1
    drawing.box(TOPMETAL1, stack_left - 3.0, trunk_low, stack_left + 3.0, ring_top + 1.0)
    drawing.box(TOPMETAL1, stack_right - 3.0, ring_bottom - 1.0, stack_right + 3.0, trunk_high)

    def topmetal_port(name, x1, y1, x2, y2):
        drawing.box(TOPMETAL1, x1, y1, x2, y2)
        drawing.box(TOPMETAL1_PIN, x1, y1, x2, y2)
        block.text(TOPMETAL1_TEXT, name, (x1 + x2) / 2, (y1 + y2) / 2)

    topmetal_port("vdd", stack_left - 3.0, ring_top - 5.0, stack_left + 3.0, ring_top + 1.0)
    topmetal_port("vout", stack_right - 3.0, ring_bottom - 1.0, stack_right + 3.0, ring_bottom + 5.0)

    # small ports
    middle = (gate_left + gate_right) / 2
    block.port("gate", 2, middle - 3.0, gate_bar - 0.3, middle - 1.0, gate_bar + 0.3)
    block.port("isen", 3, sense_top[0] - 0.2, sense_top[1] - 1.0, sense_top[0] + 0.2, sense_top[1])
    block.port("ilim", 3, sense_bottom[0] - 0.2, sense_bottom[1], sense_bottom[0] + 0.2, sense_bottom[1] + 1.0)
    block.port("vss", 1, ring_left - 0.92, ring_bottom - 0.92, ring_left - 0.08, ring_bottom + 1.0)

    # thick oxide over the well
    drawing.box(THICKGATEOX, left - 1.5, well_bottom - 0.5, right + 1.5, well_top + 0.5)
    block.write(gds)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: pass.py LAYOUT.gds")
    main(sys.argv[1])
