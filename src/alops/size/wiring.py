import math
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from alops import kit
from alops.block import views
from alops.prim import common

# the drawn stages with the prefix of their sizes, and the nets whose wiring the study's deck carries
CELLS = {"dpamp1": "stage1", "dpamp2": "stage2"}
PORTS = ("OUTP", "OUTN", "INP", "INN")
PAIRS = (("OUTP", "OUTN"), ("INP", "INN"), ("OUTP", "INN"), ("OUTN", "INP"))
STRINGS = {"xrp": "OUTP", "xrn": "OUTN"}
COMMON = "VCM"
GROUND = "VSS"
PIECES = 4
PIECES_MAX = 16
FIXED_KEYS = (*(f"{port.lower()}_ff" for port in PORTS), *(f"{a.lower()}_{b.lower()}_ff" for a, b in PAIRS))
STRING_KEYS = ("ground_af_per_um", "cross_af_per_um")
WIRING = Path("design/rxchain/wiring.toml")

# what a brace expression of the study's netlist may hold, so that an alter batch can evaluate it
EXPRESSION = re.compile(r"[A-Za-z0-9_.+\-*/() ]+")
MOS = re.compile(r"sg13_(hv|lv)_(nmos|pmos)", re.IGNORECASE)


class WiringError(ValueError):
    """A netlist or wiring table that cannot be read or rewritten: one line."""


def quantity(text, where):
    match = kit.QUANTITY.fullmatch(text.strip())
    if not match:
        raise WiringError(f"{where} is {text!r}, not a number")
    return float(match.group(1)) * kit.SCALES.get((match.group(5) or "").lower(), 1.0)


def instance(fields):
    """(nets, model, {key: value}) of an instance card; the model is the last field without =."""
    bare = [field for field in fields[1:] if "=" not in field]
    params = {}
    for field in fields[1:]:
        if "=" in field:
            key, value = field.split("=", 1)
            params[key.lower()] = value
    return bare[:-1], (bare[-1] if bare else ""), params


# the extracted stages

def cards(text):
    """The cards of a SPICE text as field lists, + lines joined and comments dropped."""
    found = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not found:
                raise WiringError(f"the netlist begins with a continuation line {stripped!r}")
            found[-1] += stripped[1:].split()
            continue
        found.append(stripped.split())
    return found


def segments(text):
    """(name, first net, second net, l in um) of every rppd of an extracted netlist."""
    found = []
    for fields in cards(text):
        if not fields[0].lower().startswith("x"):
            continue
        nets, model, params = instance(fields)
        if model.lower() != "rppd":
            continue
        if len(nets) != 3:
            raise WiringError(f"rppd {fields[0]} has {len(nets)} nets, not three")
        found.append((fields[0], nets[0], nets[1], quantity(params.get("l", ""), f"rppd {fields[0]} l") * 1e6))
    return found


def string_nets(text, start, end=COMMON):
    """The inner nets of the rppd string from start to end, in order from start, and the
    segment lengths in um. The extracted netlist is flat and renumbered, so the string is
    followed through the nets that exactly two of its segments share; a dummy, both ends on
    one net, is passed over."""
    pieces = [piece for piece in segments(text) if piece[1].lower() != piece[2].lower()]
    used, inner, lengths = set(), [], []
    net = start
    while True:
        here = [piece for piece in pieces
                if piece[0] not in used and net.lower() in (piece[1].lower(), piece[2].lower())]
        if not here:
            raise WiringError(f"the rppd string from {start} stops at net {net} before {end}")
        if len(here) > 1:
            raise WiringError(f"the rppd string from {start} branches at net {net} "
                              f"({', '.join(piece[0] for piece in here)})")
        name, first, second, length = here[0]
        used.add(name)
        lengths.append(length)
        net = second if first.lower() == net.lower() else first
        if net.lower() == end.lower():
            return inner, lengths
        inner.append(net)


