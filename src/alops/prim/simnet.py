import functools
import re
from pathlib import Path

from alops import kit
from alops.prim.common import BuildError

# the kit's subcircuits by model name: the letter of the LVS line, the model file and the ports,
# which the LVS line gives in the same order
SUBCIRCUITS = {
    "sg13_hv_nmos": ("M", "sg13g2_moshv_mod.lib", ("d", "g", "s", "b")),
    "sg13_hv_pmos": ("M", "sg13g2_moshv_mod.lib", ("d", "g", "s", "b")),
    "rppd": ("R", "resistors_mod.lib", ("1", "2", "bn")),
    "cap_cmim": ("C", "capacitors_mod.lib", ("PLUS", "MINUS")),
}
TAPS = ("ptap1", "ntap1")
# the terminal of a subcircuit on its bulk node, counted from 0
BULK_TERMINALS = {"sg13_hv_nmos": 3, "sg13_hv_pmos": 3, "rppd": 2}


@functools.cache
def _parameters(models, model):
    _, name, ports = SUBCIRCUITS[model]
    path = Path(models) / name
    head = next((text for _, text in kit.spice_cards(path)
                 if text.split()[0].lower() == ".subckt" and len(text.split()) > 1
                 and text.split()[1].lower() == model), None)
    if head is None:
        raise kit.KitError(f"kit file {path} has no .subckt {model}")
    words = re.sub(r"\s*=\s*", "=", head).split()[2:]
    nodes = [word for word in words if "=" not in word and word.lower() != "params:"]
    if [node.lower() for node in nodes] != [port.lower() for port in ports]:
        raise kit.KitError(f"kit file {path}: .subckt {model} has ports {' '.join(nodes)}, "
                           f"not {' '.join(ports)}")
    names = set(kit.assignments(" ".join(words)))
    for _, text in kit.block(path, ".subckt", ".ends", model):
        if text.split()[0].lower() == ".param":
            names |= set(kit.assignments(text[len(".param"):]))
    return frozenset(names)


def parameters(model):
    """Names of the instance parameters that the kit's subcircuit of model takes, in lower case."""
    return _parameters(str(kit.Kit().models), model)


def refuse(source, number, problem, line):
    raise BuildError(f"{source} line {number}: {problem}: {line.strip()}")


def device(source, number, line, words):
    """Name, nodes, model and parameters of a device line, checked against its subcircuit or tap."""
    split = next((index for index, word in enumerate(words) if "=" in word), len(words))
    positional, assigned = words[:split], words[split:]
    if len(positional) < 4:
        refuse(source, number, "too few nodes for a device", line)
    name, nodes, model = positional[0], positional[1:-1], positional[-1]
    values = {}
    for word in assigned:
        key, _, value = word.partition("=")
        if not re.fullmatch(r"[A-Za-z_]\w*", key) or not kit.QUANTITY.fullmatch(value):
            refuse(source, number, f"{word!r} is not a parameter with a number", line)
        if key.lower() in values:
            refuse(source, number, f"parameter {key} given twice", line)
        values[key.lower()] = word

    if model in TAPS:
        if name[0].upper() != "R" or len(nodes) != 2 or set(values) != {"a", "p"}:
            refuse(source, number, f"a {model} tap is written R... NODE BULK {model} A= P=", line)
        return name, nodes, model, values
    if model not in SUBCIRCUITS:
        known = ", ".join([*SUBCIRCUITS, *TAPS])
        refuse(source, number, f"model {model} is no device of the simulation netlist ({known})", line)
    letter, _, ports = SUBCIRCUITS[model]
    if name[0].upper() != letter or len(nodes) != len(ports):
        refuse(source, number, f"{model} is written {letter}... with {len(ports)} nodes", line)
    unknown = sorted(set(values) - parameters(model))
    if unknown:
        refuse(source, number, f"the kit's {model} takes no parameter {', '.join(unknown)}", line)
    return name, nodes, model, values


