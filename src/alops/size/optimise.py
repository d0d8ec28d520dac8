import math
import re
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from alops import kit
from alops.block import writer
from alops.prim import common
from alops.size import bias

CARRIER_KHZ = 134.2
LOADS = ("0", "0.1p")
AC_FIGURES = ("gain", "peak", "flo", "fhi")

# the devices whose operating point the estimates read, by their place in the chain
PROBES = {
    **{f"s{k}.{name}": (f"xs{k}.{path}", kind) for k in (1, 2) for name, path, kind in (
        ("n", "xn1", "nmos"), ("p", "xp1", "pmos"), ("ota", "xo1", "nmos"), ("ota_mp", "xm1", "pmos"),
        ("ota_mn", "xm5", "nmos"), ("corr", "xc1", "pmos"))},
    "bp.in": ("xbp.xa1", "nmos"), "bp.fb": ("xbp.xf1", "nmos"),
    "bp.mp": ("xbp.xm1", "pmos"), "bp.mn": ("xbp.xm5", "nmos"),
    **{f"{ota}.{name}": (f"xbp.x{ota}.{path}", kind) for ota in ("int", "load") for name, path, kind in (
        ("in", "xi1", "nmos"), ("mp", "xm1", "pmos"), ("mn", "xm5", "nmos"))},
    # a row's connected units are the second device of the row, after its dummy
    "tail.tp1": ("xbias.xtp1_2", "pmos"), "tail.tn1": ("xbias.xtn1_2", "nmos"),
    "tail.tb1": ("xbias.xtb1_1", "nmos"), "tail.tb3": ("xbias.xtb3_1", "nmos"),
    "tail.tb4": ("xbias.xtb4_1", "nmos"),
}


class SizingError(ValueError):
    """A study that cannot run: one line."""


class TrialParseError(ValueError):
    """An ngspice output whose trials cannot be told apart: printed twice or out of order."""


@dataclass(frozen=True)
class Dimension:
    """One size of the search space: the keys of sizes.toml it sets and its range. A grid
    dimension counts drawing-grid steps, a unit dimension whole units, `step` of them at a
    time, and a permille dimension thousandths of the hand sizing's value."""

    name: str
    keys: tuple
    low: float
    high: float
    kind: str = "grid"
    step: int = 1

    def value(self, number, hand=None):
        if self.kind == "permille":
            return round(hand * number / 1000, 4)
        return round(number * kit.grid(), 3) if self.kind == "grid" else number * self.step

    def number(self, value, hand=None):
        if self.kind == "permille":
            return int(round(1000 * value / hand))
        number = value / kit.grid() if self.kind == "grid" else value / self.step
        if abs(number - round(number)) > 1e-6:
            raise SizingError(f"{self.name} = {value:g} is not a whole number of "
                              f"{'grid steps' if self.kind == 'grid' else f'{self.step} units'}")
        return int(round(number))

    def bounds(self):
        if self.kind == "grid":
            return int(round(self.low / kit.grid())), int(round(self.high / kit.grid()))
        return int(self.low), int(self.high)


# W and L in um, rppd lengths in um, tails in units of the bias bank (the stage-1 tail in rows
# of eight, design review DR8; the band-pass feedback tail at the input tail, DR11 and DR19).
# Each range lies about a factor of two around the hand sizing, within the kit's ranges.
SPACE = (
    Dimension("stage1_wn", ("stage1.nmos.w",), 15.0, 60.0),
    Dimension("stage1_wp", ("stage1.pmos.w",), 30.0, 130.0),
    Dimension("stage1_l", ("stage1.nmos.l", "stage1.pmos.l"), 1.0, 8.0),
    Dimension("stage1_load", ("stage1.load.l",), 1000.0, 4000.0),
    Dimension("stage1_tail", ("bias.units.tp1", "bias.units.tn1"), 2, 3, "unit", 8),
    Dimension("stage2_wn", ("stage2.nmos.w",), 2.5, 10.0),
    Dimension("stage2_wp", ("stage2.pmos.w",), 2.5, 10.0),
    Dimension("stage2_l", ("stage2.nmos.l", "stage2.pmos.l"), 0.5, 2.0),
    Dimension("stage2_load", ("stage2.load.l",), 800.0, 3300.0),
    Dimension("stage2_tail", ("bias.units.tp2", "bias.units.tn2"), 6, 16, "unit"),
    Dimension("stage1_correction", ("bias.units.tc1",), 1, 4, "unit"),
    Dimension("stage2_correction", ("bias.units.tc2",), 3, 8, "unit"),
    Dimension("stage1_loop_tail", ("bias.units.to1",), 1, 2, "unit"),
    Dimension("stage2_loop_tail", ("bias.units.to2",), 1, 2, "unit"),
    Dimension("bandpass_w", ("bandpass.input.w", "bandpass.feedback.w"), 6.0, 25.0),
    Dimension("bandpass_l", ("bandpass.input.l", "bandpass.feedback.l", "bandpass.integrator.l",
                             "bandpass.load.l"), 2.0, 8.0),
    Dimension("bandpass_tail", ("bias.units.tb1", "bias.units.tb2"), 1, 9, "unit"),
    Dimension("integrator_w", ("bandpass.integrator.w",), 0.5, 2.0),
    Dimension("integrator_tail", ("bias.units.tb3",), 1, 9, "unit"),
    Dimension("load_w", ("bandpass.load.w",), 0.75, 3.0),
    Dimension("load_tail", ("bias.units.tb4",), 1, 13, "unit"),
    Dimension("mirror_nw", ("bandpass.mirror_n.w",), 0.3, 1.0),
    Dimension("mirror_nl", ("bandpass.mirror_n.l",), 2.0, 8.0),
    Dimension("mirror_pw", ("bandpass.mirror_p.w",), 0.3, 1.0),
    Dimension("mirror_pl", ("bandpass.mirror_p.l",), 2.0, 8.0),
    # a PMOS output of B units gives the band-pass OTAs B times the pair's gm, so the same Gm
    # costs (1 + B) / 2B of a 1:1 OTA's current in weak inversion
    Dimension("mirror_ratio", ("bandpass.mirror_p.ratio",), 1, 4, "unit"),
    # the length of the bias bank's units, from which bias.py sizes its core and rows again
    Dimension("bias_l", ("bias.nmos.l", "bias.pmos.l"), 1.0, 4.0),
    # the core's unit current, which every tail but the fine ones is a whole number of
    Dimension("unit_current", ("bias.iref_na",), 600, 1200, "permille"),
)

# searched sizes that reach the bias bank as its choices rather than as sizes
CHOICE_KEYS = {"bias.nmos.l": "nmos_l", "bias.pmos.l": "pmos_l", "bias.iref_na": "iref_na"}

# sizes that follow from the searched ones: the bias bank's units, core resistor and VCM level
# device, which bias.py sizes for the unit length and for the correction currents that come
# back through VCM
DERIVED = ("bias.nmos.w", "bias.nmos_fine.w", "bias.nmos_fine.l", "bias.pmos.w", "bias.pmos_fine.w",
           "bias.resistor.l", "bias.resistor.b", "bias.vcm.level_l")

