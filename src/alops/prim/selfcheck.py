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
    every dummy of an NMOS or a PMOS row is tied to. A plan with a source port (a mirror,
    whose gates are all one net) pairs drain ports instead, and a gate counts for the net
    of its diffusion side that is not on the source. A capacitor array (kind caparray)
    holds each top-plate port of pairs to the array's centre, and its ring of units to the
    dummy port. A resistor array (kind resarray) gives the two ends of each string as a pair,
    and the dummy port that both heads of every dummy segment are tied to.
    """

    kind: str
    ports: list
    pairs: list
    rails: dict
    source: str | None = None
    dummy: str | None = None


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
        for name in ["Activ", "GatPoly", "PolyRes", "Cont", "NWell", "MIM", "Vmim", *METALS, *VIAS]:
            self.regions[name] = self.l2n.make_polygon_layer(layout.layer(*kit.layer(name)), name)
        # the body of an rppd is drawn on PolyRes alone and is left out of the connectivity, so
        # that each of its GatPoly heads is a net of its own
        self.bodies = self.regions["PolyRes"]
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

        # the top plate of a MIM reaches TopMetal1 through Vmim
        self.l2n.connect(self.regions["MIM"])
        self.l2n.connect(self.regions["Vmim"])
        self.l2n.connect(self.regions["MIM"], self.regions["Vmim"])
        self.l2n.connect(self.regions["Vmim"], self.regions["TopMetal1"])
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


def unit_net(gate, plan, nets):
    """The net a gate is grouped by for the centroid: its gate net, or its drain where the
    plan names a source; a gate with no side, or both, on the source belongs to no unit."""
    if plan.source is None:
        return gate.net
    sides = {gate.left, gate.right}
    source = nets[plan.source]
    if source not in sides or len(sides) != 2:
        return None
    drain, = sides - {source}
    return drain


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


def array(boxes, size, limit):
    """True when the contacts hold a block of size by size closer than limit both ways, which
    is where the kit's deck asks Cnt_b1 in one direction."""
    centres = {(box.center().x, box.center().y) for box in boxes}
    xs = sorted({x for x, _ in centres})
    ys = sorted({y for _, y in centres})
    if len(xs) < size or len(ys) < size:
        return False
    pitch_x, pitch_y = min(gaps(xs)), min(gaps(ys))
    contact = max(max(box.width(), box.height()) for box in boxes)
    if pitch_x - contact >= limit or pitch_y - contact >= limit:
        return False
    return any(all((x + i * pitch_x, y + j * pitch_y) in centres for i in range(size) for j in range(size))
               for x, y in centres)


def contacts_item(extraction):
    cont = extraction.regions["Cont"]
    diffusion = cont.interacting(extraction.diff).not_interacting(extraction.regions["GatPoly"])
    if diffusion.is_empty():
        return Item("contacts", False, None, "contact pitch: no source, drain or tap contact found")
    grid = nm(kit.grid())
    pairs = []
    for island in extraction.regions["Activ"].merged().each():
        boxes = [polygon.bbox() for polygon in diffusion.interacting(db.Region(island)).each()]
        if not boxes:
            continue
        columns, lines = {}, {}
        for box in boxes:
            columns.setdefault(box.center().x, []).append(box.center().y)
            lines.setdefault(box.center().y, []).append(box.center().x)
        # a longer gap counts only where diffusion runs between the two contacts; across the
        # hole of a ring it is no gap in a line of contacts
        within = db.Region(island)
        for axis, groups in (("down the column at x", columns), ("along the row at y", lines)):
            spans = []
            for position, values in groups.items():
                values = sorted(values)
                spans += [(b - a, position, a, b) for a, b in zip(values, values[1:])]
            if not spans:
                continue
            low = min(spans)
            for gap, position, a, b in sorted(spans, reverse=True):
                if gap - low[0] <= grid:
                    break
                line = db.Box(position, a, position + 1, b) if "column" in axis else db.Box(a, position, b, position + 1)
                if (db.Region(line) - within).is_empty():
                    return Item("contacts", False, None,
                                f"contact pitch: a gap of {gap} nm {axis} {um(position)} um against "
                                f"{low[0]} nm at {um(low[1])} um, more than the {grid} nm grid apart")
        large = array(boxes, round(kit.rule("Cnt_b1_nr")) + 1, nm(kit.rule("Cnt_b1")))
        key = "Cnt_b1" if large else "Cnt_b"
        pairs += [(pair, key) for pair in db.Region(boxes).space_check(2 * nm(kit.rule(key))).each()]
    # contacts of different islands
    pairs += [(pair, "Cnt_b") for pair in diffusion.space_check(nm(kit.rule("Cnt_b"))).each()]
    if not pairs:
        return Item("contacts", True, None)

    # the figure is the closest pair; a failure names the pair furthest under its own rule
    closest = min(pair.distance() for pair, _ in pairs)
    pair, key = max(pairs, key=lambda found: (nm(kit.rule(found[1])) - found[0].distance(), -found[0].distance()))
    distance, limit, centre = pair.distance(), nm(kit.rule(key)), pair.bbox().center()
    if distance < limit:
        return Item("contacts", False, distance,
                    f"contact pitch: {distance} nm between contacts at {where(centre.x, centre.y)}, "
                    f"under {key} {limit} nm")
    return Item("contacts", True, closest)


