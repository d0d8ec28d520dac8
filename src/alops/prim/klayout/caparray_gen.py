import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import draw  # noqa: E402
from draw import kit, nm, snap, stop  # noqa: E402
from alops.prim.units import length_text  # noqa: E402

rule = kit.rule
place = kit.place

NETS = ("PLUS", "PLUS2")
DUMMY = "MINUS"


def square(canvas, layer, x, y, size):
    canvas.box(layer, x - size // 2, y - size // 2, x + size - size // 2, y + size - size // 2)


class Array:
    """Units of one cmim size on a pitch over one Metal5 sheet, the bottom plate MINUS. The top
    plates of PLUS and PLUS2 are joined in TopMetal2 columns over the units, PLUS up to a bus above
    the array and PLUS2 down to one below it. The dummies' top plates are joined in TopMetal1,
    each to its dummy neighbours and the bottom row down to the MINUS bus."""

    def __init__(self, canvas, side, gap, cells):
        self.canvas = canvas
        self.side = nm(side)
        self.gap = nm(gap)
        self.pitch = self.side + self.gap
        self.cells = cells
        self.rows, self.columns = len(cells), len(cells[0])
        self.nets = [name for name in NETS if any(name in row for row in cells)]
        self.strip = nm(rule("TM2_a"))
        self.via2 = nm(rule("TV2_a"))
        self.enclosure = nm(rule("TV2_c"))
        self.offsets = {}
        self.plate = None

    def origin(self, row, column):
        return column * self.pitch, row * self.pitch

    def centre(self, row, column):
        x, y = self.origin(row, column)
        return x + snap(self.side // 2), y + snap(self.side // 2)

    def units(self):
        size = length_text(self.side)
        for row in range(self.rows):
            for column in range(self.columns):
                cell = self.canvas.pcell("cmim", {"w": size, "l": size}, *self.origin(row, column))
        self.plate = cell.bbox(self.canvas.index("TopMetal1"))

        # two strips either side of a MINUS shield where the pitch and plate leave room for it,
        # or else a quarter pitch either side of the plate's centre, half a pitch from the next
        room = self.plate.width() // 2 - self.via2 // 2 - self.enclosure
        step = self.strip + nm(rule("TM2_b"))
        self.shield = len(self.nets) == 2 and self.pitch >= 3 * step and room >= step
        half = step if self.shield else min(snap(self.pitch // 4), room) if len(self.nets) == 2 else 0
        if room < 0 or (len(self.nets) == 2 and (half < step // 2 or self.pitch - 2 * half < step)):
            stop(f"the {self.plate.width()} nm top plate of a unit cannot hold the TopVia2 cuts of "
                 f"{len(self.nets)} strips")
        self.offsets = dict(zip(self.nets, [-half, half] if len(self.nets) == 2 else [0]))
        self.offsets[DUMMY] = 0

    def plate_box(self, row, column):
        x, y = self.origin(row, column)
        return self.plate.moved(x, y)

    def strip_x(self, column, name):
        x = self.origin(0, column)[0] + (self.plate.left + self.plate.right) // 2
        return snap(x + self.offsets[name])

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

    def dummy_plates(self, dummy, bus_top, width):
        """TopMetal1 bridges between the plates of neighbouring dummies, and from each dummy of the
        bottom row down to the bus."""
        half = width // 2
        for row in range(self.rows):
            for column in range(self.columns):
                if self.cells[row][column] != dummy:
                    continue
                plate = self.plate_box(row, column)
                x, y = plate.center().x, plate.center().y
                if column + 1 < self.columns and self.cells[row][column + 1] == dummy:
                    right = self.plate_box(row, column + 1)
                    self.canvas.box("TopMetal1", plate.right, y - half, right.left, y + half)
                if row + 1 < self.rows and self.cells[row + 1][column] == dummy:
                    above = self.plate_box(row + 1, column)
                    self.canvas.box("TopMetal1", x - half, plate.top, x + half, above.bottom)
                if row == 0:
                    self.canvas.box("TopMetal1", x - half, bus_top, x + half, plate.bottom)

    def bus(self, layer, xs, y, height):
        half = max(self.strip, height) // 2
        self.canvas.box(layer, min(xs) - half, y - height // 2, max(xs) + half, y + height - height // 2)


def build(params, out):
    canvas = draw.Canvas(params["name"])
    cells = params["cells"]
    array = Array(canvas, params["side"], params["gap"], cells)
    array.units()

    # buses: MINUS on TopMetal1 clear of the bottom row's plates, PLUS2 below it, PLUS above
    over = nm(rule("Mim_c"))
    pad = array.via2 + 2 * array.enclosure
    minus_y = -nm(rule("TM1_c")) - nm(rule("TM1_b")) - snap(pad // 2) - nm(place("mim_bus"))
    reach = array.via2 // 2 + array.enclosure
    plus2_y = minus_y - reach - nm(rule("TM2_b")) - array.strip // 2
    width, height = array.origin(array.rows, array.columns)
    plus_y = height - array.gap + over + nm(rule("TM2_b")) + array.strip // 2

    # the MINUS bus, on the Metal5 sheet through one TopVia1 under each column
    xs = [array.centre(0, column)[0] for column in range(array.columns)]
    array.bus("TopMetal1", xs, minus_y, pad)
    via1 = nm(rule("TV1_a"))
    for x in xs:
        square(canvas, "TopVia1", x, minus_y, via1)
    bridge = nm(place("plate_bridge"))
    array.dummy_plates(DUMMY, minus_y + pad - pad // 2, bridge)
    if array.shield:
        top = array.centre(array.rows - 1, 0)[1] + reach
        for column in range(array.columns):
            x = array.strip_x(column, DUMMY)
            square(canvas, "TopVia2", x, minus_y, array.via2)
            canvas.box("TopMetal2", x - array.strip // 2, minus_y - reach, x + array.strip // 2, top)

    # the units' bottom plates joined by bridges across the gaps, and a strip under the bus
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
    canvas.box("Metal5", -over, strip_bottom, width - array.gap + over, minus_y + pad - pad // 2 + nm(rule("TV1_c")))
    canvas.label("Metal5.text", "MINUS", -over // 2, -over // 2)

    xs = array.columns_of("PLUS", plus_y)
    array.bus("TopMetal2", xs, plus_y, array.strip)
    canvas.label("TopMetal2.text", "PLUS", min(xs), plus_y)
    if "PLUS2" in array.nets:
        xs = array.columns_of("PLUS2", plus2_y)
        array.bus("TopMetal2", xs, plus2_y, array.strip)
        canvas.label("TopMetal2.text", "PLUS2", min(xs), plus2_y)
    canvas.write(Path(out) / f"{params['name']}.gds")


build(draw.load(params), out)  # noqa: F821  (params and out come from klayout -rd)
