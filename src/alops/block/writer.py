import re
import tomllib
from pathlib import Path

from alops.prim import common

SIZED = re.compile(r"\{([A-Za-z_][\w.]*)\}(u(?![\w.]))?")
REPEAT = re.compile(r"^\*\s*repeat\s+(\S+)\s*$", re.IGNORECASE)
CELLS = re.compile(r"^\*\s*cells\s+(.+)$", re.IGNORECASE)
ROW = re.compile(r"^\*\s*row\s+(\S+)\s+dummies\s+(\S+)\s*$", re.IGNORECASE)
# sources and ideal passives; a block holds kit devices and its own subcircuits only
IDEAL = set("BEFGHILRCVK")
KIT_DEVICES = {"sg13_hv_nmos", "sg13_hv_pmos", "rppd", "cap_cmim"}


class BlockError(ValueError):
    """A topology that cannot be written: one line naming the file and its line."""


class Param(str):
    """A size written as a .param of the netlist, by its name, rather than as its value."""


def param_name(key):
    return re.sub(r"\W", "_", key)


def flatten(table, prefix=""):
    found = {}
    for key, value in table.items():
        name = f"{prefix}{key}"
        if isinstance(value, dict):
            found.update(flatten(value, f"{name}."))
        else:
            found[name] = value
    return found


def read_sizes(path):
    path = Path(path)
    try:
        return flatten(tomllib.loads(path.read_text()))
    except OSError as error:
        raise BlockError(f"{path} cannot be read ({error.strerror})") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise BlockError(f"{path} is not TOML ({error})") from None


def text_of(value):
    if isinstance(value, bool):
        return "1" if value else "0"
    if isinstance(value, float):
        return f"{value:.6g}"
    return str(value)


def expand(line, sizes, where, extra=None):
    def value(match):
        key, micro = match.group(1), match.group(2) or ""
        if extra and key in extra:
            return text_of(extra[key]) + micro
        if key not in sizes:
            raise BlockError(f"{where}: sizes have no {key}")
        if isinstance(sizes[key], Param):
            # ngspice drops a unit letter after {expression}, so the scale goes inside it
            return f"{{{sizes[key]}*1e-6}}" if micro else f"{{{sizes[key]}}}"
        return text_of(sizes[key]) + micro

    return SIZED.sub(value, line)


def count_of(token, sizes, where):
    value = sizes.get(token, token)
    if isinstance(value, Param):
        return value
    try:
        count = int(value) if not isinstance(value, float) or value.is_integer() else None
    except (TypeError, ValueError):
        count = None
    if count is None or count < 0:
        raise BlockError(f"{where}: repeat count {token!r} is not a whole number from 0")
    return count


def row_copies(line, row, sizes, where):
    """A row of matched units as the layout draws it: `dummies` units at each end and `count`
    connected ones between them, numbered {n} from 1 along the row. A dummy is the same kit
    transistor with drain, gate and source on its bulk, so that it carries no current."""
    key, count, dummies = row
    if isinstance(count, Param):
        # a count that a trial sets: the connected units as one multiplied device between the dummies
        copies = row_copies(line, (key, 0, dummies), sizes, where)
        live = multiplied(expand(line, sizes, where, {"n": dummies + 1}), count, where)
        return copies[:dummies] + [live] + [rename(copy, dummies + 1 + index) for index, copy in
                                            enumerate(copies[dummies:], 1)]
    fields = line.split()
    if len(fields) < 6 or fields[0][0].upper() != "X" or fields[5].lower() not in ("sg13_hv_nmos", "sg13_hv_pmos"):
        raise BlockError(f"{where}: row {key} holds kit transistors (X D G S B sg13_hv_nmos|sg13_hv_pmos ...)")
    units = dummies + count + dummies
    live = range(dummies, dummies + count)
    copies = []
    for index in range(units):
        copy = expand(line, sizes, where, {"n": index + 1})
        if index not in live:
            name, _, _, _, bulk, *rest = copy.split()
            copy = " ".join([name, bulk, bulk, bulk, bulk, *rest])
        copies.append(copy)
    return copies


def multiplied(line, count, where):
    if any(field.lower().startswith("m=") for field in line.split()):
        raise BlockError(f"{where}: a repeated line that a trial sizes carries its own m=")
    return f"{line} m={{{count}}}"


def rename(line, index):
    name, *rest = line.split()
    return " ".join([re.sub(r"\d+$", str(index), name), *rest])


def subcircuits(lines):
    return {line.split()[1].lower() for line in lines if line.lower().startswith(".subckt") and len(line.split()) > 1}


def cells_of(topology, lines):
    """A first line '* cells A=prefix.a B=prefix.b' writes the file once a cell, with {cell} its
    name and {this.KEY} the sizes under its prefix; without it, one cell of the file's name."""
    found = CELLS.match(lines[0]) if lines else None
    if not found:
        return {topology.stem: None}
    result = {}
    for item in found.group(1).split():
        name, _, prefix = item.partition("=")
        if not name or not prefix:
            raise BlockError(f"{topology} line 1: {item!r} is not CELL=PREFIX")
        result[name] = prefix
    return result


def bound(sizes, cell, prefix):
    result = dict(sizes)
    result["cell"] = cell
    if prefix:
        result.update({f"this.{key[len(prefix) + 1:]}": value for key, value in sizes.items()
                       if key.startswith(prefix + ".")})
    return result