def measure(text):
    """The wiring of one extracted stage in fF from its Cw lines: each port's coupling to every
    net but the ports it pairs with, taken to ground, each pair of ports, and each load
    string's inner nets to ground and to the other string's inner nets. Couplings between
    inner nets of one string join nodes of nearly one voltage, so they are given apart and not
    modelled. The rppd bodies, which Magic extracts as floating nets, count only through
    their couplings to the string."""
    strings = {name: string_nets(text, port) for name, port in STRINGS.items()}
    figures = {}
    coupled = {port: {net.lower(): value for net, value in views.coupling(text, port).items()} for port in PORTS}
    for port in PORTS:
        paired = [b if a == port else a for a, b in PAIRS if port in (a, b)]
        figures[f"{port.lower()}_ff"] = (sum(coupled[port].values())
                                         - sum(coupled[port].get(net.lower(), 0.0) for net in paired))
    for a, b in PAIRS:
        figures[f"{a.lower()}_{b.lower()}_ff"] = coupled[a].get(b.lower(), 0.0)

    inner = {name: {net.lower() for net in nets} for name, (nets, _) in strings.items()}
    ground, own, cross = {}, {}, {}
    for name, (nets, _) in strings.items():
        other = set().union(*(found for key, found in inner.items() if key != name))
        ground[name] = own[name] = cross[name] = 0.0
        for net in nets:
            for neighbour, value in views.coupling(text, net).items():
                if neighbour.lower() in inner[name]:
                    own[name] += value / 2
                elif neighbour.lower() in other:
                    cross[name] += value
                else:
                    ground[name] += value
    figures["segments"] = [len(strings[name][1]) for name in STRINGS]
    figures["segment_um"] = [max(strings[name][1]) for name in STRINGS]
    figures["string_ground_ff"] = [ground[name] for name in STRINGS]
    figures["string_cross_ff"] = cross["xrp"]
    figures["string_own_ff"] = [own[name] for name in STRINGS]
    return figures


def check_drawn(cell, figures, w, l, segment):
    """Refuse an extraction whose load strings are not those that the sizes draw now."""
    from alops.prim.resarray import string_segments

    count, piece = string_segments(kit.rppd_resistance(w, l), w, segment, len(STRINGS))
    if any(n != count or abs(length - piece) > 1e-3 for n, length in zip(figures["segments"], figures["segment_um"])):
        raise WiringError(f"the extracted {cell} has strings of {figures['segments']} segments of "
                          f"{figures['segment_um']} um, and the sizes draw {count} of {piece:g} um: "
                          f"draw the stages again (make rxchain)")


def load_segment(floorplan):
    """The segment length in um of the resistor array that draws the loads xrp and xrn."""
    table = common.read_toml(floorplan, WiringError)
    for part in table.get("dpamp", {}).get("part", []):
        if isinstance(part, dict) and set(STRINGS) <= {name.lower() for name in part.get("strings", [])}:
            return float(part.get("segment", 50))
    raise WiringError(f"{floorplan} has no [[dpamp.part]] that draws {' and '.join(STRINGS)}")


def extract(config, cells=tuple(CELLS)):
    """{cell: path} of signoff's extracted netlists, written again by signoff extract."""
    tool = shutil.which("signoff")
    if tool is None:
        raise WiringError("signoff is not on PATH")
    run = subprocess.run([tool, "extract", str(config), *cells], capture_output=True, text=True,
                         stdin=subprocess.DEVNULL)
    if run.returncode != 0:
        tail = " ".join((run.stdout + run.stderr).strip().splitlines()[-3:])
        raise WiringError(f"signoff extract exited {run.returncode} ({tail})")
    written = {Path(line.split()[-1]).stem: Path(line.split()[-1]) for line in run.stdout.splitlines()
               if line.startswith("wrote ")}
    missing = [cell for cell in cells if cell not in written or not written[cell].is_file()]
    if missing:
        raise WiringError(f"signoff extract wrote no netlist of {', '.join(missing)}")
    return {cell: written[cell] for cell in cells}


# model