# keys that record currents and values for the reader, which no netlist line reads
RECORDS = re.compile(r"(current_ua|current_na|r_mohm|formula_na|leak_pa)$|^bias\.(outputs\.|iref_na$|rows$|vcm\.v$)")


def space_keys():
    return [key for dimension in SPACE for key in dimension.keys]


def param_keys():
    return space_keys() + list(DERIVED)


def hand_values(sizes):
    """The search-space values of a set of sizes, as a trial's parameters."""
    values = {}
    for dimension in SPACE:
        found = {sizes.get(key) for key in dimension.keys}
        if None in found:
            missing = next(key for key in dimension.keys if key not in sizes)
            raise SizingError(f"the sizes have no {missing}")
        if len(found) != 1:
            raise SizingError(f"{', '.join(dimension.keys)} differ in the sizes, and {dimension.name} sets them alike")
        values[dimension.name] = dimension.number(found.pop(), sizes.get(dimension.keys[0]))
    return values


def unit_current(sizes, name, iref_na=None):
    """The current in uA of one unit of a tail output, at the core's iref_na when given."""
    if name not in bias.FINE and iref_na is not None:
        return iref_na / 1e3
    return float(sizes["bias.nmos_fine.current_na" if name in bias.FINE else "bias.nmos.current_na"]) / 1e3


def trial_sizes(values, hand, tables="build/gmid"):
    """Every size of sizes.toml for one trial: the hand sizes with the searched ones set, and the
    bias bank's tables written again from the currents those give."""
    sizes = {key: value for key, value in hand.items() if not key.startswith("bias.")}
    units, choices = {}, {}
    for dimension in SPACE:
        if dimension.name not in values:
            raise SizingError(f"the trial has no {dimension.name}")
        low, high = dimension.bounds()
        number = values[dimension.name]
        if not low <= number <= high:
            raise SizingError(f"{dimension.name} = {number} lies outside {low} to {high}")
        for key in dimension.keys:
            value = dimension.value(number, hand.get(key))
            if key.startswith("bias.units."):
                units[key.rsplit(".", 1)[1]] = value
            elif key in CHOICE_KEYS:
                choices[CHOICE_KEYS[key]] = value
            else:
                sizes[key] = value

    # the bias bank sizes its units from each output's current, so each output asks exactly its units
    for name, key in bias.OUTPUTS.items():
        sizes[f"{key}.current_ua"] = round(units[name] * unit_current(hand, name, choices.get("iref_na")) / 2, 7)
    for stage in ("stage1", "stage2"):
        sizes[f"{stage}.pmos.current_ua"] = sizes[f"{stage}.nmos.current_ua"]
        sizes[f"{stage}.load.r_mohm"] = round(kit.rppd_resistance(sizes[f"{stage}.load.w"],
                                                                  sizes[f"{stage}.load.l"]) / 1e6, 4)
    lines = bias.toml_lines(None, sizes, folder=tables, choices=choices)
    made = writer.flatten({"bias": tomllib.loads("\n".join(lines))["bias"]}, "")
    for name, count in units.items():
        if made[f"bias.units.{name}"] != count:
            raise SizingError(f"the bias bank built {made[f'bias.units.{name}']} units for {name}, not {count}")
    for key, choice in CHOICE_KEYS.items():
        if not math.isclose(made[key], choices[choice], rel_tol=1e-6):
            raise SizingError(f"the bias bank built {key} {made[key]}, not {choices[choice]}")
    sizes.update(made)

    # nothing that a netlist reads may move but the searched and derived sizes
    for key in hand:
        if key not in sizes:
            raise SizingError(f"the trial's sizes lost {key}")
        if sizes[key] != hand[key] and key not in param_keys() and not RECORDS.search(key):
            raise SizingError(f"the trial moved {key} from {hand[key]} to {sizes[key]}, which is no size of the search")
    return sizes


def param_text(topology, hand, command):
    """The chain with every size of the search as a .param, and the .param lines of the hand sizes."""
    sizes = dict(hand)
    for key in param_keys():
        if key not in sizes:
            raise SizingError(f"the sizes have no {key}")
        sizes[key] = writer.Param(writer.param_name(key))
    texts = writer.render(topology, sizes, command)
    text = writer.complete(texts["rxchain"], texts)
    return text


def param_values(sizes):
    return {writer.param_name(key): sizes[key] for key in param_keys()}


def number_text(value):
    return str(value) if isinstance(value, int) else f"{value:.6g}"


def bench_lines(path):
    """The sources and load of a bench deck, the lines before its .control."""
    lines = []
    for line in Path(path).read_text().splitlines()[1:]:
        if line.strip().lower().startswith(".control"):
            break
        if line.strip() and not line.startswith("*"):
            lines.append(line)
    if not any(line.split()[0].lower() == "xdut" for line in lines):
        raise SizingError(f"bench {path} places no xdut")
    if not any(line.split()[0].lower() == "cload" for line in lines):
        raise SizingError(f"bench {path} has no cload")
    return lines


def corner_header(corner, vdd):
    models = kit.Kit().models
    return [f".lib {models}/cornerMOShv.lib mos_{corner['process']}",
            f".lib {models}/cornerRES.lib res_{corner['res']}",
            f".lib {models}/cornerCAP.lib cap_{corner['cap']}",
            f".temp {corner['temp']:g}",
            f".param vdd={vdd:g}"]


def trial_lines(number, values, supply=False):
    """One trial's control lines; supply runs the operating point and the supply current alone."""
    tag = f"trial {number}"
    lines = [f'echo "{tag} start"']
    lines += [f"alterparam {name}={number_text(value)}" for name, value in values.items()]
    lines += ["reset", "op", f'echo "{tag} plot_op $curplot"', "let idd = -1e6 * i(vdd)", f'echo "{tag} idd_ua $&idd"']
    if supply:
        return lines + ["destroy all", f'echo "{tag} end"']
    for index, (name, (path, kind)) in enumerate(PROBES.items()):
        device = f"@n.xdut.{path}.nsg13_hv_{kind}"
        lines += [f"let gm{index} = {device}[gm]", f'echo "{tag} gm:{name} $&gm{index}"',
                  f"let gds{index} = {device}[gds]", f'echo "{tag} gds:{name} $&gds{index}"',
                  f"let id{index} = abs({device}[ids])", f'echo "{tag} id:{name} $&id{index}"']
    for load, value in enumerate(LOADS):
        lines += [f"alter cload {value}", "ac dec 25 1k 10meg", f'echo "{tag} plot_ac{load} $curplot"',
                  "let g = vdb(vout)", f"meas ac gain find g at={CARRIER_KHZ:g}k", "meas ac peak max g",
                  "let limit = peak - 3", "meas ac flo when g=limit rise=1", "meas ac fhi when g=limit fall=last"]
        lines += [f'echo "{tag} {name}{load} $&{name}"' for name in AC_FIGURES]
        lines += [f"noise v(vout) vsrc lin 1 {CARRIER_KHZ:g}k {CARRIER_KHZ:g}k",
                  f'echo "{tag} plot_noise{load} $curplot"', "let vn = inoise_spectrum * 1e9",
                  f'echo "{tag} vn{load} $&vn"']
    lines += ["destroy all", f'echo "{tag} end"']
    return lines


