import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from alops import kit
from alops.prim import common
from alops.prim.units import nm

FLOORPLAN = Path("design/rxchain/floorplan.toml")
# the widest finger a block draws, um
FINGER_MAX = 10.0
PRIMITIVES = ("pair", "mirror", "resarray", "row")
TRANSISTORS = {"sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos"}
VALUE = re.compile(r"^([+-]?(\d+(\.\d*)?|\.\d+)([eE][+-]?\d+)?)u$")
FIELD = re.compile(r"\{([A-Za-z_][\w.]*)\}")


class LayoutError(ValueError):
    """A floorplan that cannot be drawn: one line naming the cell and the part."""


@dataclass
class Device:
    name: str
    nodes: list
    model: str
    w: float
    l: float
    line: str

    def node(self, role):
        return self.nodes[{"d": 0, "g": 1, "s": 2, "b": 3, "p": 0, "n": 1}[role]]


@dataclass
class Part:
    """One primitive of a cell: how it is drawn, the net of each of its ports, and the devices of
    the schematic that it replaces, written as drawn."""

    name: str
    primitive: str
    params: dict
    nets: dict
    written: dict = field(default_factory=dict)
    beside: str | None = None

    @property
    def cell(self):
        return self.params["name"]


def length(value):
    """A length in um as the schematic writes it: 3.775 gives '3.775u'."""
    text = f"{value:.6f}".rstrip("0").rstrip(".")
    return f"{text}u"


def tag(value):
    """A length for a cell name: 3.775 gives '3p775'."""
    return f"{value:.6f}".rstrip("0").rstrip(".").replace(".", "p")


def nearest(value):
    """To the nearest grid step, halves up."""
    # the quotient is rounded first, because 0.565 / 2 / 0.005 comes out a hair under 56.5
    step = kit.grid()
    return round(math.floor(round(value / step, 6) + 0.5) * step, 6)


def read_floorplan(path=FLOORPLAN):
    return common.read_toml(path, LayoutError)


def floorplan_of(floorplan, cell):
    """The floorplan section that lists cell, or None."""
    for section, table in floorplan.items():
        if isinstance(table, dict) and cell in table.get("cells", []):
            return section, table
    return None, None


def devices(text, where):
    """The kit devices of a written subcircuit, by instance name."""
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0][0].upper() != "X":
            continue
        names = [item for item in fields[1:] if "=" not in item]
        params = dict(item.split("=", 1) for item in fields[1:] if "=" in item)
        model = names[-1].lower() if names else ""
        if model not in (*TRANSISTORS, "rppd", "cap_cmim"):
            continue
        # fingers and segments are written with ng=1 m=1, so a multiplier would be lost
        for key in ("m", "ng"):
            if not re.fullmatch(r"1(\.0*)?", params.get(key, "1")):
                raise LayoutError(f"{where}: {fields[0]} has {key}={params[key]}, and a part draws one device a line")
        sizes = {}
        for key in ("w", "l"):
            match = VALUE.match(params.get(key, ""))
            if not match:
                raise LayoutError(f"{where}: {fields[0]} has {key}={params.get(key)!r}, not a length in um")
            sizes[key] = float(match.group(1))
        found[fields[0].lower()] = Device(fields[0], names[:-1], model, sizes["w"], sizes["l"], line)
    return found


def fingers(widths, even):
    """The fewest fingers, even where asked, whose width stays within FINGER_MAX for every one
    of widths, and each width split into that many on the grid."""
    count = 2 if even else 1
    while max(widths) / count > FINGER_MAX + 1e-9:
        count += 2 if even else 1
    return count, [nearest(width / count) for width in widths]


def narrow(where, kind, width, count):
    least = kit.limits(kind)["minW"]
    if width < least - 1e-9:
        raise LayoutError(f"{where}: {count} fingers of {width:g} um are under the {least:g} um of the "
                          f"{kind} PCell")


def same(where, what, values):
    values = list(values)
    if len(set(values)) != 1:
        raise LayoutError(f"{where}: {what} differ ({', '.join(map(str, values))})")
    return values[0]


def pick(found, names, where, models):
    result = []
    for name in names:
        device = found.get(name.lower())
        if device is None:
            raise LayoutError(f"{where}: the cell has no device {name}")
        if device.model not in models:
            raise LayoutError(f"{where}: {name} is a {device.model}, not {' or '.join(models)}")
        result.append(device)
    return result