def fit(figures, lengths, pieces=PIECES):
    """The wiring model from the figures of measure() for each cell and the load length in um
    of its sizes. The ports' wiring is fixed for each stage; the strings' wiring is a share
    per um of load length, fitted through zero over both strings of every stage, and a line
    with a fixed part is given beside it for comparison."""
    if set(figures) != set(lengths) or not figures:
        raise WiringError(f"figures for {sorted(figures)} but load lengths for {sorted(lengths)}")
    xs = [lengths[cell] for cell in figures for _ in STRINGS]
    string = {}
    for key, ys in (("ground", [value for cell in figures for value in figures[cell]["string_ground_ff"]]),
                    ("cross", [figures[cell]["string_cross_ff"] for cell in figures for _ in STRINGS])):
        slope = sum(x * y for x, y in zip(xs, ys)) / sum(x * x for x in xs)
        string[f"{key}_af_per_um"] = slope * 1e3
        string[f"{key}_worst_residual_pct"] = max(abs(y / (slope * x) - 1) * 100 for x, y in zip(xs, ys))
        if len(set(xs)) > 1:
            offset, per_um, _ = views.line_fit(xs, ys)
            string[f"{key}_line_fixed_ff"] = offset
            string[f"{key}_line_af_per_um"] = per_um * 1e3
    model = {"pieces": pieces, "string": string}
    for cell, found in figures.items():
        model[cell] = {**{key: found[key] for key in FIXED_KEYS}, "load_l_um": lengths[cell],
                       **{key: found[key] for key in ("segments", "segment_um", "string_ground_ff",
                                                      "string_cross_ff", "string_own_ff")}}
    return model


def model_text(command, sources, model):
    lines = [f"# generated by {command}; do not edit",
             f"# from {' and '.join(str(source) for source in sources)}, in fF: the ports' wiring is fixed for",
             "# each stage and the load strings' wiring goes with the load length; the devices beside it",
             "# are simulated with pre_layout=0, as the extraction writes them",
             "",
             f"pieces = {model['pieces']}",
             ""]
    lines += views.toml_table("string", model["string"]) + [""]
    for cell in CELLS:
        if cell in model:
            lines += views.toml_table(cell, model[cell]) + [""]
    return "\n".join(lines).rstrip("\n") + "\n"


def number(table, key, where):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
        raise WiringError(f"{where}: {key} is {value!r}, not a capacitance of zero or more")
    return float(value)


def read_model(path=WIRING):
    """The wiring table that alops size wiring wrote: the pieces a load is cut into, the
    strings' share per um and each stage's fixed part."""
    try:
        table = common.read_toml(path, WiringError)
    except WiringError as error:
        raise WiringError(f"wiring table {error}") from None
    pieces = table.get("pieces")
    if isinstance(pieces, bool) or not isinstance(pieces, int) or not 2 <= pieces <= PIECES_MAX:
        raise WiringError(f"{path}: pieces is {pieces!r}, not a whole number from 2 to {PIECES_MAX}")
    if not isinstance(table.get("string"), dict):
        raise WiringError(f"{path} has no [string] table")
    model = {"pieces": pieces, "string": {key: number(table["string"], key, f"{path} [string]")
                                          for key in STRING_KEYS}}
    for cell in CELLS:
        if not isinstance(table.get(cell), dict):
            raise WiringError(f"{path} has no [{cell}] table")
        model[cell] = {key: number(table[cell], key, f"{path} [{cell}]") for key in FIXED_KEYS}
    return model


# the study's netlist

def block(lines, cell):
    """(first, last) line index of the one .subckt cell ... .ends in lines."""
    def word(index):
        fields = lines[index].split()
        return fields[0].lower() if fields else ""

    starts = [index for index in range(len(lines))
              if word(index) == ".subckt" and len(lines[index].split()) > 1 and lines[index].split()[1].lower() == cell]
    if not starts:
        raise WiringError(f"the netlist has no subcircuit {cell}")
    if len(starts) > 1:
        raise WiringError(f"the netlist defines subcircuit {cell} {len(starts)} times")
    for index in range(starts[0] + 1, len(lines)):
        if word(index) == ".subckt":
            raise WiringError(f"subcircuit {cell} has no .ends before the next .subckt")
        if word(index) == ".ends":
            return starts[0], index
    raise WiringError(f"subcircuit {cell} has no .ends")


def length_metres(text, where):
    """The l of a load as an expression in metres: a brace expression of numbers, .param names,
    + - * / and parentheses, or a number with its SPICE scale."""
    if text.startswith("{") and text.endswith("}"):
        inner = text[1:-1].strip()
        if not EXPRESSION.fullmatch(inner):
            raise WiringError(f"{where}: l={text} holds more than numbers, .param names, + - * / and parentheses")
        return f"({inner})"
    return f"{quantity(text, where):.9g}"


def figure(value):
    return f"{value:.6g}"


def head_length_um(w):
    """Body length in um whose resistance at typ equals the two contact heads that each cut
    of a string adds (rzspec / w at each end of an rppd)."""
    terms = kit.rppd_terms()
    return 2 * terms["rzspec"] * 1e6 / w * (w + terms["dw"]) / kit.rppd_sheet("typ")


