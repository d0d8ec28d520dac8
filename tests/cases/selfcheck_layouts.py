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


def draw(path, islands=None, shift=None, pitch=345, odd=None, labels=True, gates=True):
    """islands: (gate labels, strip nets) left to right; shift: x offset in nm of the gates of
    a label; pitch: contact pitch down each strip, or a list of one pitch an island; odd:
    (strip index, gap index, pitch) for one gap that differs."""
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

    for net, xs in spans.items():
        drawing.box("Metal2", min(xs) - 150, bus_y(net) - 150, max(xs) + 150, bus_y(net) + 150)
        if labels:
            drawing.label(net, min(xs), bus_y(net))
    drawing.write(path)
    return path


if __name__ == "__main__":
    name, out = sys.argv[1:3]
    draw(out, CASES[name])
    print(out)
