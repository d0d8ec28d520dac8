import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
import draw  # noqa: E402
from draw import kit, nm, snap, stop  # noqa: E402
from rows import Row, Wiring, islands, join, wells  # noqa: E402

from alops.prim import ring as guard  # noqa: E402

rule = kit.rule
place = kit.place
TEXTS = {"Metal1.text": "Metal1", "Metal2.text": "Metal2"}


def row_cell(canvas, part):
    """A one-finger pair in a plain row with its dummies, drawn as a cell of its own."""
    params = part["params"]
    sub = draw.Canvas(params["name"])
    wiring = Wiring(gates=["GA", "GB"], strips=["S", "DA", "DB"],
                    units={"A": ("GA", "DA", "S"), "B": ("GB", "DB", "S")},
                    nets={"GA": "GA", "GB": "GB", "DA": "DA", "DB": "DB", "S": "S", "rail": "B"})
    sequence = ["X"] * params["dummies"] + ["A", "B"] + ["X"] * params["dummies"]

    def row(y0):
        return Row(sub, params["kind"], wiring, islands(sequence, wiring.units), params["w"], params["l"],
                   y0, False)

    low, _ = row(0).extent()
    placed = row(-low)
    placed.draw()
    wells(sub, [placed])
    join(sub, [placed])
    return sub.layout, sub.top


def copied(canvas, part):
    """The part's cell copied into the stage's layout with its whole tree."""
    if part["primitive"] == "row":
        source_layout, source = row_cell(canvas, part)
    else:
        source_layout = db.Layout()
        source_layout.read(part["gds"])
        source = source_layout.top_cell()
        if source.name != part["cell"]:
            stop(f"{part['gds']} holds {source.name}, not {part['cell']}")
    if canvas.layout.has_cell(part["cell"]):
        return canvas.layout.cell(part["cell"])
    target = canvas.layout.create_cell(part["cell"])
    target.copy_tree(source)
    return target


def region(layout, cell, name, trans):
    return db.Region(cell.begin_shapes_rec(layout.layer(*kit.layer(name)))).merged().transformed(trans)


def pieces(canvas, part, cell, trans):
    """The metal under each port label of a placed part: (port, net, layer, point, piece)."""
    layout = canvas.layout
    found = []
    for text_layer, metal in TEXTS.items():
        metals = region(layout, cell, metal, trans)
        for shape in cell.shapes(layout.layer(*kit.layer(text_layer))).each():
            if not shape.is_text():
                continue
            port = shape.text.string
            point = trans * db.Point(shape.text.trans.disp.x, shape.text.trans.disp.y)
            if port not in part["nets"]:
                stop(f"part {part['name']} labels {port}, which its floorplan entry does not map to a net")
            under = metals.interacting(db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)))
            if under.is_empty():
                stop(f"part {part['name']}: the label {port} lies on no {metal}")
            found.append((port, part["nets"][port], metal, point, under.bbox()))
    missing = sorted(set(part["nets"]) - {port for port, *_ in found})
    if missing:
        stop(f"part {part['name']} has no label for {', '.join(missing)}")
    return found


def frame(canvas, name, outer, inner):
    shapes = canvas.top.shapes(canvas.index(name))
    for box in (db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
                db.Box(outer.left, inner.top, outer.right, outer.top),
                db.Box(outer.left, inner.bottom, inner.left, inner.top),
                db.Box(inner.right, inner.bottom, outer.right, inner.top)):
        shapes.insert(box)


def ring(canvas, core, kind):
    """A tap ring around core (a db.Box): ptap for psub, ntap in its own well for nwell."""
    device = "nmos" if kind == "psub" else "pmos"
    geometry = guard.geometry([core.left, core.bottom, core.right, core.top], device)
    outer, inner = db.Box(*geometry["outer"]), db.Box(*geometry["inner"])
    frame(canvas, "Activ", outer, inner)
    frame(canvas, "Metal1", outer, inner)
    half = nm(rule("Cnt_a")) // 2
    first, pitch = geometry["first"], geometry["pitch"]
    contacts = canvas.top.shapes(canvas.index("Cont"))
    for i in range(geometry["count"][0]):
        for j in range(geometry["count"][1]):
            x, y = outer.left + first + i * pitch, outer.bottom + first + j * pitch
            contact = db.Box(x - half, y - half, x + half, y + half)
            if not inner.overlaps(contact):
                contacts.insert(contact)
    if kind == "psub":
        over = nm(rule("pSD_c1"))
        frame(canvas, "pSD", outer.enlarged(over, over), inner.enlarged(-over, -over))
    else:
        margin = nm(place("well_margin"))
        well = outer.enlarged(margin, margin)
        canvas.box("NWell", well.left, well.bottom, well.right, well.top)
    return outer, inner