def load(fields, name, cell):
    """(output net, common net, bulk, w text, w in um, l in metres as an expression) of a load."""
    where = f"{cell} {fields[0]}"
    nets, model, params = instance(fields)
    if len(nets) != 3 or model.lower() != "rppd":
        raise WiringError(f"{where} is not an rppd with three nets: {' '.join(fields)!r}")
    if set(params) != {"w", "l"}:
        raise WiringError(f"{where} sets {', '.join(sorted(params)) or 'nothing'}, not w and l alone")
    first, second, bulk = nets
    if {first.upper(), second.upper()} != {STRINGS[name], COMMON}:
        raise WiringError(f"{where} joins {first} and {second}, not {STRINGS[name]} and {COMMON}")
    output, common_net = (first, second) if first.upper() == STRINGS[name] else (second, first)
    return (output, common_net, bulk, params["w"], quantity(params["w"], f"{where} w") * 1e6,
            length_metres(params["l"], where))


def extracted_mode(line):
    """A kit MOS instance with pre_layout=0, as signoff's extraction writes every device: the
    kit's pre-layout mode adds overlap and fringe capacitance that the measured wiring stands
    for."""
    fields = line.split()
    if not fields or fields[0].startswith("*"):
        return line
    _, model, _ = instance(fields)
    if not MOS.fullmatch(model):
        return line
    return " ".join([field for field in fields if field.split("=", 1)[0].lower() != "pre_layout"] + ["pre_layout=0"])


def wired_block(lines, cell, model):
    """The lines of one stage with its loads cut into pieces and its wiring added."""
    ports = {port.upper(): port for port in lines[0].split()[2:]}
    missing = [net for net in (*PORTS, COMMON, GROUND) if net not in ports]
    if missing:
        raise WiringError(f"subcircuit {cell} has no port {', '.join(missing)}")
    if any(line.strip().startswith("+") for line in lines):
        raise WiringError(f"subcircuit {cell} has continuation lines, which the rewriting does not join")
    known = {field.lower() for line in lines[1:] if not line.strip().startswith("*") for field in line.split()}
    found = {}
    for index, line in enumerate(lines):
        fields = line.split()
        if fields and fields[0].lower() in STRINGS:
            if fields[0].lower() in found:
                raise WiringError(f"subcircuit {cell} places {fields[0]} twice")
            found[fields[0].lower()] = index
    missing = [name for name in STRINGS if name not in found]
    if missing:
        raise WiringError(f"subcircuit {cell} has no load {', '.join(missing)} (is it wired already?)")

    pieces = model["pieces"]
    ground = ports[GROUND]
    replaced, chains, lengths = {}, {}, {}
    for name, index in found.items():
        fields = lines[index].split()
        output, common_net, bulk, width, w, metres = load(fields, name, cell)
        nodes = [f"{fields[0]}_n{j}" for j in range(1, pieces)]
        parts = [f"{fields[0]}_{j}" for j in range(1, pieces + 1)]
        clash = sorted({node.lower() for node in nodes + parts} & known)
        if clash:
            raise WiringError(f"subcircuit {cell} already uses {', '.join(clash)}")
        # each cut adds two heads, so every piece gives up its share of their body length
        shortened = figure((pieces - 1) * head_length_um(w) * 1e-6)
        chain = [output, *nodes, common_net]
        replaced[index] = [f"{parts[j]} {chain[j]} {chain[j + 1]} {bulk} rppd w={width} "
                           f"l={{({metres}-{shortened})/{pieces}}}" for j in range(pieces)]
        chains[name], lengths[name] = chain, metres
    if lengths["xrp"] != lengths["xrn"]:
        raise WiringError(f"subcircuit {cell}: xrp and xrn differ in l, so their strings cannot be paired")
    metres = lengths["xrp"]

    fixed = model[cell]
    extra = ["* wiring of the drawn stage (alops size wiring), in the study's deck only"]
    for port in PORTS:
        extra.append(f"cw_{port.lower()} {ports[port]} {ground} {{{figure(fixed[f'{port.lower()}_ff'] * 1e-15)}}}")
    for a, b in PAIRS:
        key = f"{a.lower()}_{b.lower()}"
        extra.append(f"cw_{key} {ports[a]} {ports[b]} {{{figure(fixed[f'{key}_ff'] * 1e-15)}}}")

    # the strings as pi sections: a share at each cut, half a share at each end
    for key, per_um in model["string"].items():
        share = per_um * 1e-12 / pieces
        if key == "ground_af_per_um":
            for name, chain in chains.items():
                for j, net in enumerate(chain):
                    value = figure(share / 2 if j in (0, pieces) else share)
                    extra.append(f"cw_{name}_{j} {net} {ground} {{{metres}*{value}}}")
        elif key == "cross_af_per_um":
            # at the common end both strings meet on VCM, so that half share has no element
            first, second = (chains[name] for name in STRINGS)
            for j in range(pieces):
                value = figure(share / 2 if j == 0 else share)
                extra.append(f"cw_x_{j} {first[j]} {second[j]} {{{metres}*{value}}}")

    result = []
    for index, line in enumerate(lines[:-1]):
        result += replaced.get(index, [extracted_mode(line)])
    return result + extra + [lines[-1]]


