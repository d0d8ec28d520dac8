import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import draw  # noqa: E402
from draw import kit, nm  # noqa: E402
from rows import Row, Wiring, islands, join, wells  # noqa: E402

place = kit.place


def pattern(centroid, fingers):
    """Finger sequences of the rows of one device, bottom row first."""
    if centroid == "ABBA":
        return [list("ABBA" * (fingers // 2))]
    return [list("AB" * (fingers // 2)), list("BA" * (fingers // 2))]


def build(params, out):
    canvas = draw.Canvas(params["name"])
    kind = params["kind"]
    devices = ["nmos", "pmos"] if kind == "stacked" else [kind]
    rows = []
    y = 0
    for device in devices:
        width = params["wp"] if device == "pmos" else params["w"]
        if kind == "stacked":
            letter = device[0].upper()
            nets = {"GA": f"G{letter}A", "GB": f"G{letter}B", "DA": "DA", "DB": "DB", "S": f"S{letter}",
                    "rail": "VSS" if device == "nmos" else "VDD"}
        else:
            nets = {"GA": "GA", "GB": "GB", "DA": "DA", "DB": "DB", "S": "S", "rail": "B"}
        wiring = Wiring(gates=["GA", "GB"], strips=["S", "DA", "DB"],
                        units={"A": ("GA", "DA", "S"), "B": ("GB", "DB", "S")}, nets=nets)
        for sequence in pattern(params["centroid"], params["fingers"]):
            flipped = len(rows) % 2 == 1
            sequence = ["X"] * params["dummies"] + sequence + ["X"] * params["dummies"]
            # place the row so that its lowest shape sits one row gap above the last, or the
            # pair's own gap where the PMOS rows begin
            low, _ = Row(canvas, device, wiring, islands(sequence, wiring.units), width, params["l"],
                         0, flipped).extent()
            space = params["gap"] if rows and rows[-1].device != device else place("row_gap")
            start = y - low if not rows else y + nm(space) - low
            row = Row(canvas, device, wiring, islands(sequence, wiring.units), width, params["l"],
                      start, flipped)
            row.draw()
            rows.append(row)
            y = row.extent()[1]
    wells(canvas, rows)
    join(canvas, rows)
    canvas.write(Path(out) / f"{params['name']}.gds")


build(draw.load(params), out)  # noqa: F821  (params and out come from klayout -rd)
