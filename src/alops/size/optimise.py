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
    dimension counts drawing-grid steps, a unit dimension whole units of the bias bank, `step`
    of them at a time."""

    name: str
    keys: tuple
    low: float
    high: float
    kind: str = "grid"
    step: int = 1

    def value(self, number):
        return round(number * kit.grid(), 3) if self.kind == "grid" else number * self.step

    def number(self, value):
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
    Dimension("stage1_l", ("stage1.nmos.l", "stage1.pmos.l"), 2.0, 8.0),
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
    Dimension("bandpass_tail", ("bias.units.tb1", "bias.units.tb2"), 3, 9, "unit"),
    Dimension("integrator_w", ("bandpass.integrator.w",), 0.5, 2.0),
    Dimension("integrator_tail", ("bias.units.tb3",), 3, 9, "unit"),
    Dimension("load_w", ("bandpass.load.w",), 0.75, 3.0),
    Dimension("load_tail", ("bias.units.tb4",), 4, 13, "unit"),
    Dimension("mirror_nw", ("bandpass.mirror_n.w",), 0.3, 1.0),
    Dimension("mirror_nl", ("bandpass.mirror_n.l",), 2.0, 8.0),
    Dimension("mirror_pw", ("bandpass.mirror_p.w",), 0.3, 1.0),
    Dimension("mirror_pl", ("bandpass.mirror_p.l",), 2.0, 8.0),
    # the length of the bias bank's units, from which bias.py sizes its core and rows again
    Dimension("bias_l", ("bias.nmos.l", "bias.pmos.l"), 1.5, 4.0),
)

# searched sizes that reach the bias bank as its choices rather than as sizes
CHOICE_KEYS = {"bias.nmos.l": "nmos_l", "bias.pmos.l": "pmos_l"}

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
        values[dimension.name] = dimension.number(found.pop())
    return values


def unit_current(sizes, name):
    """The current in uA of one unit of a tail output."""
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
            if key.startswith("bias.units."):
                units[key.rsplit(".", 1)[1]] = dimension.value(number)
            elif key in CHOICE_KEYS:
                choices[CHOICE_KEYS[key]] = dimension.value(number)
            else:
                sizes[key] = dimension.value(number)

    # the bias bank sizes its units from each output's current, so each output asks exactly its units
    for name, key in bias.OUTPUTS.items():
        sizes[f"{key}.current_ua"] = round(units[name] * unit_current(hand, name) / 2, 7)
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
        if not math.isclose(made[key], choices[choice]):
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


def trial_lines(number, values):
    tag = f"trial {number}"
    lines = [f'echo "{tag} start"']
    lines += [f"alterparam {name}={number_text(value)}" for name, value in values.items()]
    lines += ["reset", "op", f'echo "{tag} plot_op $curplot"', "let idd = -1e6 * i(vdd)", f'echo "{tag} idd_ua $&idd"']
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


def deck(corner, vdd, netlist, bench, trials, nodesets=()):
    """One ngspice run of a corner: the models loaded once, then each trial's sizes by
    alterparam and reset, its operating point, and the AC and noise runs at each load."""
    first = trials[0][1]
    lines = [f"* rxchain sizing at {corner['name']}, trials {trials[0][0]} to {trials[-1][0]}",
             *corner_header(corner, vdd),
             *(f".param {name}={number_text(value)}" for name, value in first.items()),
             f".include {Path(netlist).resolve()}",
             *bench_lines(bench),
             *nodesets,
             ".control"]
    for number, values in trials:
        lines += trial_lines(number, values)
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


def expected_keys():
    keys = ["plot_op", "idd_ua"]
    keys += [f"{kind}:{name}" for name in PROBES for kind in ("gm", "gds", "id")]
    for load in range(len(LOADS)):
        keys += [f"plot_ac{load}", *(f"{name}{load}" for name in AC_FIGURES), f"plot_noise{load}", f"vn{load}"]
    return keys


def judge_trial(number, entries, chatter):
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
    for key in expected_keys():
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


def parse(text, numbers):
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
            outcomes[current] = judge_trial(current, entries, chatter)
            current = None
            continue
        entries.append((key, value))
    if current is not None:
        outcomes[current] = Outcome(current, reason="ngspice stopped within the trial")
    for number in numbers:
        outcomes.setdefault(number, Outcome(number, reason="ngspice stopped before the trial"))
    return [outcomes[number] for number in numbers]


OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")
NODE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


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


def nodesets(output):
    """.nodeset lines of every named node of a `print all` listing; the models' inner nodes,
    whose names carry #, are left to ngspice."""
    lines = []
    for line in output.splitlines():
        found = NODE.match(line)
        if not found or "#" in found.group(1) or found.group(1).startswith(("i(", "@")):
            continue
        name, value = found.groups()
        if not NUMBER.fullmatch(value):
            continue
        name = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        lines.append(f".nodeset v({name})={value}")
    return lines