def deck(corner, vdd, netlist, bench, trials, supply=False):
    """One ngspice run of a corner: the models loaded once, then each trial's sizes by
    alterparam and reset, its operating point from no nodesets, and the AC and noise runs at
    each load (or the supply current alone)."""
    first = trials[0][1]
    lines = [f"* rxchain sizing at {corner['name']}, trials {trials[0][0]} to {trials[-1][0]}",
             *corner_header(corner, vdd),
             *(f".param {name}={number_text(value)}" for name, value in first.items()),
             f".include {Path(netlist).resolve()}",
             *bench_lines(bench),
             ".control"]
    for number, values in trials:
        lines += trial_lines(number, values, supply)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


TRIAL_LINE = re.compile(r"^trial (\d+) (\S+)(?: (.*?))?\s*$")
NUMBER = re.compile(r"[-+]?(\d+(\.\d*)?|\.\d+)([eE][-+]?\d+)?")
FALLBACK = re.compile(r"transient op|optran", re.IGNORECASE)


@dataclass
class Outcome:
    """One trial at one corner: its figures, or why it has none."""

    number: int
    figures: dict = field(default_factory=dict)
    reason: str = ""

    @property
    def feasible(self):
        return not self.reason


def expected_keys(supply=False):
    keys = ["plot_op", "idd_ua"]
    if supply:
        return keys
    keys += [f"{kind}:{name}" for name in PROBES for kind in ("gm", "gds", "id")]
    for load in range(len(LOADS)):
        keys += [f"plot_ac{load}", *(f"{name}{load}" for name in AC_FIGURES), f"plot_noise{load}", f"vn{load}"]
    return keys


def judge_trial(number, entries, chatter, supply=False):
    """The figures of one trial from its printed KEY VALUE pairs, or the reason it has none."""
    outcome = Outcome(number)
    if any(FALLBACK.search(line) for line in chatter):
        outcome.reason = "the operating point came only from the transient fallback"
        return outcome
    seen = {}
    for key, value in entries:
        if key in seen:
            outcome.reason = f"{key} printed twice"
            return outcome
        seen[key] = value
    for key in expected_keys(supply):
        if key not in seen:
            outcome.reason = f"no {key}"
            return outcome
        value = seen[key]
        if key.startswith("plot_"):
            analysis = re.sub(r"\d+$", "", key[len("plot_"):])
            if not re.fullmatch(rf"{analysis}\d+", value or ""):
                outcome.reason = f"the {analysis} analysis did not run (current plot {value!r})"
                return outcome
            continue
        if value is None or not NUMBER.fullmatch(value):
            outcome.reason = f"{key} is {value!r}, not a number"
            return outcome
        number_value = float(value)
        if not math.isfinite(number_value):
            outcome.reason = f"{key} is {value}"
            return outcome
        outcome.figures[key] = number_value
    return outcome


def parse(text, numbers, supply=False):
    """Each trial's Outcome from one run's output, in the order numbers gives them. Trials that
    the output never reaches have none, with that reason; a trial printed twice or out of order
    stops the reading."""
    numbers = list(numbers)
    outcomes = {}
    current, entries, chatter, position = None, [], [], 0
    for line in text.splitlines():
        found = TRIAL_LINE.match(line.strip())
        if not found:
            if current is not None:
                chatter.append(line)
            continue
        number, key, value = int(found.group(1)), found.group(2), found.group(3)
        if key == "start":
            if number in outcomes or number == current:
                raise TrialParseError(f"trial {number} is printed twice")
            if position >= len(numbers) or number != numbers[position]:
                wanted = numbers[position] if position < len(numbers) else "none"
                raise TrialParseError(f"trial {number} starts where trial {wanted} was due")
            if current is not None:
                outcomes[current] = Outcome(current, reason="ngspice left the trial unfinished")
            current, entries, chatter, position = number, [], [], position + 1
            continue
        if number != current:
            raise TrialParseError(f"a line of trial {number} lies within trial {current}")
        if key == "end":
            outcomes[current] = judge_trial(current, entries, chatter, supply)
            current = None
            continue
        entries.append((key, value))
    if current is not None:
        outcomes[current] = Outcome(current, reason="ngspice stopped within the trial")
    for number in numbers:
        outcomes.setdefault(number, Outcome(number, reason="ngspice stopped before the trial"))
    return [outcomes[number] for number in numbers]


OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")


def spice_init(folder):
    osdi = kit.Kit().root / "libs.tech" / "ngspice" / "osdi"
    for name in OSDI:
        if not (osdi / name).is_file():
            raise kit.KitError(f"kit file {osdi / name} is missing")
    (folder / ".spiceinit").write_text("set num_threads=1\n" + "".join(f"osdi '{osdi / name}'\n" for name in OSDI))


def run_deck(text, folder):
    """One batch ngspice run through spicelib in its own folder: its exit status and output."""
    from spicelib.sim.simulator import SpiceSimulatorError

    from alops.size.gmid import Spice

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spice_init(folder)
    path = folder / "batch.cir"
    for stale in (folder / "batch.log", folder / "batch.exe.log", folder / "batch.raw"):
        stale.unlink(missing_ok=True)
    path.write_text(text)
    try:
        status = Spice.run(path.resolve(), timeout=None, cwd=folder, exe_log=True)
    except SpiceSimulatorError:
        raise SizingError("ngspice is not installed: spicelib finds no ngspice on the PATH") from None
    output = ""
    for name in ("batch.log", "batch.exe.log"):
        try:
            output += (folder / name).read_text(errors="replace")
        except OSError:
            pass
    return status, output


def reference_deck(corner, vdd, netlist, bench, supply=False):
    """The written chain at one corner, by the same analyses as a trial, under trial number 0."""
    lines = [f"* rxchain written at {corner['name']}", *corner_header(corner, vdd),
             f".include {Path(netlist).resolve()}", *bench_lines(bench), ".control",
             *trial_lines(0, {}, supply), ".endc", ".end"]
    return "\n".join(lines) + "\n"


@dataclass
class Setup:
    """What every batch of a study shares: the corners, the crossings where the supply current
    alone is run, and the netlist."""

    corners: list
    vdd: float
    netlist: Path
    bench: Path
    folder: Path
    crossings: list = field(default_factory=list)
    reference: dict = field(default_factory=dict)

    def cases(self):
        """(case, its supply, supply current alone) of every run a trial needs."""
        return [(corner, self.vdd, False) for corner in self.corners] + \
            [(crossing, float(crossing["vdd"]), True) for crossing in self.crossings]


def write_chain(topology, sizes, folder, command):
    """The chain written from sizes as the benches read it, in folder/rxchain.spice."""
    folder.mkdir(parents=True, exist_ok=True)
    texts = writer.render(topology, sizes, command)
    written = folder / "rxchain.spice"
    written.write_text(writer.complete(texts["rxchain"], texts))
    return written


