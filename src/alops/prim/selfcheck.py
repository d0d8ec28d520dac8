from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from alops import kit
from alops.prim.units import nm

CENTROID_NM = 5
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]


class InputError(Exception):
    """A layout the check cannot judge: never a pass."""


@dataclass
class Plan:
    """What a cell's labels must hold and how its gates are judged.

    pairs are the gate ports whose centroids must coincide, and rails the port that
    every dummy of an NMOS or a PMOS row is tied to.
    """

    kind: str
    ports: list
    pairs: list
    rails: dict


@dataclass
class Item:
    name: str
    ok: bool
    figure: float | None = None
    message: str = ""


@dataclass
class Report:
    path: Path
    items: list = field(default_factory=list)

    @property
    def ok(self):
        return bool(self.items) and all(item.ok for item in self.items)

    def item(self, name):
        found = [item for item in self.items if item.name == name]
        return found[0] if found else None

    def lines(self, cell=None):
        """One line on a pass, naming no item; one line a failed item otherwise."""
        cell = cell or self.path.stem
        if self.ok:
            return [f"{cell}: self-check passed"]
        return [f"{cell}: {item.message}" for item in self.items if not item.ok]


@dataclass
class Gate:
    box: db.Box
    net: int
    left: int | None
    right: int | None
    pmos: bool

    @property
    def area(self):
        return self.box.area()

    @property
    def centre(self):
        return (self.box.left + self.box.right) / 2, (self.box.bottom + self.box.top) / 2


def um(value):
    return f"{value / 1000:.3f}"


def where(x, y):
    return f"({um(x)}, {um(y)}) um"


def present(path):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path} does not exist")
    if path.stat().st_size == 0:
        raise InputError(f"{path} is empty")
    return path