def convert(text, source="netlist"):
    """The simulation form of an LVS netlist that a primitive writes: X instances of the kit's
    subcircuits, every bulk node on the port that its tap ties it to and the taps left out.
    A line of another form, or a bulk node that no tap ties to a port, fails with one line."""
    lines = text.splitlines()
    head, ends, seen = None, None, set()
    entries, taps = [], {}
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            entries.append(line)
            continue
        keyword = words[0].upper()
        if keyword == ".SUBCKT":
            if head is not None:
                refuse(source, number, "a second .SUBCKT, where one cell is written", line)
            if len(words) < 3 or any("=" in word for word in words):
                refuse(source, number, ".SUBCKT is not written .SUBCKT NAME PORTS", line)
            head = (words[1], words[2:])
            entries.append(line)
            continue
        if keyword == ".ENDS":
            if head is None or ends is not None:
                refuse(source, number, ".ENDS without its .SUBCKT", line)
            if len(words) > 2 or (len(words) == 2 and words[1] != head[0]):
                refuse(source, number, f".ENDS of another cell than {head[0]}", line)
            ends = number
            entries.append(line)
            continue
        if head is None or ends is not None:
            refuse(source, number, "a line outside the .SUBCKT", line)
        if words[0][0].upper() not in "MRC" or "=" in words[0]:
            refuse(source, number, "not a device line (M, R or C)", line)
        name, nodes, model, values = device(source, number, line, words)
        if name.upper() in seen:
            refuse(source, number, f"device {name} is written twice", line)
        seen.add(name.upper())
        if model in TAPS:
            node, bulk = nodes
            if bulk in taps and taps[bulk][0] != node:
                refuse(source, number, f"{bulk} is tapped to {taps[bulk][0]} on line {taps[bulk][1]} and to {node}",
                       line)
            if bulk != node and bulk in head[1]:
                refuse(source, number, f"the tap joins the ports {node} and {bulk}", line)
            taps[bulk] = (node, number)
            continue
        entries.append((name, nodes, model, values))
    if head is None:
        raise BuildError(f"{source}: no .SUBCKT")
    if ends is None:
        raise BuildError(f"{source}: .SUBCKT {head[0]} has no .ENDS")

    # bulk nodes onto their taps' ports
    joined = {bulk: node for bulk, (node, _) in taps.items()}
    devices = [entry for entry in entries if isinstance(entry, tuple)]
    for _, nodes, _, _ in devices:
        nodes[:] = [joined.get(node, node) for node in nodes]
    ports = set(head[1])
    bulks = {nodes[BULK_TERMINALS[model]] for _, nodes, model, _ in devices if model in BULK_TERMINALS}
    others = {node for _, nodes, model, _ in devices for index, node in enumerate(nodes)
              if index != BULK_TERMINALS.get(model)}
    floating = sorted(bulks - ports - others)
    if floating:
        raise BuildError(f"{source}: the bulk node {', '.join(floating)} of {head[0]} reaches no port, "
                         f"because no tap ties it to one")
    # a global node of LVS, such as sub!, would be a node of the cell alone in ngspice
    left = sorted({node for _, nodes, _, _ in devices for node in nodes if node.endswith("!")} - ports)
    if left:
        raise BuildError(f"{source}: the global node {', '.join(left)} of {head[0]} is tapped to no port")

    note = "* simulation form: X instances of the kit's subcircuits"
    if joined:
        moved = ", ".join(f"{bulk} on {node}" for bulk, node in joined.items() if bulk != node)
        note += (f", {moved}" if moved else "") + ", no tap devices"
    written, placed = [], False
    for entry in entries:
        if not placed and not (isinstance(entry, str) and entry.lstrip().startswith("*")):
            written.append(note)
            placed = True
        if isinstance(entry, tuple):
            name, nodes, model, values = entry
            entry = " ".join([f"X{name}", *nodes, model, *values.values()])
        written.append(entry)
    return "\n".join(written) + "\n"