SIDES = ("bottom", "top", "left", "right")
RING_ABSENT = "ring open: no tap diffusion goes around the gates"


def side_bands(outer, width):
    """The four sides of a ring of the given width, bottom and top over its whole length."""
    return {
        "bottom": db.Box(outer.left, outer.bottom, outer.right, outer.bottom + width),
        "top": db.Box(outer.left, outer.top - width, outer.right, outer.top),
        "left": db.Box(outer.left, outer.bottom + width, outer.left + width, outer.top - width),
        "right": db.Box(outer.right - width, outer.bottom + width, outer.right, outer.top - width),
    }


def thickness(region, outer):
    """The ring's width: what most of its probes find, each sounded where it reaches the outer
    edge, and the narrower of two widths found as often. A neck under one probe then shows as a
    gap in the ring's band rather than setting the width of the whole ring."""
    found = []
    for k in (1, 2, 3):
        x = outer.left + k * outer.width() // 4
        y = outer.bottom + k * outer.height() // 4
        probes = {"bottom": db.Box(x, outer.bottom, x + 1, outer.top), "top": db.Box(x, outer.bottom, x + 1, outer.top),
                  "left": db.Box(outer.left, y, outer.right, y + 1), "right": db.Box(outer.left, y, outer.right, y + 1)}
        for side, probe in probes.items():
            for piece in (region & db.Region(probe)).each():
                box = piece.bbox()
                edge = {"bottom": box.bottom == outer.bottom, "top": box.top == outer.top,
                        "left": box.left == outer.left, "right": box.right == outer.right}[side]
                if edge:
                    found.append(box.height() if side in ("bottom", "top") else box.width())
    if not found:
        return None
    return min(found, key=lambda width: (-found.count(width), width))


def side_of(box, bands):
    for side in SIDES:
        if bands[side].overlaps(box):
            return side
    return "inside"


