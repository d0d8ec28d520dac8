import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import draw  # noqa: E402
from draw import kit, nm, snap  # noqa: E402
from alops.prim.units import length_text  # noqa: E402

rule = kit.rule
place = kit.place


def square(canvas, layer, x, y, size):
    canvas.box(layer, x - size // 2, y - size // 2, x + size - size // 2, y + size - size // 2)


class Array:
    """Units of one cmim size on a pitch over one Metal5 sheet, the bottom plate MINUS. The
    top plates of each net are joined in TopMetal2 columns over the units: PLUS up to a bus
    above the array, PLUS2 and the dummies' MINUS down to buses below it, MINUS on TopMetal1
    and down to the sheet."""

    def __init__(self, canvas, side, cells):
        self.canvas = canvas
        self.side = nm(side)
        self.gap = nm(place("mim_gap"))
        self.pitch = self.side + self.gap
        self.cells = cells
        self.rows, self.columns = len(cells), len(cells[0])
        self.strip = nm(rule("TM2_a"))
        self.offset = self.strip + nm(rule("TM2_b"))
        self.via2 = nm(rule("TV2_a"))
        self.enclosure = nm(rule("TV2_c"))

    def origin(self, row, column):
        return column * self.pitch, row * self.pitch

    def centre(self, row, column):
        x, y = self.origin(row, column)
        return x + snap(self.side // 2), y + snap(self.side // 2)

    def units(self):
        size = length_text(self.side)
        for row in range(self.rows):
            for column in range(self.columns):
                self.canvas.pcell("cmim", {"w": size, "l": size}, *self.origin(row, column))

    def strip_x(self, column, name):
        """TopMetal2 column of a net over a unit: PLUS left of the middle, MINUS in it, PLUS2 right."""
        return self.centre(0, column)[0] + {"PLUS": -self.offset, "PLUS2": self.offset, "MINUS": 0}[name]

    def columns_of(self, name, bus_y):
        """Vias on every unit of the net and a TopMetal2 column from them to bus_y; the xs."""
        half = self.strip // 2
        xs = []
        for column in range(self.columns):
            rows = [row for row in range(self.rows) if self.cells[row][column] == name]
            if not rows:
                continue
            x = self.strip_x(column, name)
            xs.append(x)
            ys = [self.centre(row, column)[1] for row in rows]
            for y in ys:
                square(self.canvas, "TopVia2", x, y, self.via2)
            low, high = min(ys + [bus_y]), max(ys + [bus_y])
            reach = self.via2 // 2 + self.enclosure
            self.canvas.box("TopMetal2", x - half, low - reach, x + half, high + reach)
        return xs

    def bus(self, layer, xs, y, height):
        half = max(self.strip, height) // 2
        self.canvas.box(layer, min(xs) - half, y - height // 2, max(xs) + half, y + height - height // 2)


def build(params, out):
    canvas = draw.Canvas(params["name"])
    cells = params["cells"]
    array = Array(canvas, params["side"], cells)
    array.units()

    # buses: MINUS on TopMetal1 clear of the bottom row's plates, PLUS2 below it, PLUS above
    over = nm(rule("Mim_c"))
    pad = array.via2 + 2 * array.enclosure
    minus_y = -nm(rule("TM1_c")) - nm(rule("TM1_b")) - snap(pad // 2) - nm(place("mim_bus"))
    reach = array.via2 // 2 + array.enclosure
    plus2_y = minus_y - reach - nm(rule("TM2_b")) - array.strip // 2
    width, height = array.origin(array.rows, array.columns)
    plus_y = height - array.gap + over + nm(rule("TM2_b")) + array.strip // 2

    xs = array.columns_of("MINUS", minus_y)
    array.bus("TopMetal1", xs, minus_y, pad)
    via1 = nm(rule("TV1_a"))
    beside = array.via2 // 2 + nm(rule("TV2_b")) + via1 // 2
    for x in xs:
        square(canvas, "TopVia2", x, minus_y, array.via2)
        square(canvas, "TopVia1", x + beside, minus_y, via1)
    right = max(xs) + beside + via1 // 2 + nm(rule("TV1_d"))
    canvas.box("TopMetal1", max(xs), minus_y - pad // 2, right, minus_y + pad - pad // 2)
    # the units' bottom plates joined by bridges across the gaps, and a strip under the bus
    bridge = nm(place("plate_bridge"))
    for row in range(array.rows):
        for column in range(array.columns):
            x, y = array.centre(row, column)
            x0, y0 = array.origin(row, column)
            if column + 1 < array.columns:
                canvas.box("Metal5", x0 + array.side, y - bridge // 2, x0 + array.pitch, y + bridge // 2)
            if row + 1 < array.rows:
                canvas.box("Metal5", x - bridge // 2, y0 + array.side, x + bridge // 2, y0 + array.pitch)
            if row == 0:
                canvas.box("Metal5", x - bridge // 2, minus_y, x + bridge // 2, y0)
    strip_bottom = minus_y - pad // 2 - nm(rule("TV1_c"))
    canvas.box("Metal5", -over, strip_bottom, max(width - array.gap + over, right + nm(rule("TV1_c"))),
               minus_y + pad - pad // 2 + nm(rule("TV1_c")))
    canvas.label("Metal5.text", "MINUS", -over // 2, -over // 2)

    xs = array.columns_of("PLUS", plus_y)
    array.bus("TopMetal2", xs, plus_y, array.strip)
    canvas.label("TopMetal2.text", "PLUS", min(xs), plus_y)
    if any("PLUS2" in row for row in cells):
        xs = array.columns_of("PLUS2", plus2_y)
        array.bus("TopMetal2", xs, plus2_y, array.strip)
        canvas.label("TopMetal2.text", "PLUS2", min(xs), plus2_y)
    canvas.write(Path(out) / f"{params['name']}.gds")


build(draw.load(params), out)  # noqa: F821  (params and out come from klayout -rd)
