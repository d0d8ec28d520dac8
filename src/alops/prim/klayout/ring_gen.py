import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
import draw  # noqa: E402
from draw import kit, nm, stop  # noqa: E402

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


def rule_errors(metal):
    """Metal1 edge pairs under the width, the space or notch, and the space beside lines wider than M1_e_w."""
    errors = metal.width_check(nm(rule("M1_a"))) + metal.space_check(nm(rule("M1_b")))
    half = nm(rule("M1_e_w")) // 2
    wide = metal.sized(-half).sized(half)
    return errors + metal.separation_check(wide, nm(rule("M1_e")), min_projection=nm(rule("M1_e_cr")) + 1)


def columns(mine, band):
    """The x spans over which mine covers band from its bottom to its top."""
    spans, x = [], band.left
    for left, right in sorted((p.bbox().left, p.bbox().right) for p in (db.Region(band) - mine).each()):
        if left > x:
            spans.append((x, left))
        x = max(x, right)
    if x < band.right:
        spans.append((x, band.right))
    return spans


def candidates(mine, box, low, high, inner):
    """Straps over one band from either side of the ring, the shorter first: reaching into the
    band's outermost metal, or into its first column of metal as tall as the band."""
    band = db.Box(box.left, low, box.right, high)
    piece = (mine & db.Region(band)).bbox()
    if piece.empty():
        return []
    width = nm(rule("M1_a"))
    full = [span for span in columns(mine, band) if span[1] - span[0] >= width]
    lefts = {piece.left + width} | ({full[0][0] + width} if full else set())
    rights = {piece.right - width} | ({full[-1][1] - width} if full else set())
    return ([db.Box(inner.left, low, x, high) for x in sorted(lefts)]
            + [db.Box(x, low, inner.right, high) for x in sorted(rights, reverse=True)])


def strap(layout, cell, port, outer, inner):
    """Metal1 from the ring's inner edge to the metal under the port's label, left or right,
    in the band nearest the label where the joined metal keeps the kit's Metal1 rules."""
    metal = db.Region(cell.begin_shapes_rec(layer(layout, "Metal1"))).merged()
    text_layer = layer(layout, "Metal1.text")
    points = [shape.text.trans.disp for shape in cell.shapes(text_layer).each()
              if shape.is_text() and shape.text.string == port]
    if not points:
        stop(f"the cell has no label {port} on Metal1 for the ring to join")
    point = points[0]
    mine = metal.interacting(db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)))
    others = metal - mine
    box = mine.bbox()
    fixed = metal + (db.Region(outer) - db.Region(inner))
    half = nm(place("strap_width")) // 2
    spacing = nm(rule("M1_b"))
    step = nm(kit.grid())
    reach = nm(rule("M1_e_w") + rule("M1_e"))

    # bands from the label outward, each clipped to the port's metal
    seen = set()
    for k in range(2 * (box.height() // step) + 1):
        centre = point.y + (k + 1) // 2 * step * (1 if k % 2 else -1)
        low, high = max(centre - half, box.bottom), min(centre + half, box.top)
        if high - low < nm(rule("M1_a")) or (low, high) in seen:
            continue
        seen.add((low, high))
        for candidate in candidates(mine, box, low, high, inner):
            region = db.Region(candidate)
            if not others.interacting(region.sized(spacing)).is_empty() or (region & mine).is_empty():
                continue
            # judged on the metal around the strap only, for speed; the window's cut edges lie
            # beyond the reach of every rule from the strap
            near = candidate.enlarged(reach, reach)
            window = near.enlarged(reach + nm(rule("M1_e_cr")), reach + nm(rule("M1_e_cr")))
            joined = (fixed & db.Region(window)) + region
            if rule_errors(joined).polygons(1).interacting(db.Region(near)).is_empty():
                return candidate
    stop(f"no clear Metal1 path joins the ring to {port}")


def build(params, out):
    layout = db.Layout()
    layout.read(params["around"])
    top = layout.top_cell()
    top.name = params["name"]
    outer, inner = (db.Box(*params[key]) for key in ("outer", "inner"))
    first, pitch = params["first"], params["pitch"]

    joint = strap(layout, top, params["port"], outer, inner)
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
