import json
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[3]))
from alops import kit  # noqa: E402
from alops.prim.units import nm, snap  # noqa: E402, F401


def stop(message):
    # klayout exits 0 and prints nothing on SystemExit with a message, so print it and exit 1
    print(f"ERROR: {message}", file=sys.stderr)
    sys.exit(1)


def load(path):
    return json.loads(Path(path).read_text())


class Canvas:
    """A top cell on the kit's technology, with boxes, PCells, vias and labels in nm."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.technology_name = kit.TECHNOLOGY
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.layers = {}
        self.cells = {}

    def index(self, name):
        if name not in self.layers:
            self.layers[name] = self.layout.layer(*kit.layer(name))
        return self.layers[name]

    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.index(layer)).insert(
            db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def pcell(self, name, params, x, y, mirror=False):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            cell = self.layout.create_cell(name, kit.LIBRARY, params)
            if cell is None:
                raise RuntimeError(f"PCell {name} of {kit.LIBRARY} did not load; check KLAYOUT_PATH")
            self.cells[key] = cell
        cell = self.cells[key]
        trans = db.Trans(db.Trans.M0 if mirror else db.Trans.R0, x, y)
        self.top.insert(db.CellInstArray(cell.cell_index(), trans))
        return cell

    def via(self, bottom, top, x, y):
        # via_stack declares its counts as integers, and a string count crashes the PCell
        params = {"b_layer": bottom, "t_layer": top, "vn_columns": 1, "vn_rows": 1}
        return self.pcell("via_stack", params, x, y)

    def label(self, layer, text, x, y):
        self.top.shapes(self.index(layer)).insert(db.Text(text, db.Trans(x, y)))

    def write(self, path):
        self.layout.write(str(path))
