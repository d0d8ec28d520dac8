import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
import draw  # noqa: E402
from draw import snap, stop  # noqa: E402
from alops.prim.units import length_text  # noqa: E402

DUMMY = "X"


def region(canvas, cell, layer):
    return db.Region(cell.begin_shapes_rec(canvas.index(layer))).merged()


def heads(canvas, cell, length):
    """The Metal1 of the bottom and the top head of an rppd PCell, in its own coordinates."""
    found = [polygon.bbox() for polygon in region(canvas, cell, "Metal1").each()]
    bottom = [box for box in found if box.top <= 0]
    top = [box for box in found if box.bottom >= length]
    if len(found) != 2 or len(bottom) != 1 or len(top) != 1:
        stop(f"the rppd PCell drew {len(found)} Metal1 shapes, not one head at each end")
    return bottom[0], top[0]


def build(params, out):
    canvas = draw.Canvas(params["name"])
    w, length, pitch = params["w"], params["l"], params["pitch"]
    sequence = params["sequence"]
    wire, level_pitch = params["wire"], params["level_pitch"]
    half = wire // 2

    # segments
    cell = None
    for index in range(len(sequence)):
        cell = canvas.pcell("rppd", {"w": length_text(w), "l": length_text(length), "b": "0"}, index * pitch, 0)
    body = region(canvas, cell, "PolyRes").bbox()
    if body.width() != w or body.height() != length or body.left != 0 or body.bottom != 0:
        stop(f"the rppd PCell drew a body of {body.width()} by {body.height()} nm at ({body.left}, {body.bottom}), "
             f"not {w} by {length} nm at its origin")
    bottom, top = heads(canvas, cell, length)

    def centre(index):
        return index * pitch + snap(w // 2)

    # joins, each level one pitch further out than the one it encloses
    def level_span(side, level):
        if side == "top":
            low = top.top + (level - 1) * level_pitch
            return low, low + wire
        high = bottom.bottom - (level - 1) * level_pitch
        return high - wire, high

    levels = {"top": 0, "bottom": 0}
    for side, a, b, level in params["joins"]:
        levels[side] = max(levels[side], level)
        low, high = level_span(side, level)
        canvas.box("Metal1", centre(a) - half, low, centre(b) + half, high)
        middle = (top.bottom + top.top) // 2 if side == "top" else (bottom.bottom + bottom.top) // 2
        for index in (a, b):
            canvas.box("Metal1", centre(index) - half, middle, centre(index) + half,
                       high if side == "top" else low)

    # port tracks below the lowest bottom level, one a port
    floor = bottom.bottom - max(levels["bottom"] - 1, 0) * level_pitch - (wire if levels["bottom"] else 0)
    first = floor - params["track_gap"] - half
    tracks = []
    for number, (port, index) in enumerate(params["ports"]):
        y = first - number * params["track_pitch"]
        x = centre(index)
        canvas.box("Metal1", x - half, (bottom.bottom + bottom.top) // 2, x + half, y - half)
        canvas.via("Metal1", "Metal2", x, y)
        tracks.append((port, x, y))
    lowest = first - (len(tracks) - 1) * params["track_pitch"] - half

    # the tap strip, and every dummy's heads tied to its metal by a rail at the row's ends
    tap_x, tap_width = params["tap"]
    tap_y = lowest - params["tap_gap"] - params["tap_height"]
    strip = canvas.pcell("ptap1", {"w": length_text(tap_width), "l": length_text(params["tap_height"])}, tap_x, tap_y)
    metal = region(canvas, strip, "Metal1").bbox().moved(tap_x, tap_y)
    tap_middle = (metal.bottom + metal.top) // 2
    dummies = [index for index, name in enumerate(sequence) if name == DUMMY]
    for group, outer in (([i for i in dummies if i < len(sequence) // 2], "left"),
                         ([i for i in dummies if i >= len(sequence) // 2], "right")):
        if not group:
            continue
        low, high = min(group), max(group)
        x0, x1 = low * pitch + bottom.left, high * pitch + bottom.right
        for head in (bottom, top):
            canvas.box("Metal1", x0, head.bottom, x1, head.top)
        if outer == "left":
            canvas.box("Metal1", x0 - wire, tap_middle, x0, top.top)
        else:
            canvas.box("Metal1", x1, tap_middle, x1 + wire, top.top)

    # the tap must be the widest shape, so that its metal and the tracks can end at the cell's edge
    extent, span = canvas.top.bbox(), strip.bbox().moved(tap_x, tap_y)
    if extent.left < span.left or extent.right > span.right:
        stop(f"the row spans {extent.left} to {extent.right} nm, beyond the tap from {span.left} to {span.right} nm")
    right = extent.right
    canvas.box("Metal1", metal.right, metal.bottom, right, metal.top)
    canvas.label("Metal1.text", "SUB", metal.left + wire, tap_middle)
    for port, x, y in tracks:
        canvas.box("Metal2", x - half, y - half, right, y + half)
        canvas.label("Metal2.text", port, x, y)
    canvas.write(Path(out) / f"{params['name']}.gds")


build(draw.load(params), out)  # noqa: F821  (params and out come from klayout -rd)
