"""Small MIM arrays for the self-check tests, drawn with klayout.db in nm: one row of inner
units in a ring of dummies, on one Metal5 sheet."""

import klayout.db as db

LAYERS = {"Metal5": (67, 0), "MIM": (36, 0), "Vmim": (129, 0), "TopMetal1": (126, 0),
          "TopVia1": (125, 0), "Metal5.text": (67, 25), "TopMetal1.text": (126, 25)}
SIDE, PITCH = 10000, 20000


def draw(path, inner, ring="MINUS"):
    """inner: the net of each inner unit, left to right (PLUS units must be neighbours);
    ring: the net of the ring unit at the left end of the inner row."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("caps")

    def box(layer, x0, y0, x1, y1):
        top.shapes(layout.layer(*LAYERS[layer])).insert(db.Box(x0, y0, x1, y1))

    columns = len(inner) + 2
    nets = [["MINUS"] * columns, ["MINUS", *inner, "MINUS"], ["MINUS"] * columns]
    nets[1][0] = ring
    box("Metal5", -1000, -1000, columns * PITCH, 3 * PITCH)
    plus = []
    for row in range(3):
        for column in range(columns):
            x, y = column * PITCH, row * PITCH
            box("MIM", x, y, x + SIDE, y + SIDE)
            box("Vmim", x + 4000, y + 4000, x + 6000, y + 6000)
            box("TopMetal1", x + 500, y + 500, x + SIDE - 500, y + SIDE - 500)
            if nets[row][column] == "MINUS":
                # a tab beyond the MIM, down to the sheet
                box("TopMetal1", x + 4000, y + SIDE - 500, x + 6000, y + SIDE + 4000)
                box("TopVia1", x + 4500, y + SIDE + 2500, x + 5500, y + SIDE + 3500)
            else:
                plus.append(x)
    if plus:
        box("TopMetal1", min(plus) + 5000, PITCH + 4000, max(plus) + 5000, PITCH + 6000)
        top.shapes(layout.layer(*LAYERS["TopMetal1.text"])).insert(
            db.Text("PLUS", db.Trans(min(plus) + 5000, PITCH + 5000)))
    top.shapes(layout.layer(*LAYERS["Metal5.text"])).insert(db.Text("MINUS", db.Trans(-500, -500)))
    layout.write(str(path))
    return path


def draw_two(path, offsets=None):
    """Two capacitors in the inner row PLUS2 PLUS PLUS PLUS2, PLUS2 joined below the row;
    offsets: the (dx, dy) in nm by which the MIM of every unit of a capacitor is moved."""
    draw(path, ["MINUS", "PLUS", "PLUS", "MINUS"])
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    shapes = {name: top.shapes(layout.layer(*LAYERS[name])) for name in ("MIM", "TopMetal1", "TopVia1")}

    def find(layer, box):
        found, = [shape for shape in shapes[layer].each() if shape.box == box]
        return found

    y = PITCH
    for column, net in ((1, "PLUS2"), (2, "PLUS"), (3, "PLUS"), (4, "PLUS2")):
        x = column * PITCH
        dx, dy = (offsets or {}).get(net, (0, 0))
        find("MIM", db.Box(x, y, x + SIDE, y + SIDE)).box = db.Box(x + dx, y + dy, x + SIDE + dx, y + SIDE + dy)
        if net == "PLUS2":
            # the tab down to the bar in place of the one up to the sheet
            tab = db.Box(x + 4000, y + SIDE - 500, x + 6000, y + SIDE + 4000)
            shapes["TopMetal1"].erase(find("TopMetal1", tab))
            shapes["TopVia1"].erase(find("TopVia1", db.Box(x + 4500, y + SIDE + 2500, x + 5500, y + SIDE + 3500)))
            shapes["TopMetal1"].insert(db.Box(x + 1000, y - 5000, x + 2000, y + 1000))
    shapes["TopMetal1"].insert(db.Box(PITCH + 1000, y - 5000, 4 * PITCH + 2000, y - 3500))
    label = db.Text("PLUS2", db.Trans(PITCH + 1500, y - 4250))
    top.shapes(layout.layer(*LAYERS["TopMetal1.text"])).insert(label)
    layout.write(str(path))
    return path