def finger_lines(device, count, width):
    model = device.model
    nodes = " ".join(device.nodes)
    return [f"{device.name}_{k} {nodes} {model} w={length(width)} l={length(device.l)} ng=1 m=1"
            for k in range(1, count + 1)]


def pair_part(spec, found, where, out):
    kind = spec.get("kind")
    models = ["sg13_hv_nmos", "sg13_hv_pmos"] if kind == "stacked" else [f"sg13_hv_{kind}"]
    if kind not in ("nmos", "pmos", "stacked"):
        raise LayoutError(f"{where}: kind {kind!r} is not nmos, pmos or stacked")
    sides = {side: pick(found, spec.get(side, []), where, models) for side in ("a", "b")}
    if [len(sides["a"]), len(sides["b"])] != [len(models)] * 2:
        raise LayoutError(f"{where}: a and b each name {len(models)} device(s) ({', '.join(models)})")
    rows = {}
    for index, model in enumerate(models):
        a, b = sides["a"][index], sides["b"][index]
        if a.model != model or b.model != model:
            raise LayoutError(f"{where}: a and b list the {model} device at place {index + 1}")
        same(where, f"the widths of {a.name} and {b.name}", [a.w, b.w])
        same(where, f"the sources of {a.name} and {b.name}", [a.node("s"), b.node("s")])
        same(where, f"the bulks of {a.name} and {b.name}", [a.node("b"), b.node("b")])
        rows[TRANSISTORS[model]] = (a, b)
    l = same(where, "the lengths", [device.l for pair in rows.values() for device in pair])
    count, widths = fingers([pair[0].w for pair in rows.values()], even=True)
    width = dict(zip(rows, widths))
    for kind_of_row, value in width.items():
        narrow(where, kind_of_row, value, count)
    dummies = spec.get("dummies", 1)
    params = {"kind": kind, "l": l, "fingers": count, "centroid": "ABBA", "dummies": dummies}
    if kind == "stacked":
        (na, nb), (pa, pb) = rows["nmos"], rows["pmos"]
        same(where, f"the drains of {na.name} and {pa.name}", [na.node("d"), pa.node("d")])
        same(where, f"the drains of {nb.name} and {pb.name}", [nb.node("d"), pb.node("d")])
        gap = spec.get("gap", kit.place("row_gap"))
        params.update(w=width["nmos"], wp=width["pmos"], gap=gap)
        name = (f"pair_stacked_w{tag(width['nmos'])}_wp{tag(width['pmos'])}_l{tag(l)}_f{count}"
                f"_abba_d{dummies}_g{tag(gap)}")
        nets = {"GNA": na.node("g"), "GNB": nb.node("g"), "GPA": pa.node("g"), "GPB": pb.node("g"),
                "DA": na.node("d"), "DB": nb.node("d"), "SN": na.node("s"), "SP": pa.node("s"),
                "VSS": na.node("b"), "VDD": pa.node("b")}
    else:
        a, b = rows[kind]
        params.update(w=width[kind])
        name = f"pair_{kind}_w{tag(width[kind])}_l{tag(l)}_f{count}_abba_d{dummies}"
        nets = {"GA": a.node("g"), "GB": b.node("g"), "DA": a.node("d"), "DB": b.node("d"),
                "S": a.node("s"), "B": a.node("b")}
    params.update(name=name, out=out)
    written = {device.name.lower(): finger_lines(device, count, width[TRANSISTORS[device.model]])
               for pair in rows.values() for device in pair}
    return params, nets, written


def mirror_part(spec, found, where, out):
    kind = spec.get("kind")
    if kind not in ("nmos", "pmos"):
        raise LayoutError(f"{where}: kind {kind!r} is not nmos or pmos")
    model = f"sg13_hv_{kind}"
    reference, = pick(found, [spec.get("reference", "")], where, [model])
    outputs = pick(found, spec.get("outputs", []), where, [model])
    if not outputs:
        raise LayoutError(f"{where}: a mirror needs outputs")
    every = [reference, *outputs]
    if reference.node("d") != reference.node("g"):
        raise LayoutError(f"{where}: the reference {reference.name} is not diode-connected")
    same(where, "the gates", [device.node("g") for device in every])
    same(where, "the sources", [device.node("s") for device in every])
    same(where, "the bulks", [device.node("b") for device in every])
    l = same(where, "the lengths", [device.l for device in every])
    # a 1:1 mirror has two odd counts, which no common-centroid row can centre, so each
    # device is split into an even number of units
    unit = same(where, "the widths", [device.w for device in every])
    count, (width,) = fingers([unit], even=True)
    narrow(where, kind, width, count)
    dummies = spec.get("dummies", 1)
    ratio = ":".join([str(count)] * len(every))
    name = f"mirror_{kind}_{'x'.join([str(count)] * len(every))}_w{tag(width)}_l{tag(l)}_d{dummies}"
    params = {"ratio": ratio, "kind": kind, "w": width, "l": l, "dummies": dummies, "name": name, "out": out}
    nets = {"REF": reference.node("d"), "S": reference.node("s"), "B": reference.node("b")}
    nets.update({f"OUT{k}": device.node("d") for k, device in enumerate(outputs, 1)})
    written = {device.name.lower(): finger_lines(device, count, width) for device in every}
    return params, nets, written