def reference_deck(corner, vdd, netlist, bench):
    """The written chain at one corner: its node voltages for the nodesets and its figures
    under trial number 0, by the same analyses as a trial."""
    lines = [f"* rxchain written at {corner['name']}", *corner_header(corner, vdd),
             f".include {Path(netlist).resolve()}", *bench_lines(bench), ".control", "op", "print all",
             *trial_lines(0, {}), ".endc", ".end"]
    return "\n".join(lines) + "\n"


@dataclass
class Setup:
    """What every batch of a study shares: the corners, the netlist and each corner's nodesets."""

    corners: list
    vdd: float
    netlist: Path
    bench: Path
    folder: Path
    nodesets: dict = field(default_factory=dict)
    reference: dict = field(default_factory=dict)


def written_runs(corners, vdd, bench, sizes, folder, command, topology="design/rxchain/topology", jobs=1):
    """The chain written from sizes, run as the benches run it at every corner from no nodesets:
    {corner: (its node voltages as .nodeset lines, Outcome)}."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    texts = writer.render(topology, sizes, command)
    written = folder / "rxchain.spice"
    written.write_text(writer.complete(texts["rxchain"], texts))

    def one(corner):
        status, output = run_deck(reference_deck(corner, vdd, written, bench), folder / corner["name"])
        outcome = parse(output, [0])[0]
        if status != 0 and outcome.feasible:
            outcome.reason = f"ngspice exited {status}"
        return corner["name"], (nodesets(output.split("trial 0 start")[0]), outcome)

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        return dict(pool.map(one, corners))


def prepare(spec, hand, topology, bench, folder, command, jobs=1):
    """Write the .param chain, and run the written chain of the hand sizes at every corner for
    the nodesets of the batches."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "rxchain_param.spice"
    netlist.write_text(f"* generated by {command}: rxchain with every size of the search as a .param\n"
                       + param_text(topology, hand, command))
    setup = Setup(spec["corner"], float(spec["vdd"]), netlist, Path(bench), folder)
    runs = written_runs(setup.corners, setup.vdd, bench, hand, folder / "runs" / "reference", command, topology, jobs)
    for name, (lines, outcome) in runs.items():
        if not outcome.feasible:
            raise SizingError(f"the written chain at {name} gives no operating point to start from ({outcome.reason})")
        if not lines:
            raise SizingError(f"the written chain at {name} printed no node voltages")
        setup.nodesets[name] = lines
        setup.reference[name] = outcome
    return setup


def run_batch(setup, trials, label, jobs=1):
    """Each trial's Outcome at every corner: {number: {corner: Outcome}}. trials is a list of
    (number, .param values); one ngspice run a corner, at most jobs at once."""
    numbers = [number for number, _ in trials]

    def one(corner):
        text = deck(corner, setup.vdd, setup.netlist, setup.bench, trials, setup.nodesets.get(corner["name"], ()))
        status, output = run_deck(text, setup.folder / "runs" / f"{label}_{corner['name']}")
        try:
            outcomes = parse(output, numbers)
        except TrialParseError as error:
            outcomes = [Outcome(number, reason=f"the run's output cannot be read ({error})") for number in numbers]
        if status != 0:
            for outcome in outcomes:
                if outcome.feasible:
                    outcome.reason = f"ngspice exited {status}"
        return corner["name"], outcomes

    result = {number: {} for number in numbers}
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        for name, outcomes in pool.map(one, setup.corners):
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
    band_lo_tt: float
    band_hi_tt: float
    band_lo: float
    band_hi: float
    gain_limit: float
    offset_stage1_mv: float
    offset_stage2_mv: float
    loop_fu_khz: float
    area_um2: float
    loss_db: dict
    sigmas: float = 2.5


AREA_BUDGET_UM2 = 55000.0


