"""Small rppd string layouts for the self-check tests of ResArray, drawn with klayout.db in nm.

Only the layers that the self-check reads are drawn, so the cases are not DRC clean.
Run as a script to write one case: python tests/cases/resarray_layouts.py abba OUT.gds
"""

import sys

import klayout.db as db

LAYERS = {"PolyRes": (128, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal1.text": (8, 25),
          "Via1": (19, 0), "Metal2": (10, 0), "Metal2.text": (10, 25)}
W, L, PITCH, HEAD = 500, 10000, 1000, 400
WIRE, STEP = 200, 500

CASES = {
    "abba": "XABBAABBAX",
    "left_missing": "ABBAABBAX",
    "right_missing": "XABBAABBA",
    "a_more": "XABBAAAX",
}


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("case")

    def box(self, layer, x0, y0, x1, y1):
        index = self.layout.layer(*LAYERS[layer])
        self.top.shapes(index).insert(db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def label(self, layer, text, x, y):
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(db.Text(text, db.Trans(x, y)))

    def write(self, path):
        self.layout.write(str(path))


def draw(path, sequence="XABBAABBAX", shift=None, lengths=None, labels=True):
    """sequence: the string of each segment left to right, X for a dummy; shift: x offset in nm
    of the segments of a string; lengths: the body length in nm of the segments of a string.
    Each string runs in series from P (its leftmost segment) to N (its rightmost), joined top
    and bottom in turn, every join one step further out for each segment it spans."""
    shift = shift or {}
    lengths = lengths or {}
    drawing = Drawing()
    names = sorted(set(sequence) - {"X"})
    tops = {}
    centres = []
    for index, name in enumerate(sequence):
        x = index * PITCH + shift.get(name, 0)
        length = lengths.get(name, L)
        drawing.box("PolyRes", x, 0, x + W, length)
        for low, high in ((-HEAD, 0), (length, length + HEAD)):
            drawing.box("GatPoly", x, low, x + W, high)
            drawing.box("Cont", x + 170, low + 120, x + 330, low + 280)
            drawing.box("Metal1", x + 50, low + 50, x + 450, high - 50)
        tops[index] = length + HEAD - 50
        centres.append(x + W // 2)

    def stub(index, y0, y1):
        drawing.box("Metal1", centres[index] - WIRE // 2, y0, centres[index] + WIRE // 2, y1)

    bottom = -HEAD + 50
    floor = bottom - (len(sequence) + 1) * STEP
    ports = []
    for name in names:
        places = [index for index, found in enumerate(sequence) if found == name]
        for k, (a, b) in enumerate(zip(places, places[1:])):
            reach = (b - a) * STEP
            if k % 2 == 0:
                y = max(tops[a], tops[b]) + reach
                stub(a, tops[a] - 100, y)
                stub(b, tops[b] - 100, y)
                drawing.box("Metal1", centres[a] - WIRE // 2, y - WIRE, centres[b] + WIRE // 2, y)
            else:
                y = bottom - reach
                stub(a, y, bottom + 100)
                stub(b, y, bottom + 100)
                drawing.box("Metal1", centres[a] - WIRE // 2, y, centres[b] + WIRE // 2, y + WIRE)
        number = names.index(name) + 1
        ports += [(f"P{number}", places[0]), (f"N{number}", places[-1])]

    right = len(sequence) * PITCH + 1000
    for track, (port, index) in enumerate(ports):
        y = floor - track * STEP
        stub(index, y - WIRE // 2, bottom + 100)
        drawing.box("Via1", centres[index] - 95, y - 95, centres[index] + 95, y + 95)
        drawing.box("Metal2", centres[index] - 150, y - WIRE // 2, right, y + WIRE // 2)
        if labels:
            drawing.label("Metal2.text", port, centres[index], y)

    # the dummies: both heads and a stub down to the SUB strip
    sub = floor - len(ports) * STEP - STEP
    for index, name in enumerate(sequence):
        if name == "X":
            stub(index, sub, tops[index])
    drawing.box("Metal1", -1000, sub - 300, right, sub + 300)
    if labels:
        drawing.label("Metal1.text", "SUB", 0, sub)
    drawing.write(path)
    return path


if __name__ == "__main__":
    name, out = sys.argv[1:3]
    draw(out, CASES[name])
    print(out)