def ring_item(extraction, gates):
    """The outermost tap diffusion around every gate: diffusion and metal1 closed all round,
    and contacts along every side."""
    core = db.Box()
    for gate in gates:
        core += gate.box
    activ = extraction.regions["Activ"].merged()
    candidates = [polygon for polygon in activ.each()
                  if polygon.bbox().contains(core.p1) and polygon.bbox().contains(core.p2)
                  and polygon.bbox() != core and not db.Region(polygon).interacting(extraction.gate).count()]
    if not candidates:
        return Item("ring", False, None, RING_ABSENT)
    ring = max(candidates, key=lambda polygon: polygon.bbox().area())
    outer = ring.bbox()
    region = db.Region(ring)
    width = thickness(region, outer)
    if not width:
        return Item("ring", False, None, f"ring open: the diffusion at {where(outer.left, outer.bottom)} "
                                         f"has no side")
    bands = side_bands(outer, width)
    band = db.Region(outer) - db.Region(outer.enlarged(-width, -width))
    metal = extraction.regions["Metal1"].merged()
    for what, layer in (("diffusion", region), ("metal", metal)):
        missing = (band - layer).merged()
        if not missing.is_empty():
            gap = max(missing.each(), key=lambda polygon: polygon.area()).bbox()
            return Item("ring", False, None,
                        f"ring open: the {what} has a gap of {gap.width()} by {gap.height()} nm on the "
                        f"{side_of(gap, bands)} side at {where(gap.center().x, gap.center().y)}")

    contacts = extraction.regions["Cont"].inside(db.Region(ring))
    rows = {}
    for side in SIDES:
        boxes = [polygon.bbox() for polygon in contacts.interacting(db.Region(bands[side])).each()]
        across = {(box.center().y if side in ("bottom", "top") else box.center().x) for box in boxes}
        along = sorted({(box.center().x if side in ("bottom", "top") else box.center().y) for box in boxes})
        rows[side] = len(across)
        if not along:
            return Item("ring", False, None, f"ring open: no contacts along the {side} side")
        start, end = ((bands[side].left, bands[side].right) if side in ("bottom", "top")
                      else (bands[side].bottom, bands[side].top))
        steps = gaps(along)
        pitch = min(steps) if steps else None
        reach = max(along[0] - start, end - along[-1])
        longest = max(steps) if steps else 0
        if pitch is not None and longest > pitch + nm(kit.grid()) or reach > width + (pitch or width):
            return Item("ring", False, None, f"ring open: the contacts along the {side} side break off "
                                             f"({longest} nm between two, {reach} nm left at an end)")
    fewest = min(SIDES, key=lambda side: rows[side])
    if rows[fewest] != max(rows.values()):
        return Item("ring", False, None, f"ring open: the {fewest} side is {rows[fewest]} contacts deep "
                                         f"where another is {max(rows.values())}")
    return Item("ring", True, width)


@dataclass
class Unit:
    box: db.Box
    top: int | None
    bottom: int | None


def capacitor_items(extraction, plan, nets):
    """Each capacitor's top-plate centroid at the array's centre, and the outer ring of units
    dummies with both plates on the dummy port."""
    units = []
    for polygon in extraction.regions["MIM"].merged().each():
        box = polygon.bbox()
        x, y = box.center().x, box.center().y
        units.append(Unit(box, extraction.net("MIM", x, y), extraction.net("Metal5", x, y)))
    if not units:
        raise InputError(f"the top cell {extraction.top.name} has no MIM unit")
    array = db.Box()
    for unit in units:
        array += unit.box
    centre = array.center()

    items = []
    if plan.pairs:
        worst = None
        for name, _ in plan.pairs:
            mine = [unit for unit in units if unit.top == nets[name]]
            if not mine:
                return [Item("centroid", False, None, f"centroid of {name} undefined: it holds no unit")]
            area = sum(unit.box.area() for unit in mine)
            x = sum(unit.box.area() * unit.box.center().x for unit in mine) / area
            y = sum(unit.box.area() * unit.box.center().y for unit in mine) / area
            dx, dy = abs(x - centre.x), abs(y - centre.y)
            if worst is None or max(dx, dy) > worst[0]:
                worst = (max(dx, dy), name, dx, dy)
        offset, name, dx, dy = worst
        if offset <= CENTROID_NM:
            items.append(Item("centroid", True, offset))
        else:
            items.append(Item("centroid", False, offset,
                              f"centroid off by {nm_text(offset)} nm ({name} against the array centre: "
                              f"x {nm_text(dx)} nm, y {nm_text(dy)} nm, at most {CENTROID_NM} nm)"))

    # the ring: every unit in the outermost column or row of units
    dummy = nets[plan.dummy]
    lefts = sorted({unit.box.center().x for unit in units})
    bottoms = sorted({unit.box.center().y for unit in units})
    sides = {"left": lambda unit: unit.box.center().x == lefts[0],
             "right": lambda unit: unit.box.center().x == lefts[-1],
             "bottom": lambda unit: unit.box.center().y == bottoms[0],
             "top": lambda unit: unit.box.center().y == bottoms[-1]}
    ring = {(unit.box.center().x, unit.box.center().y) for unit in units
            if any(on(unit) for on in sides.values())}
    ring = len(ring)
    for side, on in sides.items():
        for unit in sorted(units, key=lambda unit: (unit.box.center().x, unit.box.center().y)):
            if not on(unit):
                continue
            if unit.top != dummy or unit.bottom != dummy:
                centre_of = unit.box.center()
                items.append(Item("dummies", False, ring,
                                  f"dummy missing at the {side} side of the array: the unit at "
                                  f"{where(centre_of.x, centre_of.y)} has a plate off {plan.dummy}"))
                return items
    for unit in units:
        if unit.bottom != dummy:
            centre_of = unit.box.center()
            items.append(Item("dummies", False, ring, f"the unit at {where(centre_of.x, centre_of.y)} has "
                                                      f"its bottom plate off {plan.dummy}"))
            return items
    items.append(Item("dummies", True, ring))
    return items