def wired(text, model):
    """The study's .param netlist (what optimise.param_text returns) with the wiring of the
    drawn stages, from read_model(). In dpamp1 and dpamp2 each load, xrp and xrn, is cut into
    model["pieces"] equal rppd pieces in series (xrp_1 ... with inner nets xrp_n1 ...), each
    shortened by its share of the heads that the cuts add, so that the string keeps the
    resistance of the whole at typ. Ideal capacitors (cw_...) are added from OUTP, OUTN, INP
    and INN to VSS and between the ports, and each string's wiring to VSS and to the other
    string as pi sections at the cuts. The strings' values are brace expressions of each
    load's own l, so they follow the load length when the deck's .params change. Every MOS of
    the two stages gets pre_layout=0, as in the extracted netlist, because the wiring measured
    stands for what the kit's pre-layout mode adds. The capacitors and the cut loads stand in
    the study's deck only and never in the block that is signed off. Text outside the two
    subcircuits is returned unchanged."""
    if not isinstance(text, str):
        raise WiringError(f"the netlist is a {type(text).__name__}, not text")
    lines = text.splitlines()
    places = sorted((block(lines, cell), cell) for cell in CELLS)
    result, position = [], 0
    for (first, last), cell in places:
        result += lines[position:first] + wired_block(lines[first:last + 1], cell, model)
        position = last + 1
    result += lines[position:]
    return "\n".join(result) + ("\n" if text.endswith("\n") else "")


# one trial against the extracted stages

BENCHES = ("stage1", "stage2")
FIGURES = ("gain_db", "f3db_lo_khz", "f3db_hi_khz")
KINDS = ("schematic", "param", "wired", "extracted")
PRINTED = re.compile(r"(?P<key>[a-z0-9_]+) = (?P<value>[-+]?(\d+(\.\d*)?|\.\d+)([eE][-+]?\d+)?)")


def read_corners(path):
    table = common.read_toml(path, WiringError)
    corners = table.get("corner")
    if not isinstance(corners, list) or not corners:
        raise WiringError(f"{path} has no [[corner]]")
    for corner in corners:
        missing = [key for key in ("name", "process", "res", "cap", "temp") if key not in corner]
        if missing:
            raise WiringError(f"{path}: corner {corner.get('name', '?')} has no {', '.join(missing)}")
    if isinstance(table.get("vdd"), bool) or not isinstance(table.get("vdd"), (int, float)):
        raise WiringError(f"{path} has no vdd")
    return corners, float(table["vdd"])


def placed(bench):
    """The subcircuits that a bench deck places."""
    found = set()
    for fields in cards(Path(bench).read_text()):
        if fields[0].lower().startswith(".control"):
            break
        if fields[0].lower().startswith("x"):
            found.add(instance(fields)[1].lower())
    return found


def bench_deck(bench, corner, vdd, netlist, values):
    """A stage bench around the cells of netlist: its title, the corner, the .params and the
    bench's own lines after the title, as signoff runs it."""
    models = kit.Kit().models
    lines = Path(bench).read_text().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise WiringError(f"{bench} has no title line")
    head = [lines[0],
            f".lib {models}/cornerMOShv.lib mos_{corner['process']}",
            f".lib {models}/cornerRES.lib res_{corner['res']}",
            f".lib {models}/cornerCAP.lib cap_{corner['cap']}",
            f".temp {corner['temp']:g}",
            f".param vdd={vdd:g}",
            f".include {Path(netlist).resolve()}",
            *(f".param {name}={value}" for name, value in values.items())]
    return "\n".join(head + lines[1:]) + "\n"


