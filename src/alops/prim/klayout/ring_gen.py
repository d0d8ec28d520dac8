import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
import draw  # noqa: E402
from draw import kit, nm  # noqa: E402

rule = kit.rule
place = kit.place


def layer(layout, name):
    return layout.layer(*kit.layer(name))


def frame(layout, cell, name, outer, inner):
    """Four boxes between outer and inner: bottom and top over the whole length, the sides between."""
    shapes = cell.shapes(layer(layout, name))
    shapes.insert(db.Box(outer.left, outer.bottom, outer.right, inner.bottom))
    shapes.insert(db.Box(outer.left, inner.top, outer.right, outer.top))
    shapes.insert(db.Box(outer.left, inner.bottom, inner.left, inner.top))
    shapes.insert(db.Box(inner.right, inner.bottom, outer.right, inner.top))


def strap(layout, cell, port, inner):
    """Metal1 from the ring's inner edge to the metal under the port's label, left or right."""
    metal = db.Region(cell.begin_shapes_rec(layer(layout, "Metal1"))).merged()
    text_layer = layer(layout, "Metal1.text")
    points = [shape.text.trans.disp for shape in cell.shapes(text_layer).each()
              if shape.is_text() and shape.text.string == port]
    if not points:
        raise SystemExit(f"ERROR: the cell has no label {port} on Metal1 for the ring to join")
    point = points[0]
    mine = metal.interacting(db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)))
    others = metal - mine
    box = mine.bbox()
    half = nm(place("strap_width")) // 2
    low, high = max(point.y - half, box.bottom), min(point.y + half, box.top)
    spacing = nm(rule("M1_b"))
    for x0, x1 in ((inner.left, box.left + nm(rule("M1_a"))), (box.right - nm(rule("M1_a")), inner.right)):
        candidate = db.Region(db.Box(x0, low, x1, high))
        if high - low >= nm(rule("M1_a")) and others.interacting(candidate.sized(spacing)).is_empty():
            return db.Box(x0, low, x1, high)
    raise SystemExit(f"ERROR: no clear Metal1 path joins the ring to {port}")


def build(params, out):
    layout = db.Layout()
    layout.read(params["around"])
    top = layout.top_cell()
    top.name = params["name"]
    outer, inner = (db.Box(*params[key]) for key in ("outer", "inner"))
    first, pitch = params["first"], params["pitch"]

    joint = strap(layout, top, params["port"], inner)
    frame(layout, top, "Activ", outer, inner)
    frame(layout, top, "Metal1", outer, inner)
    half = nm(rule("Cnt_a")) // 2
    contacts = top.shapes(layer(layout, "Cont"))
    for i in range(params["count"][0]):
        for j in range(params["count"][1]):
            x, y = outer.left + first + i * pitch, outer.bottom + first + j * pitch
            contact = db.Box(x - half, y - half, x + half, y + half)
            if not inner.overlaps(contact):
                contacts.insert(contact)

    if params["type"] == "psub":
        over = nm(rule("pSD_c1"))
        frame(layout, top, "pSD", outer.enlarged(over, over), inner.enlarged(-over, -over))
    else:
        margin = nm(place("well_margin"))
        top.shapes(layer(layout, "NWell")).insert(outer.enlarged(margin, margin))

    top.shapes(layer(layout, "Metal1")).insert(joint)
    layout.write(str(Path(out) / f"{params['name']}.gds"))


build(draw.load(params), out)  # noqa: F821  (params and out come from klayout -rd)