def read(path):
    path = present(path)
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).splitlines()[0] if str(error) else "no reason given"
        raise InputError(f"{path} cannot be read as a layout ({reason})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise InputError(f"{path} has {len(tops)} top cells, one is needed")
    if abs(layout.dbu - 0.001) > 1e-12:
        raise InputError(f"{path} has a database unit of {layout.dbu:g} um, the kit draws in 0.001 um")
    return layout, tops[0]


class Extraction:
    """The layout's own nets, from its drawn layers, flattened into the top cell."""

    def __init__(self, layout, top):
        self.layout = layout
        self.top = top
        self.texts = self.top_texts()
        # one circuit, so that every net found by a probe is a net of the top cell
        layout.flatten(top.cell_index(), -1, True)
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        self.regions = {}
        for name in ["Activ", "GatPoly", "Cont", "NWell", *METALS, *VIAS]:
            self.regions[name] = self.l2n.make_polygon_layer(layout.layer(*kit.layer(name)), name)
        activ, poly = self.regions["Activ"], self.regions["GatPoly"]
        self.gate = activ & poly
        self.diff = activ - poly
        self.l2n.register(self.gate, "gate")
        self.l2n.register(self.diff, "diff")

        # connectivity: diffusion and poly through contacts, then the metal stack
        cont = self.regions["Cont"]
        for region in [poly, self.diff, cont, *(self.regions[name] for name in METALS + VIAS)]:
            self.l2n.connect(region)
        self.l2n.connect(poly, cont)
        self.l2n.connect(self.diff, cont)
        self.l2n.connect(cont, self.regions["Metal1"])
        for via, below, above in zip(VIAS, METALS, METALS[1:]):
            self.l2n.connect(self.regions[below], self.regions[via])
            self.l2n.connect(self.regions[via], self.regions[above])
        self.l2n.extract_netlist()

        self.nwell = db.Region(top.begin_shapes_rec(layout.layer(*kit.layer("NWell")))).merged()

    def net(self, layer, x, y):
        region = self.regions[layer] if isinstance(layer, str) else layer
        net = self.l2n.probe_net(region, db.Point(round(x), round(y)))
        return None if net is None else net.cluster_id

    def top_texts(self):
        found = []
        for metal in METALS:
            index = self.layout.find_layer(*kit.layer(f"{metal}.text"))
            if index is None:
                continue
            for shape in self.top.shapes(index).each():
                if shape.is_text():
                    found.append((shape.text.string, metal, shape.text.trans.disp.x, shape.text.trans.disp.y))
        return found

    def labels(self):
        """Each text of the top cell on a metal's text layer: name, metal, place and net."""
        return [(name, metal, x, y, self.net(metal, x, y)) for name, metal, x, y in self.texts]

    def gates(self):
        result = []
        for polygon in self.gate.merged().each():
            box = polygon.bbox()
            x, y = box.center().x, box.center().y
            if not polygon.is_box():
                raise InputError(f"the gate at {where(x, y)} is not a rectangle")
            result.append(Gate(box, self.net("GatPoly", x, y),
                               self.net(self.diff, box.left - 1, y), self.net(self.diff, box.right + 1, y),
                               self.nwell.interacting(db.Region(box)).count() > 0))
        return result


def ports(extraction, plan):
    """The net of every port of the plan, from the top cell's labels."""
    nets = {}
    for name, metal, x, y, net in extraction.labels():
        if name not in plan.ports:
            continue
        if net is None:
            raise InputError(f"the label {name} at {where(x, y)} sits on no {metal}")
        if nets.setdefault(name, net) != net:
            raise InputError(f"the label {name} names two nets")
    missing = [name for name in plan.ports if name not in nets]
    if missing:
        raise InputError(f"no label {' '.join(missing)} in the top cell")
    by_net = {}
    for name, net in nets.items():
        by_net.setdefault(net, []).append(name)
    for names in by_net.values():
        if len(names) > 1:
            raise InputError(f"the ports {' and '.join(names)} are one net")
    return nets


def centroid(gates):
    area = sum(gate.area for gate in gates)
    x = sum(gate.area * gate.centre[0] for gate in gates) / area
    y = sum(gate.area * gate.centre[1] for gate in gates) / area
    return x, y


def nm_text(value):
    text = f"{value:.1f}"
    return text[:-2] if text.endswith(".0") else text


def centroid_item(groups):
    """groups: (A name, B name, A gates, B gates) of each pair; the worst axis of the worst pair."""
    worst = None
    for a, b, gates_a, gates_b in groups:
        if not gates_a or not gates_b:
            empty = a if not gates_a else b
            return Item("centroid", False, None, f"centroid of {empty} undefined: it drives no gate")
        (xa, ya), (xb, yb) = centroid(gates_a), centroid(gates_b)
        dx, dy = abs(xa - xb), abs(ya - yb)
        offset = max(dx, dy)
        if worst is None or offset > worst[0]:
            worst = (offset, a, b, dx, dy)
    offset, a, b, dx, dy = worst
    if offset <= CENTROID_NM:
        return Item("centroid", True, offset)
    return Item("centroid", False, offset,
                f"centroid off by {nm_text(offset)} nm ({a} against {b}: x {nm_text(dx)} nm, "
                f"y {nm_text(dy)} nm, at most {CENTROID_NM} nm)")


def rows(gates):
    """Gates grouped by the span of their channel in y, bottom row first, each left to right."""
    spans = {}
    for gate in gates:
        spans.setdefault((gate.box.bottom, gate.box.top), []).append(gate)
    return [sorted(row, key=lambda gate: gate.box.left) for _, row in sorted(spans.items())]


def dummies_item(gates, nets, plan, requested):
    ends = 0
    for number, row in enumerate(rows(gates), 1):
        rail = nets[plan.rails["pmos" if row[0].pmos else "nmos"]]
        tied = [gate.net == rail and gate.left == rail and gate.right == rail for gate in row]
        height = um(row[0].box.bottom)
        for end, order in (("left", tied), ("right", tied[::-1])):
            count = 0
            while count < len(order) and order[count]:
                count += 1
            ends += 1
            if count < requested:
                return Item("dummies", False, count,
                            f"dummy missing at the {end} end of row {number} (y {height} um): "
                            f"{count} of {requested} tied to its rail")
            if count > requested:
                return Item("dummies", False, count,
                            f"dummy gates at the {end} end of row {number} (y {height} um): "
                            f"{count} tied to its rail, {requested} requested")
    return Item("dummies", True, ends)


def gaps(values):
    return [b - a for a, b in zip(values, values[1:])]


def contacts_item(extraction):
    cont = extraction.regions["Cont"]
    diffusion = cont.interacting(extraction.diff).not_interacting(extraction.regions["GatPoly"])
    if diffusion.is_empty():
        return Item("contacts", False, None, "contact pitch: no source, drain or tap contact found")
    grid = nm(kit.grid())
    closest = None
    for island in extraction.regions["Activ"].merged().each():
        boxes = [polygon.bbox() for polygon in diffusion.interacting(db.Region(island)).each()]
        if not boxes:
            continue
        columns, lines = {}, {}
        for box in boxes:
            columns.setdefault(box.center().x, []).append(box.center().y)
            lines.setdefault(box.center().y, []).append(box.center().x)
        for axis, groups in (("down the column at x", columns), ("along the row at y", lines)):
            spans = []
            for position, values in groups.items():
                values = sorted(values)
                spans += [(gap, position, values) for gap in gaps(values)]
            if spans and max(spans)[0] - min(spans)[0] > grid:
                low, high = min(spans), max(spans)
                return Item("contacts", False, None,
                            f"contact pitch: a gap of {high[0]} nm {axis} {um(high[1])} um against "
                            f"{low[0]} nm at {um(low[1])} um, more than the {grid} nm grid apart")
        large = len(columns) > kit.rule("Cnt_b1_nr") and len(lines) > kit.rule("Cnt_b1_nr")
        key = "Cnt_b1" if large else "Cnt_b"
        limit = nm(kit.rule(key))
        island_contacts = db.Region(boxes)
        for pair in island_contacts.space_check(2 * limit).each():
            distance = pair.distance()
            if closest is None or distance < closest[0]:
                centre = pair.bbox().center()
                closest = (distance, key, limit, centre.x, centre.y)
    # contacts of different islands
    for pair in diffusion.space_check(nm(kit.rule("Cnt_b"))).each():
        distance = pair.distance()
        if closest is None or distance < closest[0]:
            centre = pair.bbox().center()
            closest = (distance, "Cnt_b", nm(kit.rule("Cnt_b")), centre.x, centre.y)
    if closest is None:
        return Item("contacts", True, None)
    distance, key, limit, x, y = closest
    if distance < limit:
        return Item("contacts", False, distance,
                    f"contact pitch: {distance} nm between contacts at {where(x, y)}, under {key} {limit} nm")
    return Item("contacts", True, distance)


def check(path, plans, dummies):
    """Judge the GDS at path against the first plan whose ports are all labelled."""
    report = Report(Path(path))
    try:
        layout, top = read(path)
        extraction = Extraction(layout, top)
        labelled = {name for name, *_ in extraction.labels()}
        chosen = [plan for plan in plans if set(plan.ports) <= labelled]
        if not chosen:
            wanted = " or ".join(" ".join(plan.ports) for plan in plans)
            raise InputError(f"the top cell {top.name} has no port labels of a known cell ({wanted})")
        plan = chosen[0]
        gates = extraction.gates()
        if not gates:
            raise InputError(f"the top cell {top.name} has no gate (GatPoly over Activ)")
        nets = ports(extraction, plan)
        by_net = {}
        for gate in gates:
            by_net.setdefault(gate.net, []).append(gate)
        groups = [(a, b, by_net.get(nets[a], []), by_net.get(nets[b], [])) for a, b in plan.pairs]
        report.items = [centroid_item(groups), dummies_item(gates, nets, plan, dummies),
                        contacts_item(extraction)]
    except InputError as error:
        report.items = [Item("input", False, None, str(error))]
    return report
