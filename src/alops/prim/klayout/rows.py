from dataclasses import dataclass

from alops import kit
from alops.prim.units import length_text, nm, snap

rule = kit.rule
place = kit.place


@dataclass
class Wiring:
    """The buses of a row and their nets.

    gates are the gate buses above the row and strips the source and drain buses below it,
    each listed nearest the row first. units gives the gate, drain and source bus of each
    gate label, and nets the net of every bus and of the rail of the dummies and tap.
    """

    gates: list
    strips: list
    units: dict
    nets: dict


def shared_gate(gate, drains, source, rail):
    """Wiring of units on one gate net and one source, told apart by their drains."""
    return Wiring(gates=["G"], strips=["S", *drains],
                  units={drain: ("G", drain, "S") for drain in drains},
                  nets={"G": gate, "S": source, **{drain: drain for drain in drains}, "rail": rail})


def islands(sequence, units):
    """Split a row into diffusion islands that share strips.

    Each gate sits between its source strip and its drain strip, so neighbours may share a
    strip only where it is the same net for both: the source between two units, a drain
    between two units of that drain, and the rail between two dummies. Elsewhere the
    diffusion breaks.
    """
    result = []
    for label in sequence:
        if label == "X":
            nets = ("rail", "rail")
        else:
            _, drain, source = units[label]
            nets = (drain, source)
        if result and result[-1]["strips"][-1] in nets:
            left = result[-1]["strips"][-1]
            right = nets[1] if nets[0] == left else nets[0]
            result[-1]["gates"].append(label)
            result[-1]["strips"].append(right)
        else:
            result.append({"gates": [label], "strips": [nets[0], nets[1]]})
    return result


def symmetric(sequence, units):
    """Islands whose breaks mirror about the centre of the row, so that a mirrored sequence
    keeps its centroid.

    Each half is split from its row end inwards. A centre gate stands alone, because its
    drain and source cannot both face neighbours that mirror each other, and the two halves
    of an even row share their centre strip where it is one net.
    """
    half = len(sequence) // 2
    left = islands(sequence[:half], units)
    right = [{"gates": island["gates"][::-1], "strips": island["strips"][::-1]}
             for island in reversed(islands(sequence[::-1][:half], units))]
    centre = islands(sequence[half:len(sequence) - half], units)
    if not centre and left and right and left[-1]["strips"][-1] == right[0]["strips"][0]:
        joined = right.pop(0)
        left[-1]["gates"] += joined["gates"]
        left[-1]["strips"] += joined["strips"][1:]
    return left + centre + right


class Row:
    """One row of fingers with its dummies, gate and source-drain buses and tap.

    Drawn with the gate side up; a flipped row has its gate side down, so two rows can face
    each other across their gate buses. With no canvas, a row only measures itself.
    """

    def __init__(self, canvas, device, wiring, row_islands, w, l, y0, flipped):
        self.canvas = canvas
        self.device = device
        self.wiring = wiring
        self.nets = wiring.nets
        self.w = nm(w)
        self.l = nm(l)
        self.y0 = y0
        self.sign = -1 if flipped else 1
        self.flipped = flipped
        self.pitch = nm(rule("Cnt_a") + 2 * rule("Cnt_f")) + self.l
        self.end = nm(2 * rule("Cnt_c") + rule("Cnt_a"))
        self.islands = row_islands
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
        tap_top = self.bus_y(wiring.strips[-1]) - nm(place("bus_width")) // 2 - nm(place("tap_gap"))
        self.tap = (tap_top - self.tap_height(), tap_top)

    def tap_height(self):
        return nm(kit.tap_height(self.device))

    def y(self, local):
        return self.y0 + self.sign * local

    def box(self, layer, x0, y0, x1, y1):
        self.canvas.box(layer, x0, self.y(y0), x1, self.y(y1))

    def via(self, bottom, top, x, y):
        self.canvas.via(bottom, top, x, self.y(y))

    def bus_y(self, key):
        first, pitch = nm(place("bus_first")), nm(place("bus_pitch"))
        if key in self.wiring.gates:
            return self.w + first + self.wiring.gates.index(key) * pitch
        return -(first + self.wiring.strips.index(key) * pitch)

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
            self.canvas.pcell(pcell, params, island["x"], self.y0, self.flipped)

        pad = nm(place("gate_pad"))
        for x, label in self.gates:
            centre = x + snap(self.l // 2)
            if label == "X":
                self.box("GatPoly", x, -pad - poly, x + self.l, 0)
                self.via("GatPoly", "Metal1", centre, -pad)
                continue
            key = self.wiring.units[label][0]
            bus = self.bus_y(key)
            self.box("GatPoly", x, self.w, x + self.l, self.w + pad + poly)
            self.via("GatPoly", "Metal1", centre, self.w + pad)
            self.box("Metal1", centre - half_pad, self.w + pad - half_height, centre + half_pad, bus + half_height)
            self.via("Metal1", "Metal2", centre, bus)
            self.buses.setdefault(key, []).append(centre)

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
        origin = self.y(self.tap[1]) if self.flipped else self.y(self.tap[0])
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
        buses = (len(self.wiring.gates) - 1) * nm(place("bus_pitch"))
        top = self.w + nm(place("bus_first")) + buses + nm(place("bus_width")) // 2 + well
        bottom = self.tap[0] - well
        return sorted((self.y(bottom), self.y(top)))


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
    """Label each net once and join its buses and taps in Metal3 at the right, across rows
    and between the gate and strip buses of one net."""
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