def resarray_part(spec, found, where, out):
    from alops.prim.resarray import string_segments

    strings = pick(found, spec.get("strings", []), where, ["rppd"])
    if not strings:
        raise LayoutError(f"{where}: a resistor array needs strings")
    w = same(where, "the widths", [device.w for device in strings])
    l = same(where, "the lengths", [device.l for device in strings])
    bulk = same(where, "the bulks", [device.nodes[2] for device in strings])
    resistance = kit.rppd_resistance(w, l)
    segment = spec.get("segment", 50)
    try:
        count, piece = string_segments(resistance, w, segment, len(strings))
    except common.ParamError as error:
        raise LayoutError(f"{where}: {error}") from None
    dummies = spec.get("dummies", 1)
    name = f"res_c{len(strings)}_w{tag(w)}_l{tag(piece)}_s{count}_d{dummies}"
    params = {"r": resistance, "count": len(strings), "w": w, "segment": segment, "dummies": dummies,
              "name": name, "out": out}
    nets = {"SUB": bulk}
    written = {}
    for k, device in enumerate(strings, 1):
        nets[f"P{k}"], nets[f"N{k}"] = device.nodes[0], device.nodes[1]
        nodes = [device.nodes[0]] + [f"{device.name}_n{j}" for j in range(1, count)] + [device.nodes[1]]
        written[device.name.lower()] = [f"{device.name}_{j} {nodes[j - 1]} {nodes[j]} {bulk} rppd "
                                        f"w={length(w)} l={length(piece)}" for j in range(1, count + 1)]
    return params, nets, written


def row_part(spec, found, where, out):
    kind = spec.get("kind")
    if kind not in ("nmos", "pmos"):
        raise LayoutError(f"{where}: kind {kind!r} is not nmos or pmos")
    model = f"sg13_hv_{kind}"
    if len(spec.get("a", [])) != 1 or len(spec.get("b", [])) != 1:
        raise LayoutError(f"{where}: a row pair names one device in a and one in b")
    a, b = pick(found, [*spec["a"], *spec["b"]], where, [model])
    w = same(where, "the widths", [a.w, b.w])
    l = same(where, "the lengths", [a.l, b.l])
    same(where, "the sources", [a.node("s"), b.node("s")])
    same(where, "the bulks", [a.node("b"), b.node("b")])
    if w > FINGER_MAX:
        raise LayoutError(f"{where}: a row pair draws one finger a device, and {w:g} um is over {FINGER_MAX:g} um")
    dummies = spec.get("dummies", 1)
    name = f"row_{kind}_w{tag(w)}_l{tag(l)}_d{dummies}"
    params = {"kind": kind, "w": w, "l": l, "dummies": dummies, "name": name}
    nets = {"GA": a.node("g"), "GB": b.node("g"), "DA": a.node("d"), "DB": b.node("d"), "S": a.node("s"),
            "B": a.node("b")}
    return params, nets, {}


BUILDERS = {"pair": pair_part, "mirror": mirror_part, "resarray": resarray_part, "row": row_part}