def write_text(topology, sizes, command, own=frozenset()):
    """The netlist of a topology file: each {key} from the sizes, each line after '* repeat N'
    written N times with {n} from 1, each line after '* row N dummies D' as a row of N units
    between D shorted dummies at each end, and checks that nothing ideal and no m= on an own
    subcircuit (own: those of the other topology files) is left."""
    topology = Path(topology)
    try:
        lines = topology.read_text().splitlines()
    except OSError as error:
        raise BlockError(f"{topology} cannot be read ({error.strerror})") from None
    written = [f"* generated by {command} from {topology.as_posix()} and the sizes; do not edit"]
    own = set(own) | subcircuits(lines)
    repeat = row = None
    for number, line in enumerate(lines, 1):
        where = f"{topology} line {number}"
        if number == 1 and CELLS.match(line):
            continue
        found = REPEAT.match(line)
        if found:
            repeat = count_of(found.group(1), sizes, where)
            continue
        found = ROW.match(line)
        if found:
            row = (found.group(1), count_of(found.group(1), sizes, where), count_of(found.group(2), sizes, where))
            continue
        if row is not None:
            copies = row_copies(line, row, sizes, where)
        elif isinstance(repeat, Param):
            copies = [multiplied(expand(line, sizes, where, {"n": 1}), repeat, where)]
        elif repeat is not None:
            copies = [expand(line, sizes, where, {"n": n}) for n in range(1, repeat + 1)]
        else:
            copies = [expand(line, sizes, where)]
        repeat = row = None
        for copy in copies:
            check(copy, own, where)
            written.append(copy)
    return "\n".join(written) + "\n"


def check(line, own, where):
    fields = line.split()
    if not fields or line.startswith(("*", ".", "+")):
        return
    letter = fields[0][0].upper()
    if letter in IDEAL:
        raise BlockError(f"{where}: {fields[0]} is an ideal element; a block holds kit devices only")
    if letter == "X":
        model = next((field for field in fields[1:] if "=" not in field and field.lower() in
                      KIT_DEVICES | own), None)
        names = [field for field in fields[1:] if "=" not in field]
        if not names:
            raise BlockError(f"{where}: {fields[0]} names no subcircuit")
        model = model or names[-1]
        if model.lower() not in KIT_DEVICES | own:
            raise BlockError(f"{where}: {fields[0]} is a {model}, neither a kit device nor a subcircuit here")
        if model.lower() in own and any(field.lower().startswith("m=") for field in fields):
            raise BlockError(f"{where}: {fields[0]} puts m= on the own subcircuit {model}; repeat the instance")


SUBCKT = re.compile(r"^\.subckt\s+(\S+).*?^\.ends\b[^\n]*\n", re.IGNORECASE | re.MULTILINE | re.DOTALL)


def definitions(text):
    return {found.group(1).lower(): found.group(0) for found in SUBCKT.finditer(text)}


def instantiated(text, names):
    used = []
    for line in text.splitlines():
        fields = [field for field in line.split() if "=" not in field]
        if len(fields) > 1 and fields[0][0].upper() == "X" and fields[-1].lower() in names:
            used.append(fields[-1].lower())
    return used


def complete(text, texts):
    """A netlist that holds every own subcircuit it instantiates, at any depth, after its own, so
    that it can be simulated or compared on its own."""
    known = {}
    for other in texts.values():
        known.update(definitions(other))
    have = set(definitions(text))
    wanted = instantiated(text, set(known) - have)
    added = []
    while wanted:
        name = wanted.pop(0)
        if name in have:
            continue
        have.add(name)
        added.append(known[name])
        wanted += instantiated(known[name], set(known) - have)
    return text + "".join(added)


def render(folder, sizes_path, command):
    """The text of every cell of a topology folder, each device as its topology file writes it.
    sizes_path may also be the flat sizes themselves, where a Param value writes its size as a
    .param of that name."""
    folder = Path(folder)
    topologies = sorted(folder.glob("*.sp"))
    if not topologies:
        raise BlockError(f"{folder} holds no topology file (NAME.sp)")
    sizes = dict(sizes_path) if isinstance(sizes_path, dict) else read_sizes(sizes_path)
    own = set()
    for topology in topologies:
        lines = topology.read_text().splitlines()
        own |= subcircuits(lines) | {cell.lower() for cell in cells_of(topology, lines)}
    texts = {}
    for topology in topologies:
        for cell, prefix in cells_of(topology, topology.read_text().splitlines()).items():
            texts[cell] = write_text(topology, bound(sizes, cell, prefix), command, own)
    return texts


def write_all(folder, sizes_path, out, command, floorplan=None, parts_out="build/rxchain/parts"):
    """Every NAME.sp of a topology folder as out/NAME.spice; nothing is written unless all are.
    A cell that the floorplan draws is written with the fingers and segments of its layout."""
    texts = render(folder, sizes_path, command)
    if floorplan is not None:
        from alops.block import layout

        try:
            plan = layout.read_floorplan(floorplan)
            texts = {cell: layout.as_drawn(text, layout.parts(cell, text, plan, parts_out))
                     for cell, text in texts.items()}
        except layout.LayoutError as error:
            raise BlockError(str(error)) from None
    texts = {cell: complete(text, texts) for cell, text in texts.items()}
    out = Path(out)
    return [common.write_atomic(out / f"{name}.spice", text) for name, text in texts.items()]
