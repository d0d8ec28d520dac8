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
