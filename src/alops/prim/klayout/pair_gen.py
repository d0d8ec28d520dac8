import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import draw  # noqa: E402
from draw import kit, nm, snap  # noqa: E402
from alops.prim.units import length_text  # noqa: E402

rule = kit.rule
place = kit.place


def pattern(centroid, fingers):
    """Finger sequences of the rows of one device, bottom row first."""
    if centroid == "ABBA":
        return [list("ABBA" * (fingers // 2))]
    return [list("AB" * (fingers // 2)), list("BA" * (fingers // 2))]


def islands(sequence):
    """Split a row into diffusion islands that share strips.

    Each gate sits between its source strip and its drain strip, so neighbours may share a
    strip only where it is the same net for both: S between A and B, DA between two A, and
    the rail between two dummies. Elsewhere the diffusion breaks.
    """
    result = []
    for label in sequence:
        if label == "X":
            nets = ("rail", "rail")
        else:
            nets = (f"D{label}", "S")
        if result and result[-1]["strips"][-1] in nets:
            left = result[-1]["strips"][-1]
            right = nets[1] if nets[0] == left else nets[0]
            result[-1]["gates"].append(label)
            result[-1]["strips"].append(right)
        else:
            result.append({"gates": [label], "strips": [nets[0], nets[1]]})
    return result


class Row:
    """One row of fingers with its dummies, gate and source-drain buses and tap.

    Drawn with the gate side up; a mirrored row has its gate side down, so two rows can face
    each other across their gate buses.
    """

    def __init__(self, canvas, device, sequence, nets, w, l, y0, mirror):
        self.canvas = canvas
        self.device = device
        self.nets = nets
        self.w = nm(w)
        self.l = nm(l)
        self.y0 = y0
        self.sign = -1 if mirror else 1
        self.mirror = mirror
        self.pitch = nm(rule("Cnt_a") + 2 * rule("Cnt_f")) + self.l
        self.end = nm(2 * rule("Cnt_c") + rule("Cnt_a"))
        self.islands = islands(sequence)
        self.buses = {}
        self.gates = []
        self.strips = []
        x = 0
        for island in self.islands:
            island["x"] = x
            for k, net in enumerate(island["strips"]):
                self.strips.append((x + self.end // 2 + k * self.pitch, net))
            for k, label in enumerate(island["gates"]):
                self.gates.append((x + self.end - nm(rule("Cnt_c")) + nm(rule("Cnt_f"))
                                   + k * self.pitch, label))
            x += self.end + len(island["gates"]) * self.pitch + nm(place("island_gap"))
        self.length = x - nm(place("island_gap"))
        tap_top = self.bus_y("DB") - nm(place("bus_width")) // 2 - nm(place("tap_gap"))
        self.tap = (tap_top - self.tap_height(), tap_top)

    def tap_height(self):
        return nm(kit.tap_height(self.device))

    def y(self, local):
        return self.y0 + self.sign * local

    def box(self, layer, x0, y0, x1, y1):
        self.canvas.box(layer, x0, self.y(y0), x1, self.y(y1))

    def via(self, bottom, top, x, y):
        self.canvas.via(bottom, top, x, self.y(y))

    def bus_y(self, net):
        gate_side = {"GA": 0, "GB": 1}
        first, pitch = nm(place("bus_first")), nm(place("bus_pitch"))
        if net in gate_side:
            return self.w + first + gate_side[net] * pitch
        return -(first + {"S": 0, "DA": 1, "DB": 2}[net] * pitch)

    def draw(self):
        pcell = kit.DEVICES[self.device]["pcell"]
        half_pad = nm(place("via_pad")[0]) // 2
        half_height = nm(place("via_pad")[1]) // 2
        poly = nm(place("poly_pad")) // 2
        strip = nm(place("strip")) // 2
        overlap = nm(place("strip_overlap"))
        for island in self.islands:
            count = len(island["gates"])
            params = {"w": length_text(self.w * count), "l": length_text(self.l), "ng": str(count)}
            self.canvas.pcell(pcell, params, island["x"], self.y0, self.mirror)

        pad = nm(place("gate_pad"))
        for x, label in self.gates:
            centre = x + snap(self.l // 2)
            if label == "X":
                self.box("GatPoly", x, -pad - poly, x + self.l, 0)
                self.via("GatPoly", "Metal1", centre, -pad)
                continue
            bus = self.bus_y("G" + label)
            self.box("GatPoly", x, self.w, x + self.l, self.w + pad + poly)
            self.via("GatPoly", "Metal1", centre, self.w + pad)
            self.box("Metal1", centre - half_pad, self.w + pad - half_height, centre + half_pad, bus + half_height)
            self.via("Metal1", "Metal2", centre, bus)
            self.buses.setdefault("G" + label, []).append(centre)

        tap_bottom, tap_top = self.tap
        for x, net in self.strips:
            if net == "rail":
                self.box("Metal1", x - strip, (tap_bottom + tap_top) // 2, x + strip, overlap)
                continue
            bus = self.bus_y(net)
            self.box("Metal1", x - strip, bus, x + strip, overlap)
            self.via("Metal1", "Metal2", x, bus)
            self.buses.setdefault(net, []).append(x)

        # dummy gates join their strips below the row
        for island in self.islands:
            if island["gates"][0] != "X":
                continue
            left = island["x"] + self.end // 2
            right = left + len(island["gates"]) * self.pitch
            self.box("Metal1", left - half_pad, -pad - half_pad, right + half_pad, -pad + half_pad)

        tap = kit.DEVICES[self.device]["tap"]
        size = {"w": length_text(self.length), "l": length_text(self.tap_height())}
        origin = self.y(self.tap[1]) if self.mirror else self.y(self.tap[0])
        cell = self.canvas.pcell(tap, size, 0, origin)

        # bridge the slit of up to 10 nm between an end rail strip and the tap metal, which
        # fails M1.b and comes from the tap PCell centring its contacts
        metal = cell.bbox_per_layer(self.canvas.index("Metal1")).moved(0, origin)
        for x, net in self.strips:
            if net == "rail" and x + strip < metal.left:
                self.canvas.box("Metal1", x - strip, metal.bottom, metal.left, metal.top)
            if net == "rail" and x - strip > metal.right:
                self.canvas.box("Metal1", metal.right, metal.bottom, x + strip, metal.top)

        # implant, thick oxide and well over the whole row
        margin = nm(rule("TGO_c")) + pad + poly
        ends = nm(rule("TGO_a")) + nm(place("tgo_over_row"))
        self.box("ThickGateOx", -ends, -margin, self.length + ends, self.w + margin)
        if self.device == "pmos":
            over = nm(place("psd_over_row"))
            self.box("pSD", -nm(rule("pSD_c")), -over, self.length + nm(rule("pSD_c")), self.w + over)

    def extent(self):
        """Lowest and highest y of the row, tap and well included, in the top cell."""
        well = nm(place("well_margin")) if self.device == "pmos" else 0
        top = self.w + nm(place("bus_first")) + nm(place("bus_pitch")) + nm(place("bus_width")) // 2 + well
        bottom = self.tap[0] - well
        return sorted((self.y(bottom), self.y(top)))


def build(params, out):
    canvas = draw.Canvas(params["name"])
    kind = params["kind"]
    devices = ["nmos", "pmos"] if kind == "stacked" else [kind]
    rows = []
    y = 0
    for device in devices:
        if kind == "stacked":
            letter = device[0].upper()
            nets = {"GA": f"G{letter}A", "GB": f"G{letter}B", "DA": "DA", "DB": "DB", "S": f"S{letter}",
                    "rail": "VSS" if device == "nmos" else "VDD"}
        else:
            nets = {"GA": "GA", "GB": "GB", "DA": "DA", "DB": "DB", "S": "S", "rail": "B"}
        for sequence in pattern(params["centroid"], params["fingers"]):
            mirror = len(rows) % 2 == 1
            sequence = ["X"] * params["dummies"] + sequence + ["X"] * params["dummies"]
            # place the row so that its lowest shape sits one row gap above the last
            low, _ = Row(canvas, device, sequence, nets, params["w"], params["l"], 0, mirror).extent()
            start = y - low if not rows else y + nm(place("row_gap")) - low
            row = Row(canvas, device, sequence, nets, params["w"], params["l"], start, mirror)
            row.draw()
            rows.append(row)
            y = row.extent()[1]
    wells(canvas, rows)
    join(canvas, rows)
    canvas.write(Path(out) / f"{params['name']}.gds")



def wells(canvas, rows):
    """One NWell over every PMOS row, so that the netlist's single well net holds."""
    margin = nm(place("well_margin"))
    reach = nm(place("gate_pad")) + nm(place("poly_pad")) // 2
    spans = []
    for row in rows:
        if row.device == "pmos":
            spans += [row.y(row.tap[0]), row.y(row.tap[1]), row.y(-reach), row.y(row.w + reach)]
    if spans:
        length = max(row.length for row in rows if row.device == "pmos")
        canvas.box("NWell", -margin, min(spans) - margin, length + margin, max(spans) + margin)


def join(canvas, rows):
    """Label each net once and join its buses and taps across rows in Metal3 at the right."""
    half = nm(place("bus_width")) // 2
    pad = nm(place("via_pad")[0]) // 2
    tap_via = nm(place("tap_via"))
    right = max(row.length for row in rows)
    pieces = {}
    for row in rows:
        for key, xs in row.buses.items():
            pieces.setdefault(row.nets[key], []).append((row, row.y(row.bus_y(key)), min(xs), max(xs)))
        tap_y = row.y((row.tap[0] + row.tap[1]) // 2)
        pieces.setdefault(row.nets["rail"], []).append((row, tap_y, None, None))

    column = right + nm(place("join_pitch"))
    for net, found in pieces.items():
        joined = len(found) > 1
        for index, (row, y, x0, x1) in enumerate(found):
            if x0 is None:
                if index == 0:
                    canvas.label("Metal1.text", net, nm(place("label_inset")), y)
                if joined:
                    canvas.via("Metal1", "Metal2", row.length - tap_via, y)
                    canvas.box("Metal2", row.length - tap_via - pad, y - half, column + half, y + half)
                continue
            end = column + half if joined else x1 + pad
            canvas.box("Metal2", x0 - pad, y - half, end, y + half)
            if index == 0:
                canvas.label("Metal2.text", net, x0, y)
        if joined:
            ys = [y for _, y, _, _ in found]
            for y in ys:
                canvas.via("Metal2", "Metal3", column, y)
            canvas.box("Metal3", column - half, min(ys) - half, column + half, max(ys) + half)
            column += nm(place("join_pitch"))


build(draw.load(params), out)  # noqa: F821  (params and out come from klayout -rd)