def parts(cell, text, floorplan, out):
    """The parts of a written cell, bottom to top; a part whose devices the cell does not hold
    (stage 2 has no input resistors) is left out."""
    section, table = floorplan_of(floorplan, cell)
    if table is None:
        return []
    found = devices(text, cell)
    result = []
    claimed = {}
    for index, spec in enumerate(table.get("part", []), 1):
        name = spec.get("name", f"part {index}")
        where = f"floorplan [{section}] part {name} of {cell}"
        primitive = spec.get("primitive")
        if primitive not in PRIMITIVES:
            raise LayoutError(f"{where}: primitive {primitive!r} is not one of {', '.join(PRIMITIVES)}")
        listed = [*spec.get("a", []), *spec.get("b", []), *spec.get("strings", []),
                  *([spec["reference"]] if "reference" in spec else []), *spec.get("outputs", [])]
        if listed and not any(item.lower() in found for item in listed):
            continue
        params, nets, written = BUILDERS[primitive](spec, found, where, str(out))
        for device in listed:
            if device.lower() in claimed:
                raise LayoutError(f"{where}: {device} is drawn by part {claimed[device.lower()]} too")
            claimed[device.lower()] = name
        result.append(Part(name, primitive, params, nets, written, spec.get("beside")))
    plate = table.get("plate")
    undrawn = sorted(set(found) - set(claimed) - ({plate.lower()} if plate else set()))
    if undrawn:
        raise LayoutError(f"floorplan [{section}] of {cell}: no part draws {', '.join(undrawn)}")
    return result


def as_drawn(text, cell_parts):
    """The written cell with each device of a part replaced by its fingers or segments."""
    written = {}
    for part in cell_parts:
        written.update(part.written)
    lines = []
    for line in text.splitlines():
        fields = line.split()
        key = fields[0].lower() if fields else ""
        lines += written.get(key, [line]) if fields and key[0] == "x" else [line]
    return "\n".join(lines) + "\n"