@dataclass
class Segment:
    box: db.Box
    bottom: int | None
    top: int | None

    @property
    def area(self):
        return self.box.area()

    @property
    def centre(self):
        return (self.box.left + self.box.right) / 2, (self.box.bottom + self.box.top) / 2


def string_name(pair):
    return f"{pair[0]} to {pair[1]}"


def trace(segments, start, end, pair):
    """The segments of one string in series from the net start to the net end."""
    path, net = [], start
    while not (path and net == end):
        ahead = [segment for segment in segments if net in (segment.bottom, segment.top)
                 and all(segment is not taken for taken in path)]
        if len(ahead) != 1:
            x, y = path[-1].centre if path else (None, None)
            place = f" after the segment at {where(x, y)}" if path else ""
            what = "is open" if not ahead else f"branches into {len(ahead)} segments"
            return None, Item("strings", False, len(path), f"string {string_name(pair)} {what}{place}, "
                                                           f"{len(path)} segments from {pair[0]}")
        segment, = ahead
        if segment.bottom == segment.top:
            return None, Item("strings", False, len(path), f"string {string_name(pair)} has the segment at "
                                                           f"{where(*segment.centre)} shorted head to head")
        path.append(segment)
        net = segment.top if net == segment.bottom else segment.bottom
    return path, None