def read_limits(path):
    table = common.read_toml(path, SizingError)
    rows = {row.get("name"): row for row in table.get("spec", []) if isinstance(row, dict)}
    found = {}
    for name, bound in (("current", "max"), ("gain", "min"), ("band_lo", "max"), ("band_hi", "min")):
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
    target = spec["target"]
    corners = [corner["name"] for corner in spec["corner"]]
    return Targets(current_ua=limits["current"], gain_db=target["gain_db"], noise_nv=target["noise_nv"], band_lo_tt=target["band_lo_khz_tt"],
                   band_hi_tt=target["band_hi_khz_tt"], band_lo=limits["band_lo"], band_hi=limits["band_hi"],
                   gain_limit=limits["gain"], offset_stage1_mv=target["offset_stage1_mv"],
                   offset_stage2_mv=target["offset_stage2_mv"], loop_fu_khz=target["loop_fu_khz"],
                   area_um2=AREA_BUDGET_UM2, loss_db=extraction_loss(fits, corners))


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


def judge(outcomes, sizes, aims, fits, corners):
    """A feasible trial's objective (the worst corner's supply current in uA), its constraints
    ({name: value}, met at zero or below, as a share of the margin) and its figures by corner."""
    rows = figures_of(outcomes, sizes, aims, fits, corners)
    constraints = constraints_of(rows, aims, corners)
    _, objective = worst({corner["name"]: rows[corner["name"]]["current_ua"] for corner in corners}, "max")
    return objective, constraints, rows


def figures_of(outcomes, sizes, aims, fits, corners):
    """The figures of each corner, the worst of both loads, with the estimates."""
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
    rows["area_um2"] = estimate.area(sizes, fits)["total_um2"]
    return rows


def constraints_of(rows, aims, corners):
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
        tt = corner["process"] == "tt"
        # the objective seeks the least current; the specification's limit holds it as well
        at_most(f"current {name}", row["current_ua"], aims.current_ua)
        at_least(f"gain {name}", row["gain_db"], aims.gain_db)
        at_least(f"gain_mc {name}", row["gain_low_db"], aims.gain_limit + aims.loss_db[name])
        at_most(f"band_lo {name}", row["band_lo_khz"], aims.band_lo_tt if tt else aims.band_lo)
        at_least(f"band_hi {name}", row["band_hi_khz"], aims.band_hi_tt if tt else aims.band_hi)
        at_most(f"noise {name}", row["noise_nv"], aims.noise_nv)
        at_most(f"loop1_fu {name}", row["loop1_fu_khz"], aims.loop_fu_khz)
        at_most(f"loop2_fu {name}", row["loop2_fu_khz"], aims.loop_fu_khz)
        at_most(f"offset1 {name}", row["offset1_mv"], aims.offset_stage1_mv)
        at_most(f"offset2 {name}", row["offset2_mv"], aims.offset_stage2_mv)
        at_least(f"reach1 {name}", row["reach1"], 1.0)
        at_least(f"reach2 {name}", row["reach2"], 1.0)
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
    """The feasible trial of least objective, the first of equals; None when none is feasible."""
    import optuna

    best = None
    for trial in study.get_trials(deepcopy=False, states=(optuna.trial.TrialState.COMPLETE,)):
        if max(constraint_values(trial)) > 0:
            continue
        if best is None or trial.value < best.value:
            best = trial
    return best


def run_study(setup, hand, aims, fits, trials, seed, jobs, batch, storage, name, tables="build/gmid",
              progress=None):
    """Ask and tell batches of trials until the study holds `trials` finished ones, trial 0 the
    hand sizes. Each batch runs one ngspice a corner; trials are told in trial order."""
    import optuna

    from alops.size import estimate

    # the area fits are solved once for the whole study
    fits = estimate.prepare(fits)
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    study = optuna.create_study(study_name=name, storage=storage, direction="minimize", load_if_exists=True,
                                sampler=sampler_for(seed, 0))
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
                objective, constraints, rows = judge(outcome, sizes[trial.number], aims, fits, setup.corners)
            except (ValueError, KeyError, ZeroDivisionError) as error:
                trial.set_user_attr("reason", f"no estimate: {error}")
                study.tell(trial, state=states.FAIL)
                continue
            trial.set_user_attr("constraints", constraints)
            for key, value in constraints.items():
                trial.set_constraint(key, value)
            trial.set_user_attr("figures", rows)
            study.tell(trial, objective)
        if bar is not None:
            best = best_trial(study)
            bar(len(asked), best.value if best else None)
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