def written_runs(cases, bench, sizes, folder, command, topology="design/rxchain/topology", jobs=1):
    """The chain written from sizes, run as the benches run it from no nodesets at every case of
    Setup.cases: {name: Outcome}."""
    folder = Path(folder)
    written = write_chain(topology, sizes, folder, command)

    def one(case):
        corner, vdd, supply = case
        status, output = run_deck(reference_deck(corner, vdd, written, bench, supply), folder / corner["name"])
        outcome = parse(output, [0], supply)[0]
        if status != 0 and outcome.feasible:
            outcome.reason = f"ngspice exited {status}"
        return corner["name"], outcome

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        return dict(pool.map(one, cases))


def prepare(spec, hand, topology, bench, folder, command, jobs=1, wiring_model=None):
    """Write the .param chain, with the drawn stages' wiring of wiring_model when given, and run
    the written chain of the hand sizes at every corner and crossing, which must reach its
    operating point as the benches run it."""
    from alops.size import wiring

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "rxchain_param.spice"
    text = param_text(topology, hand, command)
    if wiring_model is not None:
        text = wiring.wired(text, wiring_model)
    carried = " and the drawn stages' wiring" if wiring_model is not None else ""
    netlist.write_text(f"* generated by {command}: rxchain with every size of the search as a .param{carried}\n"
                       + text)
    setup = Setup(spec["corner"], float(spec["vdd"]), netlist, Path(bench), folder, list(spec.get("crossing", [])))
    runs = written_runs(setup.cases(), bench, hand, folder / "runs" / "reference", command, topology, jobs)
    for name, outcome in runs.items():
        if not outcome.feasible:
            raise SizingError(f"the written chain at {name} gives no operating point ({outcome.reason})")
        setup.reference[name] = outcome
    return setup