def cmim_orders(text):
    """(instance, top, bottom) of every cap_cmim of a netlist, in the order written."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    found = []
    for line in joined:
        fields = line.split()
        if not fields or fields[0][0].upper() != "X":
            continue
        names = [item for item in fields[1:] if "=" not in item]
        if not names or names[-1].lower() != "cap_cmim":
            continue
        if len(names) != 3:
            raise LayoutError(f"{fields[0]} is a cap_cmim with {len(names) - 1} nodes, not a top and a bottom")
        found.append((fields[0], names[0], names[1]))
    return found


def instance_pattern(name):
    """A topology instance name as a pattern of the names written from it: {n} of a repeat
    is a number, any other field a word."""
    pieces = FIELD.split(name)
    text = "".join(re.escape(piece) if index % 2 == 0 else (r"\d+" if piece == "n" else r"\w+")
                   for index, piece in enumerate(pieces))
    return re.compile(text, re.IGNORECASE)


def cmim_order_misses(topology_text, written_text, extracted=False):
    """The cap_cmim of a netlist whose top and bottom are not those of the topology. A written
    netlist is compared instance by instance. An extracted netlist names its instances afresh,
    so there the set of (top, bottom) pairs must equal the topology's, which must then be the
    topology of that one cell. Nets are compared without regard to case."""
    expected = cmim_orders(topology_text)
    actual = cmim_orders(written_text)
    if not expected:
        raise LayoutError("the topology holds no cap_cmim to compare with")
    if not actual:
        raise LayoutError("the netlist holds no cap_cmim to compare")
    for name, top, bottom in expected:
        if "{" in top + bottom:
            raise LayoutError(f"the topology's {name} has a field for a net ({top} {bottom})")
    if extracted:
        return pair_misses(expected, actual)
    misses = []
    patterns = [(instance_pattern(name), top, bottom) for name, top, bottom in expected]
    for name, top, bottom in actual:
        orders = {(want_top.lower(), want_bottom.lower()): (want_top, want_bottom)
                  for pattern, want_top, want_bottom in patterns if pattern.fullmatch(name)}
        if not orders:
            misses.append(f"{name} is no cap_cmim of the topology")
            continue
        if len(orders) > 1:
            shown = " and as ".join(" ".join(order) for order in orders.values())
            raise LayoutError(f"the topology gives {name} as {shown}, so its order cannot be checked")
        (want_top, want_bottom), = orders.values()
        if (top.lower(), bottom.lower()) == (want_top.lower(), want_bottom.lower()):
            continue
        if (bottom.lower(), top.lower()) == (want_top.lower(), want_bottom.lower()):
            misses.append(f"{name} is flipped, with its top on {top} where the topology puts it on {want_top}")
        else:
            misses.append(f"{name} joins {top} and {bottom} where the topology joins {want_top} and {want_bottom}")
    return misses


def pair_misses(expected, actual):
    wanted = {(top.lower(), bottom.lower()): (top, bottom) for _, top, bottom in expected}
    carried = set()
    misses = []
    for name, top, bottom in actual:
        key = (top.lower(), bottom.lower())
        if key in wanted:
            carried.add(key)
        elif key[::-1] in wanted:
            carried.add(key[::-1])
            misses.append(f"{name} is flipped, with its top on {top} where the topology puts it on "
                          f"{wanted[key[::-1]][0]}")
        else:
            misses.append(f"{name} joins {top} and {bottom}, which no cap_cmim of the topology joins")
    for key, (top, bottom) in wanted.items():
        if key not in carried:
            misses.append(f"no cap_cmim has its top on {top} and its bottom on {bottom} as in the topology")
    return misses


def split(params):
    """The middle of a stacked pair's gap between its NMOS and PMOS rows, in nm above the lowest
    shape of its NMOS row, as pair_gen.py places that row."""
    from alops.prim.klayout import rows

    if params["centroid"] != "ABBA":
        raise LayoutError(f"{params['name']}: a block draws its stacked pairs as ABBA")
    wiring = rows.Wiring(gates=["GA", "GB"], strips=["S", "DA", "DB"],
                         units={"A": ("GA", "DA", "S"), "B": ("GB", "DB", "S")},
                         nets={"GA": "GA", "GB": "GB", "DA": "DA", "DB": "DB", "S": "S", "rail": "VSS"})
    sequence = ["X"] * params["dummies"] + list("ABBA" * (params["fingers"] // 2)) + ["X"] * params["dummies"]
    row = rows.Row(None, "nmos", wiring, rows.islands(sequence, wiring.units), params["w"], params["l"], 0, False)
    low, high = row.extent()
    return high - low + nm(params["gap"]) // 2


def primitive(part):
    from alops.prim.mirror import Mirror
    from alops.prim.pair import Pair
    from alops.prim.resarray import ResArray

    kinds = {"pair": Pair, "mirror": Mirror, "resarray": ResArray}
    return kinds[part.primitive](**part.params)


def draw(cell, text, floorplan, out, parts_out):
    """The layout of one cell of the floorplan: its parts drawn into parts_out, then placed,
    wired on the track grid, ringed and covered by its plate in out/CELL.gds."""
    section, table = floorplan_of(floorplan, cell)
    if table is None:
        raise LayoutError(f"the floorplan draws no cell {cell}")
    cell_parts = parts(cell, text, floorplan, parts_out)
    entries = []
    for part in cell_parts:
        entry = {"name": part.name, "primitive": part.primitive, "cell": part.cell, "nets": part.nets,
                 "beside": part.beside,
                 "params": {key: value for key, value in part.params.items() if key != "out"}}
        if part.primitive != "row":
            gds, _ = primitive(part).build()
            entry["gds"] = str(Path(gds).resolve())
        if part.params.get("kind") == "stacked":
            entry["split"] = split(part.params)
        entries.append(entry)
    found = devices(text, cell)
    params = {"name": cell, "parts": entries, "tracks": table["tracks"], "labels": table.get("labels", []),
              "gap": table.get("gap", 3.0), "pitch": table.get("pitch", 1.0), "wire": table.get("wire", 0.3),
              "clearance": table.get("clearance", 3.0), "psub": table.get("psub", "VSS"),
              "nwell": table.get("nwell", "VDD")}
    plate = table.get("plate")
    if plate:
        device = found.get(plate.lower())
        if device is None or device.model != "cap_cmim":
            raise LayoutError(f"floorplan [{section}] of {cell}: the plate {plate} is no cap_cmim of the cell")
        params["plate"] = {"w": device.w, "l": device.l, "top": device.nodes[0], "bottom": device.nodes[1]}
    ports = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.IGNORECASE | re.MULTILINE)
    if not ports:
        raise LayoutError(f"{cell}: the written netlist has no .subckt {cell} line")
    params["labels"] = list(dict.fromkeys(ports.group(1).split() + params["labels"]))
    path, = common.run_generator("stage_gen.py", params, [f"{cell}.gds"], out)
    return path


def draw_all(texts, floorplan_path, out, parts_out):
    floorplan = read_floorplan(floorplan_path)
    drawn = []
    for section, table in floorplan.items():
        if not isinstance(table, dict):
            continue
        for cell in table.get("cells", []):
            if cell not in texts:
                raise LayoutError(f"floorplan [{section}] names {cell}, which no topology file writes")
            drawn.append(draw(cell, texts[cell], floorplan, out, parts_out))
    return drawn
