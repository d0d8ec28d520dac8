import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import draw  # noqa: E402
from rows import Row, join, shared_gate, symmetric, wells  # noqa: E402


def build(params, out):
    canvas = draw.Canvas(params["name"])
    wiring = shared_gate("REF", params["drains"], "S", "B")
    unknown = sorted(set(params["order"]) - set(params["drains"]))
    if unknown:
        draw.stop(f"the order names {' '.join(unknown)}, which is no drain of the mirror")
    sequence = ["X"] * params["dummies"] + params["order"] + ["X"] * params["dummies"]

    # place the row so that its lowest shape sits at y 0
    def row(y0):
        return Row(canvas, params["kind"], wiring, symmetric(sequence, wiring.units), params["w"], params["l"],
                   y0, False)

    low, _ = row(0).extent()
    placed = row(-low)
    placed.draw()
    wells(canvas, [placed])
    join(canvas, [placed])
    canvas.write(Path(out) / f"{params['name']}.gds")


build(draw.load(params), out)  # noqa: F821  (params and out come from klayout -rd)