def resistor_items(extraction, plan, nets, requested):
    """Each string traced from its P port to its N port, all of equal segments, on one
    centroid, and the requested dummies at both row ends with both heads on the dummy port."""
    segments = []
    for polygon in extraction.bodies.merged().each():
        box = polygon.bbox()
        if not polygon.is_box():
            raise InputError(f"the resistor body at {where(box.center().x, box.center().y)} is not a rectangle")
        x = box.center().x
        segments.append(Segment(box, extraction.net("GatPoly", x, box.bottom - 1),
                                extraction.net("GatPoly", x, box.top + 1)))
    if not segments:
        raise InputError(f"the top cell {extraction.top.name} has no resistor body (PolyRes)")
    segments.sort(key=lambda segment: (segment.box.left, segment.box.bottom))

    dummy = nets[plan.dummy]
    tied = [segment.bottom == dummy and segment.top == dummy for segment in segments]
    items = []
    for end, order in (("left", tied), ("right", tied[::-1])):
        count = 0
        while count < len(order) and order[count]:
            count += 1
        if count != requested:
            what = "dummy missing" if count < requested else "dummy segments"
            return [Item("dummies", False, count, f"{what} at the {end} end of the row: {count} tied to "
                                                  f"{plan.dummy}, {requested} requested")]
    items.append(Item("dummies", True, 2 * requested))

    strings = []
    active = [segment for segment, dummy_segment in zip(segments, tied) if not dummy_segment]
    for pair in plan.pairs:
        path, failure = trace(active, nets[pair[0]], nets[pair[1]], pair)
        if failure:
            return items + [failure]
        strings.append((pair, path))
    stray = [segment for segment in active if all(segment is not taken for _, path in strings for taken in path)]
    if stray:
        return items + [Item("strings", False, len(strings), f"the segment at {where(*stray[0].centre)} belongs "
                                                             f"to no string and is no dummy")]
    items.append(Item("strings", True, len(strings)))

    # strings of unequal count or size: the longest against the shortest
    def total(entry):
        return sum(segment.box.height() for segment in entry[1]), len(entry[1])

    def text(entry):
        widths = sorted({segment.box.width() for segment in entry[1]})
        lengths = sorted({segment.box.height() for segment in entry[1]})
        return (f"{string_name(entry[0])} {len(entry[1])} segments of {'/'.join(map(um, widths))} by "
                f"{'/'.join(map(um, lengths))} um")

    sizes = {(segment.box.width(), segment.box.height()) for _, path in strings for segment in path}
    if len(sizes) > 1 or len({len(path) for _, path in strings}) > 1:
        longest, shortest = max(strings, key=total), min(strings, key=total)
        against = f" against {text(shortest)}" if longest is not shortest else ""
        return items + [Item("segments", False, None, f"strings unequal: {text(longest)}{against}")]
    items.append(Item("segments", True, len(strings[0][1])))

    if len(strings) > 1:
        worst = None
        for index, (pair, path) in enumerate(strings):
            for other, other_path in strings[index + 1:]:
                (xa, ya), (xb, yb) = centroid(path), centroid(other_path)
                dx, dy = abs(xa - xb), abs(ya - yb)
                if worst is None or max(dx, dy) > worst[0]:
                    worst = (max(dx, dy), pair, other, dx, dy)
        offset, pair, other, dx, dy = worst
        if offset <= CENTROID_NM:
            items.append(Item("centroid", True, offset))
        else:
            items.append(Item("centroid", False, offset,
                              f"centroid off by {nm_text(offset)} nm ({string_name(pair)} against "
                              f"{string_name(other)}: x {nm_text(dx)} nm, y {nm_text(dy)} nm, at most {CENTROID_NM} nm)"))
    return items


def check(path, plans, dummies, ring=None):
    """Judge the GDS at path against the first plan whose ports are all labelled; ring True
    asks for a guard ring, False for none, None judges one where it is found."""
    report = Report(Path(path))
    try:
        layout, top = read(path)
        extraction = Extraction(layout, top)
        labelled = {name for name, *_ in extraction.labels()}
        chosen = [plan for plan in plans if set(plan.ports) <= labelled]
        if not chosen:
            # the smallest port set of each kind, so that the line stays short
            kinds = {}
            for plan in sorted(plans, key=lambda plan: len(plan.ports)):
                kinds.setdefault(plan.kind, " ".join(plan.ports))
            wanted = ", ".join(f"{kind} {ports}" for kind, ports in kinds.items())
            raise InputError(f"the top cell {top.name} has no port labels of a known cell ({wanted})")
        plan = chosen[0]
        if plan.kind == "caparray":
            report.items = capacitor_items(extraction, plan, ports(extraction, plan))
            return report
        if plan.kind == "resarray":
            report.items = resistor_items(extraction, plan, ports(extraction, plan), dummies)
            if ring:
                bodies = [Segment(polygon.bbox(), None, None) for polygon in extraction.bodies.merged().each()]
                report.items.append(ring_item(extraction, bodies))
            return report
        gates = extraction.gates()
        if not gates:
            raise InputError(f"the top cell {top.name} has no gate (GatPoly over Activ)")
        nets = ports(extraction, plan)
        by_net = {}
        for gate in gates:
            by_net.setdefault(unit_net(gate, plan, nets), []).append(gate)
        groups = [(a, b, by_net.get(nets[a], []), by_net.get(nets[b], [])) for a, b in plan.pairs]
        report.items = [centroid_item(groups), dummies_item(gates, nets, plan, dummies),
                        contacts_item(extraction)]
        # a ring is judged where one was asked for, or where tap diffusion goes round the gates
        item = ring_item(extraction, gates)
        if ring or (ring is None and item.message != RING_ABSENT):
            report.items.append(item)
    except InputError as error:
        report.items = [Item("input", False, None, str(error))]
    return report