def figure_table(columns, corners):
    """A text table of figures: one row a figure and corner, one column a trial."""
    names = list(columns)
    lines = [f"{'figure':22s} {'corner':8s} {'unit':8s} " + " ".join(f"{name:>12s}" for name in names)]
    for key, label, unit, form in ROWS:
        for corner in corners:
            cells = []
            for name in names:
                row = columns[name].get(corner, {})
                cells.append(f"{format(row[key], form):>12s}" if key in row else f"{'-':>12s}")
            lines.append(f"{label:22s} {corner:8s} {unit:8s} " + " ".join(cells))
    cells = [f"{columns[name].get('area_um2', float('nan')):12.0f}" for name in names]
    lines.append(f"{'area estimate':22s} {'':8s} {'um2':8s} " + " ".join(cells))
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
        lines.append(f"best feasible trial {best.number}: worst-corner current {best.value:.3f} uA")
    else:
        least = least_off(study)
        if least is not None:
            columns[f"least off ({least.number})"] = least.user_attrs["figures"]
            unmet = [name for name, value in least.user_attrs["constraints"].items() if value > 0]
            lines.append(f"no feasible trial; trial {least.number} misses least: {', '.join(unmet)}")
        else:
            lines.append("no trial was simulated at every corner")
    if columns:
        lines += ["", figure_table(columns, [corner["name"] for corner in setup.corners])]
    return "\n".join(lines) + "\n"


def verify(setup, sizes, folder, command, topology="design/rxchain/topology", jobs=1):
    """The written chain of a trial's sizes at every corner as the benches run it, from no
    nodesets: {corner: Outcome}. The study's nodesets can carry Newton's iterations to an
    operating point that the benches reach only through the transient fallback, so a trial
    chosen by the study is run this way before its sizes are written."""
    runs = written_runs(setup.corners, setup.vdd, setup.bench, sizes, folder, command, topology, jobs)
    return {name: outcome for name, (_, outcome) in runs.items()}


VERIFIED = 10


def candidates(study):
    """The trials to write, in order: the feasible ones by current, or when there are none the
    simulated ones by how much they miss; and whether they are feasible."""
    import optuna

    trials = study.get_trials(deepcopy=False, states=(optuna.trial.TrialState.COMPLETE,))
    feasible = sorted((trial for trial in trials if max(constraint_values(trial)) <= 0),
                      key=lambda trial: (trial.value, trial.number))
    if feasible:
        return feasible, True
    return sorted(trials, key=lambda trial: (sum(max(0.0, value) for value in constraint_values(trial)),
                                             trial.number)), False


def choose(study, setup, hand, folder, command, tables="build/gmid", jobs=1, limit=VERIFIED, echo=None):
    """The first of the candidates whose written chain reaches its operating point at every
    corner without the transient fallback, at most `limit` tried: (trial, sizes, feasible,
    [(number, reason)] of those turned down). echo, when given, takes a line before each run."""
    found, feasible = candidates(study)
    refused = []
    for index, trial in enumerate(found[:limit], 1):
        if echo:
            names = ", ".join(corner["name"] for corner in setup.corners)
            echo(f"running trial {trial.number} as the benches run it at {names} "
                 f"({index} of at most {min(limit, len(found))})")
        sizes = trial_sizes({dimension.name: trial.params[dimension.name] for dimension in SPACE}, hand, tables)
        outcomes = verify(setup, sizes, Path(folder) / "verify" / f"trial{trial.number}", command, jobs=jobs)
        reasons = [f"{corner}: {outcome.reason}" for corner, outcome in outcomes.items() if not outcome.feasible]
        if not reasons:
            return trial, sizes, feasible, refused
        refused.append((trial.number, "; ".join(reasons)))
    return None, None, feasible, refused


def choice_text(chosen, feasible, refused):
    """The lines of the report that say which trial is written and which were turned down."""
    lines = [f"trial {number} turned down as the benches run it: {reason}" for number, reason in refused]
    if chosen is None:
        lines.append(f"none of the {len(refused)} trials tried reaches its operating point as the benches run it")
    else:
        kind = "best feasible" if feasible else "least off"
        lines.append(f"written: {kind} trial {chosen.number}, which reaches its operating point as the benches run it")
    return "\n".join(lines) + "\n"