def run_ngspice(deck, folder):
    """One batch ngspice run on one thread in its own folder: the figures it printed."""
    from alops.size import stagecheck

    folder = Path(folder)
    try:
        status, stdout, _ = stagecheck.batch(deck, folder, "run")
    except stagecheck.CheckError as error:
        raise WiringError(str(error)) from None
    figures = {}
    for line in stdout.splitlines():
        match = PRINTED.fullmatch(line.strip())
        if match:
            figures[match.group("key")] = float(match.group("value"))
    missing = [key for key in FIGURES if key not in figures]
    if status != 0 or missing:
        raise WiringError(f"{folder / 'run.cir'}: ngspice exited {status}"
                          + (f" without {', '.join(missing)}" if missing else ""))
    return figures


def run_signoff(config, bench, corner, schematic, folder):
    from alops.block import stages

    tool = shutil.which("signoff")
    if tool is None:
        raise WiringError("signoff is not on PATH")
    command = [tool, "sim", str(config), bench, *(["--schematic"] if schematic else []), "--corner", corner,
               "--samples", "0", "-j", "1", "--out", str(folder)]
    run = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if run.returncode != 0:
        tail = " ".join((run.stdout + run.stderr).strip().splitlines()[-3:])
        raise WiringError(f"{bench} at {corner}: signoff sim exited {run.returncode} ({tail})")
    try:
        return stages.parse(bench, corner, run.stdout, FIGURES)
    except stages.StagesError as error:
        raise WiringError(str(error)) from None


def check(model, sizes, folder, spec="spec/rx.toml", config="signoff/rxchain.toml",
          topology="design/rxchain/topology", benches=BENCHES, jobs=2):
    """Each stage bench at each corner of spec on signoff's schematic, on the study's .param
    netlist of sizes without and with the wiring, and on signoff's extracted stages:
    {(bench, corner): {kind: figures}}. Cells that a bench places besides the .param netlist's
    are written from sizes."""
    from alops.block import writer
    from alops.size import optimise

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    corners, vdd = read_corners(spec)
    command = "alops size wiring --check"
    text = optimise.param_text(topology, sizes, command)
    written = writer.render(topology, sizes, command)
    defined = {line.split()[1].lower() for line in text.splitlines() if line.lower().startswith(".subckt ")}
    wanted = sorted(set().union(*(placed(f"benches/{bench}.sp") for bench in benches)) - defined)
    unknown = [name for name in wanted if name not in written]
    if unknown:
        raise WiringError(f"the benches place {', '.join(unknown)}, which neither the .param netlist nor "
                          f"{topology} writes")
    rest = "".join(written[name] for name in wanted)
    netlists = {"param": folder / "rxchain_param.spice", "wired": folder / "rxchain_wired.spice"}
    netlists["param"].write_text(text + rest)
    netlists["wired"].write_text(wired(text, model) + rest)
    values = optimise.param_values(sizes)

    def one(run):
        bench, corner, kind = run
        where = folder / "runs" / f"{bench}_{corner['name']}_{kind}"
        if kind in ("schematic", "extracted"):
            return run, run_signoff(config, bench, corner["name"], kind == "schematic", where)
        return run, run_ngspice(bench_deck(f"benches/{bench}.sp", corner, vdd, netlists[kind], values), where)

    runs = [(bench, corner, kind) for bench in benches for corner in corners for kind in KINDS]
    result = {}
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        for (bench, corner, kind), figures in pool.map(one, runs):
            result.setdefault((bench, corner["name"]), {})[kind] = figures
    return result


def check_table(result):
    lines = ["| bench | corner | figure | schematic | .param deck | with wiring | extracted "
             "| wiring against extracted |", "|---|---|---|---|---|---|---|---|"]
    for (bench, corner), kinds in result.items():
        for name in FIGURES:
            values = [kinds[kind][name] for kind in KINDS]
            if name == "gain_db":
                difference = f"{values[2] - values[3]:+.2f} dB"
            else:
                difference = f"{(values[2] / values[3] - 1) * 100:+.1f} %"
            lines.append(f"| {bench} | {corner} | {name} | " + " | ".join(f"{value:.4g}" for value in values)
                         + f" | {difference} |")
    return "\n".join(lines) + "\n"