def run_batch(setup, trials, label, jobs=1, way="alter"):
    """Each trial's Outcome at every corner and crossing: {number: {name: Outcome}}. trials is a
    list of (number, .param values); each case's trials are split into as many ngspice runs as
    keep `jobs` runs going, at most jobs at once. way "alter" applies each trial by alter on the
    devices (src/alops/size/alter.py), way "param" by alterparam and reset."""
    from alops.size import alter

    if way not in ("alter", "param"):
        raise SizingError(f"way {way!r} is neither alter nor param")
    if way == "alter":
        # read once before any run, so that a netlist alter cannot follow stops the batch with one line
        try:
            text = Path(setup.netlist).read_text()
        except OSError as error:
            raise SizingError(f"the study's netlist {setup.netlist} cannot be read ({error.strerror})") from None
        alter.read(text, alter.placed(setup.bench))
    numbers = [number for number, _ in trials]
    pieces = max(1, min(len(trials), jobs // max(1, len(setup.corners))))
    size = -(-len(trials) // pieces)
    chunks = [trials[start:start + size] for start in range(0, len(trials), size)]

    def one(task):
        (corner, vdd, supply), index, chunk = task
        if way == "alter":
            text = alter.deck(corner, vdd, setup.netlist, setup.bench, chunk, supply=supply)
        else:
            text = deck(corner, vdd, setup.netlist, setup.bench, chunk, supply)
        status, output = run_deck(text, setup.folder / "runs" / f"{label}_{corner['name']}_{index}")
        chunk_numbers = [number for number, _ in chunk]
        try:
            outcomes = parse(output, chunk_numbers, supply)
        except TrialParseError as error:
            outcomes = [Outcome(number, reason=f"the run's output cannot be read ({error})") for number in chunk_numbers]
        if status != 0:
            for outcome in outcomes:
                if outcome.feasible:
                    outcome.reason = f"ngspice exited {status}"
        return corner["name"], outcomes

    tasks = [(case, index, chunk) for case in setup.cases() for index, chunk in enumerate(chunks)]
    result = {number: {} for number in numbers}
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        for name, outcomes in pool.map(one, tasks):
            for outcome in outcomes:
                result[outcome.number][name] = outcome
    return result


@dataclass
class Targets:
    """The margins a trial is held to: spec/rx.toml's targets, the specification's limits and
    the gain lost to extraction on the drawn stages at each corner."""

    current_ua: float
    gain_db: float
    noise_nv: float
    band_lo: float
    band_hi: float
    gain_limit: float
    offset_stage1_mv: float
    offset_stage2_mv: float
    loop_fu_khz: float
    area_um2: float
    loss_db: dict
    sigmas: float = 2.5


# the rows of the specification that the study reads, and the sense of each limit
LIMITS = {"current": "max", "gain": "min", "band_lo": "max", "band_hi": "min", "noise": "max", "area": "max"}

# each margin of spec/rx.toml's [target] and the row whose limit it must lie inside
MARGINS = {"gain_db": "gain", "band_lo_khz": "band_lo", "band_hi_khz": "band_hi", "noise_nv": "noise",
           "area_um2": "area"}


def read_limits(path):
    table = common.read_toml(path, SizingError)
    rows = {row.get("name"): row for row in table.get("spec", []) if isinstance(row, dict)}
    found = {}
    for name, bound in LIMITS.items():
        value = rows.get(name, {}).get(bound)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise SizingError(f"{path} has no {bound} for the {name} row")
        found[name] = float(value)
    return found


def extraction_loss(fits, corners):
    """The gain each corner loses to extraction: both drawn stages, a stage that gained counted
    as losing nothing."""
    try:
        table = fits["extraction"]
    except (KeyError, TypeError):
        raise SizingError("the area fits hold no [extraction] section (make area writes it)") from None
    loss = {}
    for corner in corners:
        total = 0.0
        for stage in ("stage1", "stage2"):
            entry = table.get(stage, {}).get("gain_db", {})
            names, lost = entry.get("corners", []), entry.get("lost_db", [])
            if corner not in names or len(lost) != len(names):
                raise SizingError(f"the area fits hold no extraction loss of {stage} at {corner}")
            total += max(0.0, float(lost[names.index(corner)]))
        loss[corner] = total
    return loss


def targets(spec, limits, fits):
    """The margins of spec/rx.toml's [target], each checked to lie inside its limit, the current
    and gain limits of the specification and the extraction loss of the drawn stages."""
    target = spec["target"]
    for key, row in MARGINS.items():
        inside = target[key] <= limits[row] if LIMITS[row] == "max" else target[key] >= limits[row]
        if not inside:
            raise SizingError(f"the margin {key} = {target[key]:g} lies outside the {row} row's "
                              f"{LIMITS[row]} of {limits[row]:g}")
    corners = [corner["name"] for corner in spec["corner"]]
    return Targets(current_ua=limits["current"], gain_db=target["gain_db"], noise_nv=target["noise_nv"],
                   band_lo=target["band_lo_khz"], band_hi=target["band_hi_khz"], gain_limit=limits["gain"],
                   offset_stage1_mv=target["offset_stage1_mv"], offset_stage2_mv=target["offset_stage2_mv"],
                   loop_fu_khz=target["loop_fu_khz"], area_um2=target["area_um2"],
                   loss_db=extraction_loss(fits, corners))


def loop_fu_khz(sizes, figures, stage, corner):
    """The offset loop's unity-gain frequency, Gm of its OTA times gm of the correction pair
    times the output resistance, over 2 pi C_R, at the corner's rppd and MIM. The output
    resistance is the load beside the input devices' output conductances."""
    from alops.size.hand import CAPACITOR_CORNER

    load = kit.rppd_resistance(sizes[f"{stage}.load.w"], sizes[f"{stage}.load.l"], corner["res"])
    k = stage[-1]
    output = 1 / (1 / load + figures[f"gds:s{k}.n"] + figures[f"gds:s{k}.p"])
    capacitor = kit.cmim_capacitance(sizes[f"{stage}.loop.capacitor.w"], sizes[f"{stage}.loop.capacitor.l"],
                                     CAPACITOR_CORNER[corner["cap"]])
    return figures[f"gm:s{k}.ota"] * figures[f"gm:s{k}.corr"] * output / (2 * math.pi * capacitor) / 1e3


def operating_point(figures):
    """The probed devices of one corner as the estimates read them."""
    return {name: {"gm": figures[f"gm:{name}"], "gds": figures[f"gds:{name}"], "id": figures[f"id:{name}"]}
            for name in PROBES}


def worst(values, sense):
    """The corner or case and value of the worst of a {name: value} mapping, the least for
    'min' and the greatest for 'max'; ties go to the first."""
    if not values:
        raise SizingError("no values to pick the worst of")
    pick = min if sense == "min" else max
    name = pick(values, key=lambda key: values[key])
    return name, values[name]


def judge(outcomes, sizes, aims, fits, corners, crossings=()):
    """A simulated trial's two objectives (the worst supply current in uA over the corners and
    crossings, and the area estimate in um2), its constraints ({name: value}, met at zero or
    below, as a share of the margin) and its figures by corner and crossing."""
    rows = figures_of(outcomes, sizes, aims, fits, corners, crossings)
    constraints = constraints_of(rows, aims, corners, crossings)
    names = [case["name"] for case in [*corners, *crossings]]
    _, current = worst({name: rows[name]["current_ua"] for name in names}, "max")
    return (current, rows["area_um2"]), constraints, rows


def figures_of(outcomes, sizes, aims, fits, corners, crossings=()):
    """The figures of each corner, the worst of both loads, with the estimates, and the supply
    current of each crossing."""
    from alops.size import estimate

    rows = {}
    for corner in corners:
        name = corner["name"]
        figures = outcomes[name].figures
        op = operating_point(figures)
        offsets = estimate.offsets(sizes, op)
        sigma = estimate.gain_sigma(sizes, op)
        bandpass = op["bp.in"]
        # the band-pass input pair sits off balance by stage 2's residual
        squeeze = estimate.compression_db(aims.sigmas * offsets["stage2"]["ota_sigma_mv"] * 1e-3,
                                          bandpass["gm"] / bandpass["id"])
        loads = range(len(LOADS))
        row = {
            "current_ua": figures["idd_ua"],
            "gain_db": min(figures[f"gain{load}"] for load in loads),
            "band_lo_khz": max(figures[f"flo{load}"] for load in loads) / 1e3,
            "band_hi_khz": min(figures[f"fhi{load}"] for load in loads) / 1e3,
            "noise_nv": max(figures[f"vn{load}"] for load in loads),
            "loop1_fu_khz": loop_fu_khz(sizes, figures, "stage1", corner),
            "loop2_fu_khz": loop_fu_khz(sizes, figures, "stage2", corner),
            "offset1_mv": offsets["stage1"]["residual_mv"],
            "offset2_mv": offsets["stage2"]["residual_mv"],
            "reach1": offsets["stage1"]["correction_ua"] / offsets["stage1"]["needed_ua"],
            "reach2": offsets["stage2"]["correction_ua"] / offsets["stage2"]["needed_ua"],
            "gain_sigma_db": sigma,
            "compression_db": squeeze,
        }
        row["gain_low_db"] = row["gain_db"] - aims.sigmas * sigma - squeeze
        rows[name] = row
    for crossing in crossings:
        rows[crossing["name"]] = {"current_ua": outcomes[crossing["name"]].figures["idd_ua"]}
    rows["area_um2"] = estimate.area(sizes, fits)["total_um2"]
    return rows


def constraints_of(rows, aims, corners, crossings=()):
    """Each margin as a constraint, (value - bound) / bound for an upper bound and the other way
    for a lower one, so that zero or below meets it."""
    constraints = {}

    def at_most(name, value, bound):
        constraints[name] = (value - bound) / abs(bound)

    def at_least(name, value, bound):
        constraints[name] = (bound - value) / abs(bound)

    for corner in corners:
        name = corner["name"]
        row = rows[name]
        # the objective seeks the least current; the specification's limit holds it as well
        at_most(f"current {name}", row["current_ua"], aims.current_ua)
        at_least(f"gain {name}", row["gain_db"], aims.gain_db)
        at_least(f"gain_mc {name}", row["gain_low_db"], aims.gain_limit + aims.loss_db[name])
        at_most(f"band_lo {name}", row["band_lo_khz"], aims.band_lo)
        at_least(f"band_hi {name}", row["band_hi_khz"], aims.band_hi)
        at_most(f"noise {name}", row["noise_nv"], aims.noise_nv)
        at_most(f"loop1_fu {name}", row["loop1_fu_khz"], aims.loop_fu_khz)
        at_most(f"loop2_fu {name}", row["loop2_fu_khz"], aims.loop_fu_khz)
        at_most(f"offset1 {name}", row["offset1_mv"], aims.offset_stage1_mv)
        at_most(f"offset2 {name}", row["offset2_mv"], aims.offset_stage2_mv)
        at_least(f"reach1 {name}", row["reach1"], 1.0)
        at_least(f"reach2 {name}", row["reach2"], 1.0)
    for crossing in crossings:
        at_most(f"current {crossing['name']}", rows[crossing["name"]]["current_ua"], aims.current_ua)
    at_most("area", rows["area_um2"], aims.area_um2)
    return constraints


def constraint_values(trial):
    """The trial's constraint values; a trial that recorded none counts as missing one."""
    return list(trial.user_attrs.get("constraints", {}).values()) or [1.0]


def suggest(trial):
    values = {}
    for dimension in SPACE:
        low, high = dimension.bounds()
        values[dimension.name] = trial.suggest_int(dimension.name, low, high, log=dimension.kind == "grid")
    return values


# the worst supply current in uA and the area estimate in um2
DIRECTIONS = ("minimize", "minimize")

# candidates that TPE scores for each trial it asks, more than its default of 24 because the
# feasible region of 26 sizes is narrow
EI_CANDIDATES = 64


def sampler_for(seed, finished):
    import optuna

    # seeded again at every batch from the trials finished, so that a study resumed at a batch
    # boundary asks what an unbroken one would have asked
    return optuna.samplers.TPESampler(seed=seed * 100003 + finished, multivariate=True, constant_liar=True,
                                      n_ei_candidates=EI_CANDIDATES)


def storage_at(path):
    from optuna.storages import JournalStorage
    from optuna.storages.journal import JournalFileBackend

    Path(path).parent.mkdir(parents=True, exist_ok=True)
    return JournalStorage(JournalFileBackend(str(path)))


def least_off(study):
    """The simulated trial whose constraints are missed by the least in sum, the first of equals."""
    import optuna

    trials = study.get_trials(deepcopy=False, states=(optuna.trial.TrialState.COMPLETE,))
    return min(trials, key=lambda trial: sum(max(0.0, value) for value in constraint_values(trial)), default=None)


def best_trial(study):
    """The feasible trial of least worst-case current, the first of equals; None when none is
    feasible. Its area estimate is within the margin, which is one of the constraints."""
    import optuna

    best = None
    for trial in study.get_trials(deepcopy=False, states=(optuna.trial.TrialState.COMPLETE,)):
        if max(constraint_values(trial)) > 0:
            continue
        if best is None or trial.values[0] < best.values[0]:
            best = trial
    return best


def meets(trial, besides=()):
    """Whether a trial meets every constraint but those named in besides."""
    values = [value for name, value in trial.user_attrs.get("constraints", {}).items() if name not in besides]
    return bool(trial.user_attrs.get("constraints")) and max(values, default=0.0) <= 0


def pareto(study, besides=()):
    """The trials meeting every constraint but those named in besides that no other such trial
    beats in both current and area, by current; of equal pairs the first."""
    import optuna

    feasible = [trial for trial in study.get_trials(deepcopy=False, states=(optuna.trial.TrialState.COMPLETE,))
                if meets(trial, besides)]
    front = []
    for trial in feasible:
        beaten = any(other.values[0] <= trial.values[0] and other.values[1] <= trial.values[1]
                     and (other.values != trial.values or other.number < trial.number) for other in feasible)
        if not beaten:
            front.append(trial)
    return sorted(front, key=lambda trial: (trial.values[0], trial.number))


def run_study(setup, hand, aims, fits, trials, seed, jobs, batch, storage, name, tables="build/gmid",
              progress=None):
    """Ask and tell batches of trials until the study holds `trials` finished ones, trial 0 the
    hand sizes. Each batch runs one ngspice a corner; trials are told in trial order."""
    import optuna

    from alops.size import estimate

    # the area fits are solved once for the whole study
    fits = estimate.prepare(fits)
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    try:
        study = optuna.create_study(study_name=name, storage=storage, directions=list(DIRECTIONS),
                                    load_if_exists=True, sampler=sampler_for(seed, 0))
    except ValueError as error:
        raise SizingError(f"study {name} cannot be resumed ({error}); name another with --study") from None
    states = optuna.trial.TrialState
    for trial in study.get_trials(deepcopy=False, states=(states.RUNNING, states.WAITING)):
        if trial.state == states.RUNNING:
            study.tell(trial.number, state=states.FAIL)
    if not study.get_trials(deepcopy=False):
        study.enqueue_trial(hand_values(hand), user_attrs={"origin": "hand sizing"})

    def finished():
        return len(study.get_trials(deepcopy=False, states=(states.COMPLETE, states.FAIL, states.PRUNED)))

    # progress: None, True for a tqdm bar, or a function of (trials done, best current)
    bar = progress if callable(progress) else progress_bar(trials, finished()) if progress else None

    while finished() < trials:
        done = finished()
        study.sampler = sampler_for(seed, done)
        asked = [study.ask() for _ in range(min(batch, trials - done))]
        runnable, sizes = [], {}
        for trial in asked:
            values = suggest(trial)
            try:
                sizes[trial.number] = trial_sizes(values, hand, tables)
                runnable.append((trial.number, param_values(sizes[trial.number])))
            except (SizingError, ValueError) as error:
                trial.set_user_attr("reason", f"no sizes: {error}")
        results = run_batch(setup, runnable, f"b{asked[0].number:04d}", jobs) if runnable else {}
        for trial in asked:
            outcome = results.get(trial.number)
            if outcome is None:
                study.tell(trial, state=states.FAIL)
                continue
            reasons = [f"{corner}: {found.reason}" for corner, found in outcome.items() if not found.feasible]
            if reasons:
                trial.set_user_attr("reason", "; ".join(reasons))
                study.tell(trial, state=states.FAIL)
                continue
            try:
                objectives, constraints, rows = judge(outcome, sizes[trial.number], aims, fits, setup.corners,
                                                      setup.crossings)
            except (ValueError, KeyError, ZeroDivisionError) as error:
                trial.set_user_attr("reason", f"no estimate: {error}")
                study.tell(trial, state=states.FAIL)
                continue
            trial.set_user_attr("constraints", constraints)
            for key, value in constraints.items():
                trial.set_constraint(key, value)
            trial.set_user_attr("figures", rows)
            study.tell(trial, list(objectives))
        if bar is not None:
            best = best_trial(study)
            bar(len(asked), best.values[0] if best else None)
    return study


SECTION = re.compile(r"^\[([^\]]+)\]\s*$")
ASSIGNMENT = re.compile(r"^(\w+) = (.*)$")


def written_value(old, value):
    """value in the form the hand sizing wrote old: as many decimals, or whole."""
    if isinstance(value, int) and not isinstance(value, bool):
        return str(value)
    if isinstance(value, float):
        decimals = len(old.split(".", 1)[1]) if "." in old else 0
        return f"{value:.{decimals}f}" if decimals else f"{value:g}"
    return old


def sizes_text(hand_text, sizes, command, tables="build/gmid"):
    """sizes.toml of a trial: the hand sizing's file with the trial's sizes in it, the bias bank's
    tables written again from its currents and unit length."""
    lines, section = [f"# generated by {command}; do not edit"], None
    for line in hand_text.splitlines()[1:]:
        found = SECTION.match(line)
        if found:
            section = found.group(1)
        if section is not None and (section == "bias" or section.startswith("bias.")):
            break
        assignment = ASSIGNMENT.match(line)
        if section and assignment:
            key = f"{section}.{assignment.group(1)}"
            if key not in sizes:
                raise SizingError(f"the trial's sizes have no {key}")
            line = f"{assignment.group(1)} = {written_value(assignment.group(2), sizes[key])}"
        lines.append(line)
    lines += bias.toml_lines(None, sizes, folder=tables,
                             choices={choice: sizes[key] for key, choice in CHOICE_KEYS.items()})
    text = "\n".join(lines).rstrip("\n") + "\n"
    made = writer.flatten(tomllib.loads(text))
    for key in param_keys():
        if not math.isclose(float(made[key]), float(sizes[key]), rel_tol=0, abs_tol=1e-9):
            raise SizingError(f"{key} is written as {made[key]}, not the trial's {sizes[key]}")
    return text


def progress_bar(total, done=0):
    """A tqdm bar of the trials finished and the least feasible worst-corner current."""
    from tqdm import tqdm

    bar = tqdm(total=total, initial=min(done, total), unit="trial", dynamic_ncols=True)

    def step(count, best):
        bar.update(count)
        bar.set_postfix_str("no feasible trial yet" if best is None else f"best {best:.3f} uA")
        if bar.n >= bar.total:
            bar.close()

    return step


ROWS = (("current_ua", "current", "uA", ".3f"), ("gain_db", "gain", "dB", ".2f"),
        ("gain_low_db", "gain less 2.5 sigma", "dB", ".2f"), ("gain_sigma_db", "gain sigma", "dB", ".3f"),
        ("band_lo_khz", "band_lo", "kHz", ".1f"), ("band_hi_khz", "band_hi", "kHz", ".1f"),
        ("noise_nv", "noise", "nV/rtHz", ".2f"), ("loop1_fu_khz", "loop 1 f_u", "kHz", ".3f"),
        ("loop2_fu_khz", "loop 2 f_u", "kHz", ".3f"), ("offset1_mv", "stage-1 offset", "mV", ".2f"),
        ("offset2_mv", "stage-2 offset", "mV", ".2f"), ("reach1", "loop 1 reach", "x", ".2f"),
        ("reach2", "loop 2 reach", "x", ".2f"))


def figure_table(columns, corners, crossings=()):
    """A text table of figures: one row a figure and corner, one column a trial; the crossings
    give the supply current alone."""
    names = list(columns)
    lines = [f"{'figure':22s} {'corner':14s} {'unit':8s} " + " ".join(f"{name:>12s}" for name in names)]
    for key, label, unit, form in ROWS:
        for corner in corners:
            cells = []
            for name in names:
                row = columns[name].get(corner, {})
                cells.append(f"{format(row[key], form):>12s}" if key in row else f"{'-':>12s}")
            lines.append(f"{label:22s} {corner:14s} {unit:8s} " + " ".join(cells))
        if key == "current_ua":
            for crossing in crossings:
                cells = [f"{format(columns[name][crossing]['current_ua'], form):>12s}"
                         if "current_ua" in columns[name].get(crossing, {}) else f"{'-':>12s}" for name in names]
                lines.append(f"{label:22s} {crossing:14s} {unit:8s} " + " ".join(cells))
    cells = [f"{columns[name].get('area_um2', float('nan')):12.0f}" for name in names]
    lines.append(f"{'area estimate':22s} {'':14s} {'um2':8s} " + " ".join(cells))
    return "\n".join(lines)


def report(study, setup):
    """The study's summary, with the best feasible trial (or the least off) beside the hand sizing
    (trial 0)."""
    import optuna

    states = optuna.trial.TrialState
    trials = study.get_trials(deepcopy=False)
    complete = [trial for trial in trials if trial.state == states.COMPLETE]
    feasible = [trial for trial in complete if max(constraint_values(trial)) <= 0]
    failed = [trial for trial in trials if trial.state == states.FAIL]
    best = best_trial(study)
    lines = [f"study {study.study_name}: {len(trials)} trials, {len(complete)} simulated at every corner, "
             f"{len(feasible)} feasible, {len(failed)} without figures"]
    reasons = {}
    for trial in failed:
        reason = re.sub(r"\d+(\.\d+)?", "N", trial.user_attrs.get("reason", "none recorded"))
        reasons[reason] = reasons.get(reason, 0) + 1
    for reason, count in sorted(reasons.items(), key=lambda item: -item[1]):
        lines.append(f"  {count:4d} without figures: {reason}")
    columns = {}
    hand = next((trial for trial in trials if trial.number == 0), None)
    if hand is not None and "figures" in hand.user_attrs:
        columns["hand (0)"] = hand.user_attrs["figures"]
        unmet = [name for name, value in hand.user_attrs["constraints"].items() if value > 0]
        lines.append(f"hand sizing (trial 0) misses: {', '.join(unmet) if unmet else 'nothing'}")
    if best is not None:
        columns[f"best ({best.number})"] = best.user_attrs["figures"]
        lines.append(f"best feasible trial {best.number}: worst current {best.values[0]:.3f} uA, "
                     f"area estimate {best.values[1]:,.0f} um2")
    else:
        least = least_off(study)
        if least is not None:
            columns[f"least off ({least.number})"] = least.user_attrs["figures"]
            unmet = [name for name, value in least.user_attrs["constraints"].items() if value > 0]
            lines.append(f"no feasible trial; trial {least.number} misses least: {', '.join(unmet)}")
        else:
            lines.append("no trial was simulated at every corner")
    front = pareto(study)
    if front:
        lines += ["", f"Pareto front of the feasible trials ({len(front)}):", "", pareto_table(front)]
    else:
        front = pareto(study, ("area",))
        if front:
            lines += ["", f"Pareto front of the trials that miss the area margin alone ({len(front)}):", "",
                      pareto_table(front)]
    if columns:
        lines += ["", figure_table(columns, [corner["name"] for corner in setup.corners],
                                   [crossing["name"] for crossing in setup.crossings])]
    return "\n".join(lines) + "\n"


def pareto_table(front):
    """The Pareto front as a table: trial, worst current and where, area estimate."""
    lines = ["| trial | worst current uA | at | area estimate um2 |", "|---|---|---|---|"]
    for trial in front:
        figures = trial.user_attrs.get("figures", {})
        currents = {name: row["current_ua"] for name, row in figures.items()
                    if isinstance(row, dict) and "current_ua" in row}
        where = worst(currents, "max")[0] if currents else "-"
        lines.append(f"| {trial.number} | {trial.values[0]:.3f} | {where} | {trial.values[1]:,.0f} |")
    return "\n".join(lines)


def pareto_plot(study, path, aims, chosen=None):
    """A PNG of every simulated trial's worst current against its area estimate: the feasible
    ones, the Pareto front, the hand sizing, the written trial and the two margins."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import optuna

    complete = study.get_trials(deepcopy=False, states=(optuna.trial.TrialState.COMPLETE,))
    if not complete:
        raise SizingError("the study holds no simulated trial to plot")
    feasible = [trial for trial in complete if meets(trial)]
    area_only = [trial for trial in complete if not meets(trial) and meets(trial, ("area",))]
    others = [trial for trial in complete if not meets(trial, ("area",))]
    figure, axes = plt.subplots(figsize=(6.4, 4.4), dpi=100)
    axes.scatter([trial.values[1] / 1e3 for trial in others], [trial.values[0] for trial in others], s=8,
                 color="0.7", label="misses a margin")
    if area_only:
        axes.scatter([trial.values[1] / 1e3 for trial in area_only], [trial.values[0] for trial in area_only],
                     s=12, color="tab:orange", label="misses the area margin alone")
        front = pareto(study, ("area",))
        axes.plot([trial.values[1] / 1e3 for trial in front], [trial.values[0] for trial in front], "--",
                  color="tab:orange", linewidth=1, label="their Pareto front")
    if feasible:
        axes.scatter([trial.values[1] / 1e3 for trial in feasible], [trial.values[0] for trial in feasible], s=12,
                     color="tab:blue", label="meets every margin")
        front = pareto(study)
        axes.plot([trial.values[1] / 1e3 for trial in front], [trial.values[0] for trial in front], "-o",
                  color="tab:red", markersize=4, label="Pareto front")
    hand = next((trial for trial in complete if trial.number == 0), None)
    if hand is not None:
        axes.scatter([hand.values[1] / 1e3], [hand.values[0]], marker="s", s=40, color="black",
                     label="hand sizing (trial 0)")
    if chosen is not None:
        axes.scatter([chosen.values[1] / 1e3], [chosen.values[0]], marker="*", s=160, color="tab:green",
                     label=f"written (trial {chosen.number})", zorder=5)
    axes.axhline(aims.current_ua, color="0.3", linestyle="--", linewidth=0.8)
    axes.axvline(aims.area_um2 / 1e3, color="0.3", linestyle=":", linewidth=0.8)
    axes.set_xlabel("area estimate (1000 um2)")
    axes.set_ylabel("worst supply current (uA)")
    axes.legend(fontsize=7, loc="upper right")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


def verify(setup, sizes, folder, command, topology="design/rxchain/topology", jobs=1):
    """The written chain of a trial's sizes at every corner and crossing as the benches run it,
    from no nodesets: {name: Outcome}. The study runs a netlist of .params; the chain written
    from the sizes, every unit its own instance, is what the benches will run."""
    return written_runs(setup.cases(), setup.bench, sizes, folder, command, topology, jobs)


MISMATCH_CORNER = "ff_cold"
MISMATCH_SAMPLES = 40


def mismatch_deck(corner, vdd, netlist, bench, seed):
    """The written chain at a corner with the kit's mismatch models at a fixed seed."""
    models = kit.Kit().models
    lines = [f"* rxchain written at {corner['name']}, mismatch sample {seed}",
             f".lib {models}/cornerMOShv.lib mos_{corner['process']}_mismatch",
             f".lib {models}/cornerRES.lib res_{corner['res']}_mismatch",
             f".lib {models}/cornerCAP.lib cap_{corner['cap']}_mismatch",
             f".option seed={seed}", f".temp {corner['temp']:g}", f".param vdd={vdd:g}",
             f".include {Path(netlist).resolve()}", *bench_lines(bench), ".control", *trial_lines(0, {}),
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def mismatch_runs(setup, sizes, folder, command, topology="design/rxchain/topology", jobs=1,
                  corner_name=MISMATCH_CORNER, samples=MISMATCH_SAMPLES):
    """The written chain's ac bench over mismatch samples 1 to samples (the seeds) at one corner:
    {seed: Outcome}."""
    corner = next((corner for corner in setup.corners if corner["name"] == corner_name), None)
    if corner is None:
        raise SizingError(f"the spec has no corner {corner_name} for the mismatch samples")
    folder = Path(folder)
    written = write_chain(topology, sizes, folder, command)

    def one(seed):
        status, output = run_deck(mismatch_deck(corner, setup.vdd, written, setup.bench, seed),
                                  folder / f"{corner_name}_sample_{seed}")
        outcome = parse(output, [0])[0]
        if status != 0 and outcome.feasible:
            outcome.reason = f"ngspice exited {status}"
        return seed, outcome

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        return dict(pool.map(one, range(1, samples + 1)))


def mismatch_verdict(outcomes, bound):
    """(reason, summary) of the mismatch samples: the reason a trial is turned down, empty when
    every sample reaches its operating point without the fallback and gains at least bound dB
    at the carrier on both loads; the summary gives the least gain, its sample and the mean."""
    if not outcomes:
        return "no mismatch sample was run", {}
    failed = [f"sample {seed}: {outcome.reason}" for seed, outcome in outcomes.items() if not outcome.feasible]
    if failed:
        return "; ".join(failed), {}
    gains = {seed: min(outcome.figures[f"gain{load}"] for load in range(len(LOADS)))
             for seed, outcome in outcomes.items()}
    seed, least = worst(gains, "min")
    summary = {"samples": len(gains), "least_gain_db": least, "least_sample": seed,
               "mean_gain_db": sum(gains.values()) / len(gains), "bound_db": bound}
    if least < bound:
        return f"mismatch sample {seed} gains {least:.2f} dB, under {bound:.2f} dB", summary
    return "", summary


VERIFIED = 10


def candidates(study):
    """The trials to write, in order: the feasible ones by current, or when there are none the
    simulated ones by how much they miss; and whether they are feasible."""
    import optuna

    trials = study.get_trials(deepcopy=False, states=(optuna.trial.TrialState.COMPLETE,))
    feasible = sorted((trial for trial in trials if max(constraint_values(trial)) <= 0),
                      key=lambda trial: (trial.values[0], trial.number))
    if feasible:
        return feasible, True
    return sorted(trials, key=lambda trial: (sum(max(0.0, value) for value in constraint_values(trial)),
                                             trial.number)), False


def choose(study, setup, hand, folder, command, tables="build/gmid", jobs=1, limit=VERIFIED, echo=None,
           aims=None):
    """The first of the candidates whose written chain reaches its operating point at every
    corner and crossing without the transient fallback and, with aims, holds the gain less
    its sigma margin over 40 mismatch samples at ff_cold; at most `limit` tried: (trial, sizes,
    feasible, [(number, reason)] of those turned down, the mismatch summary). echo, when
    given, takes a line before each run."""
    found, feasible = candidates(study)
    refused = []
    for index, trial in enumerate(found[:limit], 1):
        if echo:
            names = ", ".join(name for name in [*(corner["name"] for corner in setup.corners),
                                                 *(crossing["name"] for crossing in setup.crossings)])
            echo(f"running trial {trial.number} as the benches run it at {names} "
                 f"({index} of at most {min(limit, len(found))})")
        sizes = trial_sizes({dimension.name: trial.params[dimension.name] for dimension in SPACE}, hand, tables)
        folder_of = Path(folder) / "verify" / f"trial{trial.number}"
        outcomes = verify(setup, sizes, folder_of, command, jobs=jobs)
        reasons = [f"{corner}: {outcome.reason}" for corner, outcome in outcomes.items() if not outcome.feasible]
        if reasons:
            refused.append((trial.number, "; ".join(reasons)))
            continue
        if aims is None:
            return trial, sizes, feasible, refused, {}
        if echo:
            echo(f"running trial {trial.number}'s ac bench over {MISMATCH_SAMPLES} mismatch samples at "
                 f"{MISMATCH_CORNER}")
        samples = mismatch_runs(setup, sizes, folder_of / "mismatch", command, jobs=jobs)
        reason, summary = mismatch_verdict(samples, aims.gain_limit + aims.loss_db.get(MISMATCH_CORNER, 0.0))
        if not reason:
            return trial, sizes, feasible, refused, summary
        refused.append((trial.number, f"{MISMATCH_CORNER}: {reason}"))
    return None, None, feasible, refused, {}


def choice_text(chosen, feasible, refused, summary=None):
    """The lines of the report that say which trial is written and which were turned down."""
    lines = [f"trial {number} turned down as the benches run it: {reason}" for number, reason in refused]
    if chosen is not None and summary:
        lines.append(f"trial {chosen.number} over {summary['samples']} mismatch samples at {MISMATCH_CORNER}: least gain "
                     f"{summary['least_gain_db']:.2f} dB (sample {summary['least_sample']}), mean "
                     f"{summary['mean_gain_db']:.2f} dB, against {summary['bound_db']:.2f} dB")
    if chosen is None:
        lines.append(f"none of the {len(refused)} trials tried reaches its operating point as the benches run it")
    else:
        kind = "best feasible" if feasible else "least off"
        lines.append(f"written: {kind} trial {chosen.number}, which reaches its operating point as the benches run it")
    return "\n".join(lines) + "\n"