# a single-cut via_stack leaves its middle metals under their minimum area (0.144 um2)
PAD = 0.40
MIN_TRACK = 0.60
STACK = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]


def stack(canvas, bottom, top, x, y):
    """A one-cut via stack with a pad of minimum area on each metal between its ends."""
    canvas.pcell("via_stack", {"b_layer": bottom, "t_layer": top, "vn_columns": 1, "vn_rows": 1}, x, y)
    half = nm(PAD) // 2
    for metal in STACK[STACK.index(bottom) + 1:STACK.index(top)]:
        canvas.box(metal, x - half, y - half, x + half, y + half)


def build(params, out):
    canvas = draw.Canvas(params["name"])
    layout = canvas.layout
    gap = nm(params["gap"])
    pitch = nm(params["pitch"])
    width = nm(params["wire"])
    half = width // 2
    clear = nm(params["clearance"])

    # parts bottom to top, left edges aligned; a part beside another is mirrored, so that its
    # ports face up, and placed left of that part, which moves right
    cells = {part["name"]: copied(canvas, part) for part in params["parts"]}
    beside = {part["beside"]: part for part in params["parts"] if part.get("beside")}
    for name in beside:
        if name not in cells or cells[name] is None or name in [part["name"] for part in beside.values()]:
            stop(f"a part is placed beside {name}, which is no part of its own in the floorplan")
    placed = []
    y = 0
    for part in params["parts"]:
        if part.get("beside"):
            continue
        cell = cells[part["name"]]
        box = cell.bbox()
        x, height = -box.left, box.height()
        if part["name"] in beside:
            left = beside[part["name"]]
            flipped = db.Trans(db.Trans.M0, 0, 0) * cells[left["name"]].bbox()
            trans = db.Trans(db.Trans.M0, -flipped.left, y - flipped.bottom)
            placed.append((left, cells[left["name"]], trans))
            x += flipped.width() + gap
            height = max(height, flipped.height())
        trans = db.Trans(x, y - box.bottom)
        placed.append((part, cell, trans))
        y += height + gap
    for part, cell, trans in placed:
        canvas.top.insert(db.CellInstArray(cell.cell_index(), trans))

    ports = [found for part, cell, trans in placed for found in pieces(canvas, part, cell, trans)]
    nets = {net for _, net, *_ in ports}
    unknown = sorted(nets - set(params["tracks"]))
    if unknown:
        stop(f"the floorplan gives no track to {', '.join(unknown)}")

    # the nwell ring around every part above the split, the middle of the stacked pair's gap,
    # with its lower side in that gap
    right = max((trans * cell.bbox()).right for part, cell, trans in placed)
    nwell = None
    split = [trans.disp.y + part["split"] for part, cell, trans in placed if "split" in part]
    if split:
        split = split[0]
        core = db.Box()
        for part, cell, trans in placed:
            box = trans * cell.bbox()
            if box.top > split:
                core += db.Box(box.left, max(box.bottom, split), box.right, box.top)
        above = nm(kit.place("ring_gap")) + nm(kit.rule("ntap1_minLW")) // 2
        core = db.Box(core.left, split + above, core.right, core.top)
        nwell = ring(canvas, core, "nwell")
        right = max(right, nwell[0].right + nm(place("well_margin")))

    # the channel: one metal3 track a net, right of the parts
    channel = right + clear
    track = {net: channel + index * pitch for index, net in enumerate(params["tracks"])}
    metal2 = db.Region()
    for part, cell, trans in placed:
        metal2 += region(layout, cell, "Metal2", trans)
    reach = {net: [] for net in params["tracks"]}
    drawn = []
    pad = nm(place("via_pad")[0]) // 2
    # M2.b of the kit's rule deck, which its tech file does not list
    spacing = nm(0.21)
    for port, net, metal, point, piece in ports:
        y = point.y
        if metal == "Metal1":
            start = piece.right - nm(place("tap_via"))
            canvas.via("Metal1", "Metal2", start, y)
            start -= pad
        else:
            start = piece.right - width
        wire = db.Box(start, y - half, track[net] + half, y + half)
        own = metal2.interacting(db.Region(piece)) if metal == "Metal2" else db.Region()
        others = (metal2 - own) + db.Region([box for box, other in drawn if other != net])
        # drawn all the same, so that LVS judges the short, but said on the build's output
        if not others.interacting(db.Region(wire.enlarged(spacing, spacing))).is_empty():
            print(f"warning: the metal2 of {port} ({net}) at y {y / 1000:g} um crosses another net's metal2")
        canvas.box("Metal2", wire.left, wire.bottom, wire.right, wire.top)
        canvas.via("Metal2", "Metal3", track[net], y)
        drawn.append((wire, net))
        reach[net].append(y)

    # the loop capacitor over the parts: its metal5 plate reaches the track of its bottom net in
    # metal5, its top plate the track of its top net in topmetal1
    plate = params.get("plate")
    if plate:
        size = {"w": f"{plate['w']}u", "l": f"{plate['l']}u"}
        cmim = canvas.layout.create_cell("cmim", kit.LIBRARY, size)
        if cmim is None:
            stop("the cmim PCell did not load")
        bottom_box = cmim.bbox_per_layer(canvas.index("Metal5"))
        top_box = cmim.bbox_per_layer(canvas.index("TopMetal1"))
        column = db.Box()
        for part, cell, trans in placed:
            column += trans * cell.bbox()
        x = snap(channel - clear - bottom_box.right)
        y = snap((column.bottom + column.top) // 2 - (bottom_box.bottom + bottom_box.top) // 2)
        canvas.top.insert(db.CellInstArray(cmim.cell_index(), db.Trans(x, y)))
        bottom_box, top_box = bottom_box.moved(x, y), top_box.moved(x, y)
        tab = nm(2.0)
        low = bottom_box.bottom + tab
        canvas.box("Metal5", bottom_box.right - tab, low - tab // 2, track[plate["bottom"]] + tab // 2,
                   low + tab // 2)
        stack(canvas, "Metal3", "Metal5", track[plate["bottom"]], low)
        reach[plate["bottom"]].append(low)
        high = top_box.top - tab
        canvas.box("TopMetal1", top_box.right - tab, high - tab // 2, track[plate["top"]] + tab, high + tab // 2)
        stack(canvas, "Metal3", "TopMetal1", track[plate["top"]], high)
        reach[plate["top"]].append(high)

    # the psub ring around all, joined to its net's track; the nwell ring to its own
    everything = canvas.top.bbox()
    for net in params["tracks"]:
        if reach[net]:
            everything += db.Box(track[net] - half, min(reach[net]), track[net] + half, max(reach[net]))
    outer, inner = ring(canvas, everything, "psub")
    band = (outer.bottom + inner.bottom) // 2
    stack(canvas, "Metal1", "Metal3", track[params["psub"]], band)
    reach[params["psub"]].append(band)
    if nwell:
        outer, inner = nwell
        band = (outer.top + inner.top) // 2
        x = (outer.right + inner.right) // 2
        canvas.via("Metal1", "Metal2", x, band)
        canvas.box("Metal2", x - pad, band - half, track[params["nwell"]] + half, band + half)
        canvas.via("Metal2", "Metal3", track[params["nwell"]], band)
        reach[params["nwell"]].append(band)

    # tracks and labels
    for net, ys in reach.items():
        if not ys:
            continue
        low, high = min(ys) - half, max(ys) + half
        if high - low < nm(MIN_TRACK):
            low, high = (low + high) // 2 - nm(MIN_TRACK) // 2, (low + high) // 2 + nm(MIN_TRACK) // 2
        canvas.box("Metal3", track[net] - half, low, track[net] + half, high)
        if net in params["labels"]:
            canvas.label("Metal3.text", net, track[net], max(ys))
    missing = sorted(set(params["labels"]) - {net for net, ys in reach.items() if ys})
    if missing:
        stop(f"no track reaches {', '.join(missing)} to label it")
    canvas.write(Path(out) / f"{params['name']}.gds")


build(draw.load(params), out)  # noqa: F821  (params and out come from klayout -rd)
