"""Small NMOS pair layouts for the self-check tests, drawn with klayout.db in nm.

Run as a script to write one case: python tests/cases/selfcheck_layouts.py aabb OUT.gds
"""

import sys

import klayout.db as db

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
          "Metal2": (10, 0), "Metal2.text": (10, 25)}
W, L, STRIP, GAP = 2000, 1000, 500, 300
PITCH = STRIP + L
CONTACT = 160
BUSES = ["GA", "GB", "DA", "DB", "S", "B"]

DUMMY = ("X", ["B", "B"])
ABBA = ("ABBA", ["DA", "S", "DB", "S", "DA"])

CASES = {
    "abba": [DUMMY, ABBA, DUMMY],
    "aabb": [DUMMY, ("AA", ["DA", "S", "DA"]), ("BB", ["DB", "S", "DB"]), DUMMY],
    "left_missing": [ABBA, DUMMY],
    "right_missing": [DUMMY, ABBA],
}


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("case")

    def box(self, layer, x0, y0, x1, y1):
        index = self.layout.layer(*LAYERS[layer])
        self.top.shapes(index).insert(db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def contact(self, x, y):
        self.box("Cont", x - CONTACT // 2, y - CONTACT // 2, x + CONTACT // 2, y + CONTACT // 2)

    def label(self, text, x, y):
        self.top.shapes(self.layout.layer(*LAYERS["Metal2.text"])).insert(db.Text(text, db.Trans(x, y)))

    def write(self, path):
        self.layout.write(str(path))


def bus_y(net):
    return W + 1000 + BUSES.index(net) * 600


def draw(path, islands=None, shift=None, pitch=345, odd=None, labels=True, gates=True, ring=None,
         block=None):
    """islands: (gate labels, strip nets) left to right; shift: x offset in nm of the gates of
    a label; pitch: contact pitch down each strip, or a list of one pitch an island; odd:
    (strip index, gap index, pitch) for one gap that differs; ring: the arguments of
    draw_ring, for a guard ring around it all, or a list of them for rings drawn inside out;
    block: (columns, rows, x pitch, y pitch) of a contact array on a diffusion of its own below
    the tap, the x pitch a number or a list of the steps from column to column."""
    islands = CASES["abba"] if islands is None else islands
    shift = shift or {}
    drawing = Drawing()
    spans = {}
    x = 0
    strip_index = 0
    pitches = pitch if isinstance(pitch, list) else [pitch] * len(islands)
    for (names, nets), island_pitch in zip(islands, pitches):
        drawing.box("Activ", x, 0, x + len(names) * PITCH + STRIP, W)
        for k, net in enumerate(nets):
            centre = x + k * PITCH + STRIP // 2
            y = 170
            gap = 0
            while y + CONTACT // 2 <= W - 90:
                drawing.contact(centre, y)
                step = odd[2] if odd and odd[:2] == (strip_index, gap) else island_pitch
                y += step
                gap += 1
            drawing.box("Metal1", centre - 100, 80, centre + 100, bus_y(net) + 100)
            drawing.box("Via1", centre - 95, bus_y(net) - 95, centre + 95, bus_y(net) + 95)
            spans.setdefault(net, []).append(centre)
            strip_index += 1
        for k, name in enumerate(names):
            net = "B" if name == "X" else "G" + name
            left = x + k * PITCH + STRIP + shift.get(name, 0)
            centre = left + L // 2
            if gates:
                drawing.box("GatPoly", left, -180, left + L, W + 500)
            drawing.contact(centre, W + 400)
            drawing.box("Metal1", centre - 100, W + 300, centre + 100, bus_y(net) + 100)
            drawing.box("Via1", centre - 95, bus_y(net) - 95, centre + 95, bus_y(net) + 95)
            spans.setdefault(net, []).append(centre)
        x += len(names) * PITCH + STRIP + GAP
    right = x - GAP

    # tap below the row, joined to the rail bus beyond the left end
    drawing.box("Activ", 0, -1500, right, -1000)
    for k in range(170, right - 90, 340):
        drawing.contact(k, -1250)
    drawing.box("Metal1", -700, -1340, right, -1160)
    drawing.box("Metal1", -700, -1340, -500, bus_y("B") + 100)
    drawing.box("Via1", -695, bus_y("B") - 95, -505, bus_y("B") + 95)
    spans.setdefault("B", []).append(-600)

    if block is not None:
        columns, rows, step_x, step_y = block
        steps = step_x if isinstance(step_x, list) else [step_x] * (columns - 1)
        xs = [150 + sum(steps[:i]) for i in range(columns)]
        top = -3000
        drawing.box("Activ", 0, top - 160 - (rows - 1) * step_y - 140, xs[-1] + 150, top)
        for x in xs:
            for j in range(rows):
                drawing.contact(x, top - 150 - j * step_y)

    for options in [ring] if isinstance(ring, dict) else ring or []:
        draw_ring(drawing, **options)

    for net, xs in spans.items():
        drawing.box("Metal2", min(xs) - 150, bus_y(net) - 150, max(xs) + 150, bus_y(net) + 150)
        if labels:
            drawing.label(net, min(xs), bus_y(net))
    drawing.write(path)
    return path


def draw_ring(drawing, gap=None, bare=None, row=None):
    """A ptap ring 780 nm wide, 1000 nm clear of the cell, its contacts on a 340 nm lattice.

    gap: (side, layers) leaves one contact pitch of the side's middle without those layers
    (diffusion, metal or both); bare: a side without contacts; row: a side without its
    inner row of contacts.
    """
    width, step, first = 780, 340, 220
    core = drawing.top.bbox()
    left, bottom = core.left - 1000 - width, core.bottom - 1000 - width
    count_x = (core.width() + 2000 + 2 * width - 2 * first) // step + 2
    count_y = (core.height() + 2000 + 2 * width - 2 * first) // step + 2
    right, top = left + 2 * first + (count_x - 1) * step, bottom + 2 * first + (count_y - 1) * step
    outer = db.Box(left, bottom, right, top)
    inner = outer.enlarged(-width, -width)
    sides = {
        "bottom": db.Box(left, bottom, right, inner.bottom),
        "top": db.Box(left, inner.top, right, top),
        "left": db.Box(left, inner.bottom, inner.left, inner.top),
        "right": db.Box(inner.right, inner.bottom, right, inner.top),
    }
    middle = bottom + first + (count_y // 2) * step
    hole = None
    if gap:
        side, layers = gap
        x0 = sides[side].left
        hole = db.Box(x0, middle - step // 2, x0 + width, middle + step // 2)
    for layer in ("Activ", "Metal1"):
        what = "diffusion" if layer == "Activ" else "metal"
        for box in sides.values():
            region = db.Region(box)
            if hole and gap[1] in (what, "both"):
                region -= db.Region(hole)
            for piece in region.each():
                drawing.box(layer, *[getattr(piece.bbox(), key) for key in ("left", "bottom", "right", "top")])
    for i in range(count_x):
        for j in range(count_y):
            x, y = left + first + i * step, bottom + first + j * step
            contact = db.Box(x - 80, y - 80, x + 80, y + 80)
            if inner.overlaps(contact) or (hole and hole.overlaps(contact) and gap[1] != "metal"):
                continue
            if bare and sides[bare].overlaps(contact):
                continue
            if row == "top" and j == count_y - 2 or row == "left" and i == 1 and sides["left"].overlaps(contact):
                continue
            drawing.contact(x, y)


if __name__ == "__main__":
    name, out = sys.argv[1:3]
    draw(out, CASES[name])
    print(out)
