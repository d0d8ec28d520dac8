import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from alops import kit
from alops.block import writer
from alops.size import bias, stagecheck
from alops.size.gmid import Table, worst

BOLTZMANN = 1.380649e-23
MODELS = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}
CAPACITOR_CORNER = {"typ": "tt", "bcs": "bcs", "wcs": "wcs"}
STAGES = ("bias", "stage1", "stage2", "bandpass")

# the choices the hand sizing starts from; the optimiser moves them later
CHOICES = {
    "stage1_l": 4.0,          # long input devices, for noise and matching
    "inversion": 0.85,        # gm/ID as a share of the weak-inversion peak at tt
    "stage2_w": 5.0,          # small stage-2 input devices, for little gate capacitance (DR15)
    "stage2_l": 1.0,
    "bandpass_l": 4.0,
    "ota_l": 10.0,            # the offset-loop OTA, its tail 5 nA (DR10)
    "ota_tail_ua": 0.005,
    # the loop OTA's own input offset sigma, 2.6 mV at most and 2.1 mV here, split over its
    # pairs: every device carries 2.5 nA in weak inversion, so each pair adds its threshold
    # mismatch at full weight. At 2.5 mV the stage-1 residual reached 8.7 mV at 3 sigma.
    "ota_offset_mv": {"input": 1.5, "mirror_n": 1.0, "mirror_p": 0.75},
    "correction_w": 0.3,      # the long and narrow correction pair, W/L 0.03 (DR17)
    "correction_l": 10.0,
    "stage1_correction_ua": 0.1,  # stage 2's comes from the budget, which also covers stage 1's residual
    "loop_c_pf": 5.0,
    "ota_mirror_l": 10.0,
    "bandpass_mirror_w": 0.5,  # the band-pass OTAs' mirrors, in moderate inversion (Fig. 31) and short,
                               # so that their poles lie far above the band
    "bandpass_mirror_l": 4.0,
    # the band-pass reference low-pass from VCM: 1 MOhm and 5 pF, about 32 kHz
    "reference_filter_mohm": 1.0,
    "reference_filter_pf": 5.0,
    "rppd_w": 0.5,
    "ri_kohm": 50.0,          # stage 1's input bias resistors, as the thesis's 50 kOhm (section 4.1.2)
}

KEYS = {
    "top": {"carrier_khz", "vdd", "corner", "target", "hand", "crossing", "stage"},
    "corner": {"name", "process", "res", "cap", "temp"},
    "crossing": {"name", "process", "res", "cap", "temp", "vdd"},
    "target": {"gain_db", "noise_nv", "area_um2", "band_lo_khz", "band_hi_khz", "offset_stage1_mv",
               "offset_stage2_mv", "loop_fu_khz"},
    "hand": {"current_ua", "noise_nv"},
    "stage": {"name", "current_ua", "gain_db", "main_ua", "correction_ua", "q", "f0_khz", "c1_pf", "c2_pf"},
}
TEXT = {"name", "process", "res", "cap"}


class SpecError(ValueError):
    """A target file that cannot be read, or a target that the tables cannot reach: one line."""


def number(where, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SpecError(f"{where} is {value!r}, not a number")
    return float(value)


def read_spec(path):
    path = Path(path)
    try:
        spec = tomllib.loads(path.read_text())
    except OSError as error:
        raise SpecError(f"{path} cannot be read ({error.strerror})") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SpecError(f"{path} is not TOML ({error})") from None
    unknown = sorted(set(spec) - KEYS["top"])
    if unknown:
        raise SpecError(f"{path}: unknown key {unknown[0]!r}")
    for key in ("carrier_khz", "vdd"):
        number(f"{path}: {key}", spec.get(key))

    for section in ("target", "hand"):
        table = spec.get(section, {})
        if not isinstance(table, dict):
            raise SpecError(f"{path}: {section} is not a table")
        for key, value in table.items():
            if key not in KEYS[section]:
                raise SpecError(f"{path}: unknown key {section}.{key}")
            number(f"{path}: {section}.{key}", value)
        missing = sorted(KEYS[section] - set(table))
        if missing:
            raise SpecError(f"{path}: {section} has no {missing[0]}")

    for section in ("corner", "crossing", "stage"):
        for entry in spec.get(section, []):
            for key, value in entry.items():
                if key not in KEYS[section]:
                    raise SpecError(f"{path}: unknown key {section}.{key}")
                if key not in TEXT:
                    number(f"{path}: {section} {entry.get('name')} {key}", value)
    corners = spec.get("corner", [])
    if not corners or any(set(entry) != KEYS["corner"] for entry in corners):
        raise SpecError(f"{path}: every corner needs {', '.join(sorted(KEYS['corner']))}")
    for entry in corners:
        if entry["process"] not in ("tt", "ss", "ff") or entry["res"] not in CAPACITOR_CORNER \
                or entry["cap"] not in CAPACITOR_CORNER:
            raise SpecError(f"{path}: corner {entry['name']} names no known process, res or cap corner")
    crossings = spec.get("crossing", [])
    if any(set(entry) != KEYS["crossing"] for entry in crossings):
        raise SpecError(f"{path}: every crossing needs {', '.join(sorted(KEYS['crossing']))}")
    for entry in crossings:
        if entry["process"] not in ("tt", "ss", "ff") or entry["res"] not in CAPACITOR_CORNER \
                or entry["cap"] not in CAPACITOR_CORNER:
            raise SpecError(f"{path}: crossing {entry['name']} names no known process, res or cap corner")
    names = [entry["name"] for entry in corners + crossings]
    if len(set(names)) != len(names):
        raise SpecError(f"{path}: two corners or crossings share the name {next(n for n in names if names.count(n) > 1)}")
    if corners[0]["process"] != "tt":
        raise SpecError(f"{path}: the first corner must be tt, where the sizes are chosen")
    stages = {entry.get("name"): entry for entry in spec.get("stage", [])}
    if sorted(stages) != sorted(STAGES):
        raise SpecError(f"{path}: the stages must be {', '.join(STAGES)}")
    needed = {"bias": {"current_ua"}, "stage1": {"current_ua", "gain_db"},
              "stage2": {"current_ua", "gain_db", "main_ua", "correction_ua"},
              "bandpass": {"current_ua", "gain_db", "q", "f0_khz", "c1_pf", "c2_pf"}}
    for name, keys in needed.items():
        lacking = sorted(keys - set(stages[name]))
        if lacking:
            raise SpecError(f"{path}: stage {name} has no {lacking[0]}")
    spec["stages"] = stages
    return spec


def ota_area(kind, part):
    """W L in um2 of a loop-OTA pair whose threshold mismatch is its share of the offset."""
    return 2 * (kit.vt_mismatch(kind) / (CHOICES["ota_offset_mv"][part] * 1e-3)) ** 2


def thermal(temp):
    return BOLTZMANN * (temp + 273.15)


def gamma(ic):
    """Channel thermal-noise factor: 1/2 in weak inversion, 2/3 in strong inversion."""
    return (0.5 + 2.0 / 3.0 * ic) / (1.0 + ic)


def classic_noise(gm_id_input, gm_id_mirror, current, temp, noise_factor, mirror_factor=None):
    """Input-referred thermal noise density in V^2/Hz of the classic pair of Fig. 19 at a total
    current, equation (4.5); noise_factor is gamma n of the input pair, and of the mirror too
    unless mirror_factor is given."""
    mirror_factor = noise_factor if mirror_factor is None else mirror_factor
    return (16 * thermal(temp) / (gm_id_input * current)
            * (noise_factor + mirror_factor * gm_id_mirror / gm_id_input))


def double_noise(gm_id_n, gm_id_p, current, temp, factor_n, factor_p):
    """Input-referred thermal noise density in V^2/Hz of the double pair of Fig. 21 at a total
    current, equation (4.8); factor_n and factor_p are gamma n of each pair."""
    return (16 * thermal(temp) * (factor_n * gm_id_n + factor_p * gm_id_p)
            / ((gm_id_n + gm_id_p) ** 2 * current))


@dataclass
class Device:
    """One transistor of a matched group, at one corner."""

    kind: str
    w: float        # um
    l: float        # um
    current: float  # A
    gm_id: float
    gm_gds: float
    ic: float
    n: float

    @property
    def gm(self):
        return self.gm_id * self.current

    @property
    def gds(self):
        return self.gm / self.gm_gds


def device(table, kind, w, l, current):
    point = table.along(l, "id_per_w", current / w)
    return Device(kind, w, l, current, point["gm_id"], point["gm_gds"], point["ic"], table.slope()[0])


def with_gm(table, base, gm):
    """The same W and L at another corner, carrying the current that gives gm there."""
    point = table.along(base.l, "gm_per_w", gm / base.w)
    current = point["id_per_w"] * base.w
    return Device(base.kind, base.w, base.l, current, point["gm_id"], point["gm_gds"], point["ic"],
                  table.slope()[0])


def sized(table, kind, l, current, inversion):
    """W for the current at a share of the peak gm/ID at l."""
    point = table.at(l, inversion * table.peak_gm_id(l))
    return device(table, kind, current / point["id_per_w"], l, current)


def load_for(stage, gain_db, devices):
    """R for a mid-band gain of (gm_n + gm_p) (R || ro_n || ro_p), equation (4.12)."""
    gm = sum(part.gm for part in devices)
    conductance = gm / 10 ** (gain_db / 20) - sum(part.gds for part in devices)
    if conductance <= 0:
        reach = 20 * math.log10(gm / sum(part.gds for part in devices))
        raise SpecError(f"{stage} cannot reach {gain_db:g} dB: its devices' gm/gds hold it under {reach:.1f} dB")
    return 1 / conductance


def stage_figures(devices, load, temp):
    """Gain, input noise and current of a double pair, equations (4.8) and (4.12)."""
    gm = sum(part.gm for part in devices)
    output = 1 / load + sum(part.gds for part in devices)
    kt = thermal(temp)
    density = 8 * kt * sum(part.n * gamma(part.ic) * part.gm for part in devices) / gm ** 2
    density += 2 * 4 * kt / load / gm ** 2
    # input offset: each pair's threshold mismatch, sqrt(2) sigma_vt / sqrt(W L), weighted by its gm
    spread = math.sqrt(sum((part.gm * math.sqrt(2) * kit.vt_mismatch(part.kind) / math.sqrt(part.w * part.l)) ** 2
                           for part in devices)) / gm
    return {"gain_db": 20 * math.log10(gm / output), "noise_nv": math.sqrt(density) * 1e9,
            "current_ua": 2 * devices[0].current * 1e6, "offset_sigma_mv": spread * 1e3}


def hand(spec, tables, rsh, carea):
    """The hand sizes at tt and their figures at every corner.

    tables: {(kind, process): Table}; rsh and carea: {corner name: rppd ohm/sq, cmim F/um2}.
    """
    target, stages, corners = spec["target"], spec["stages"], spec["corner"]
    nominal = corners[0]
    tt_n, tt_p = tables[("nmos", "tt")], tables[("pmos", "tt")]
    inversion = CHOICES["inversion"]

    # the stage gains must add up to the target before anything is sized
    budget = sum(stages[name]["gain_db"] for name in ("stage1", "stage2", "bandpass"))
    if budget < target["gain_db"]:
        raise SpecError(f"the stage budgets give {budget:g} dB, short of the {target['gain_db']:g} dB target")

    # stage 1: its current for 90 % of the target noise power, equation (4.8)
    length = CHOICES["stage1_l"]
    gm_id = {kind: inversion * table.peak_gm_id(length) for kind, table in (("nmos", tt_n), ("pmos", tt_p))}
    points = {kind: table.at(length, gm_id[kind]) for kind, table in (("nmos", tt_n), ("pmos", tt_p))}
    factors = {kind: table.slope()[0] * gamma(points[kind]["ic"]) for kind, table in (("nmos", tt_n), ("pmos", tt_p))}
    noise = 0.9 * (spec["hand"]["noise_nv"] * 1e-9) ** 2
    # (4.8) falls as 1 / I, so the current is its value at 1 A over the noise sought
    current1 = double_noise(gm_id["nmos"], gm_id["pmos"], 1.0, nominal["temp"],
                            factors["nmos"], factors["pmos"]) / noise
    budget1 = stages["stage1"]["current_ua"] * 1e-6
    ota_tail = CHOICES["ota_tail_ua"] * 1e-6
    if current1 + 4 * ota_tail + 2 * CHOICES["stage1_correction_ua"] * 1e-6 > budget1:
        raise SpecError(f"stage 1 needs {current1 * 1e6:.3g} uA for {spec['hand']['noise_nv']:g} nV/rtHz, "
                        f"over its budget of {budget1 * 1e6:g} uA with its offset loop")
    stage1 = [sized(tt_n, "nmos", length, current1 / 2, inversion),
              sized(tt_p, "pmos", length, current1 / 2, inversion)]

    # stage 2: small devices at its main current
    current2 = stages["stage2"]["main_ua"] * 1e-6
    stage2 = [device(table, kind, CHOICES["stage2_w"], CHOICES["stage2_l"], current2 / 2)
              for kind, table in (("nmos", tt_n), ("pmos", tt_p))]
    loads = {"stage1": load_for("stage1", stages["stage1"]["gain_db"], stage1),
             "stage2": load_for("stage2", stages["stage2"]["gain_db"], stage2)}

    # band-pass, equation (4.25), with the feedback pair at the input pair's tail (DR11, DR19)
    band = stages["bandpass"]
    omega = 2 * math.pi * band["f0_khz"] * 1e3
    c1, c2 = band["c1_pf"] * 1e-12, band["c2_pf"] * 1e-12
    g2 = omega * c2 / band["q"]
    gm1 = 10 ** (band["gain_db"] / 20) * g2
    g1 = omega ** 2 * c1 * c2 / gm1
    length = CHOICES["bandpass_l"]
    peak = inversion * tt_n.peak_gm_id(length)
    bandpass = {name: sized(tt_n, "nmos", length, gm / peak, inversion)
                for name, gm in (("input", gm1), ("feedback", gm1), ("integrator", g1), ("load", g2))}

    # offset loops: the OTA's pair at 5 nA, the correction pair on the rest of the budget
    loops = {}
    for stage, tail in (("stage1", CHOICES["stage1_correction_ua"] * 1e-6),
                        ("stage2", stages["stage2"]["correction_ua"] * 1e-6)):
        # the OTA pair's area for its share of the offset: sqrt(2) sigma_vt / sqrt(W L)
        area = ota_area("nmos", "input")
        ota = sized(tt_n, "nmos", CHOICES["ota_l"], ota_tail / 2, inversion)
        if ota.w * ota.l < area:
            ota = device(tt_n, "nmos", area / ota.l, ota.l, ota_tail / 2)
        loops[stage] = {
            "ota": ota,
            "correction": device(tt_p, "pmos", CHOICES["correction_w"], CHOICES["correction_l"], tail / 2),
        }

    # every corner: a constant-gm bias holds each gm at its tt value times rsh(tt) / rsh(corner)
    rows = {}
    for corner in corners:
        name, process = corner["name"], corner["process"]
        scale = rsh[nominal["name"]] / rsh[name]
        n_table, p_table = tables[("nmos", process)], tables[("pmos", process)]

        def moved(base):
            return with_gm(n_table if base.kind == "nmos" else p_table, base, base.gm * scale)

        row = {}
        for stage, devices in (("stage1", stage1), ("stage2", stage2)):
            load = loads[stage] / scale
            row[stage] = {**stage_figures([moved(part) for part in devices], load, corner["temp"]),
                          "load_mohm": load / 1e6}
        shifted = {key: moved(part) for key, part in bandpass.items()}
        capacitance = carea[name] / carea[nominal["name"]]
        omega0 = math.sqrt(shifted["feedback"].gm * shifted["integrator"].gm / (c1 * c2 * capacitance ** 2))
        quality = omega0 * c2 * capacitance / shifted["load"].gm
        f0 = omega0 / (2 * math.pi) / 1e3
        # the -3 dB edges of a second-order band-pass: f0 (sqrt(1 + 1 / (4 Q^2)) -+ 1 / (2 Q))
        spread = math.sqrt(1 + 1 / (4 * quality ** 2))
        row["bandpass"] = {
            "gain_db": 20 * math.log10(shifted["input"].gm / shifted["load"].gm),
            "f0_khz": f0,
            "q": quality,
            "f_lo_khz": f0 * (spread - 1 / (2 * quality)),
            "f_hi_khz": f0 * (spread + 1 / (2 * quality)),
            # each pair's tail is twice a device, and each OTA's mirror output carries it again
            "current_ua": 4 * sum(part.current for part in shifted.values()) * 1e6,
        }
        for stage, loop in loops.items():
            ota, correction = moved(loop["ota"]), moved(loop["correction"])
            load = row[stage]["load_mohm"] * 1e6
            c_r = CHOICES["loop_c_pf"] * 1e-12 * capacitance
            gm_stage = 10 ** (row[stage]["gain_db"] / 20) / load
            row[f"{stage}_loop"] = {
                "fu_khz": ota.gm * correction.gm * load / (2 * math.pi * c_r) / 1e3,
                "current_ua": (4 * ota.current + 2 * correction.current) * 1e6,
                # the largest input offset the correction tail cancels with 30 % to spare
                "cancels_mv": 2 * correction.current / (1.3 * gm_stage) * 1e3,
            }
        parts = ("stage1", "stage2", "bandpass", "stage1_loop", "stage2_loop")
        row["total"] = {
            "current_ua": stages["bias"]["current_ua"] + sum(row[part]["current_ua"] for part in parts),
            "gain_db": sum(row[part]["gain_db"] for part in ("stage1", "stage2", "bandpass")),
        }
        rows[name] = row

    return {"stage1": stage1, "stage2": stage2, "bandpass": bandpass, "loops": loops, "loads": loads,
            "transconductances": {"gm1": gm1, "gm2": gm1, "g1": g1, "g2": g2},
            "c1": c1, "c2": c2, "rsh": rsh[nominal["name"]], "rows": rows}


def inputs(spec, folder="build/gmid"):
    """The tables and kit values that hand() needs for the corners of spec."""
    processes = {corner["process"] for corner in spec["corner"]} | {"tt"}
    tables = {(kind, process): Table.load(model, process, folder)
              for kind, model in MODELS.items() for process in processes}
    rsh = {corner["name"]: kit.rppd_sheet(corner["res"]) for corner in spec["corner"]}
    carea = {corner["name"]: kit.cmim_terms(CAPACITOR_CORNER[corner["cap"]])["area"] for corner in spec["corner"]}
    return tables, rsh, carea


def report(result, spec):
    """The hand table: sizes at tt, then the figures of each stage at every corner."""
    lines = ["sizes at tt"]
    for stage in ("stage1", "stage2"):
        for part in result[stage]:
            lines.append(f"  {stage} {part.kind}  W {part.w:8.2f} um  L {part.l:5.2f} um  "
                         f"I {part.current * 1e6:6.3f} uA  gm/ID {part.gm_id:5.1f}  IC {part.ic:6.3f}")
        load = result["loads"][stage]
        squares = load / result["rsh"]
        lines.append(f"  {stage} load  {load / 1e6:6.3f} MOhm  rppd {squares:7.0f} squares, "
                     f"{squares * CHOICES['rppd_w']:7.1f} um long at {CHOICES['rppd_w']:g} um")
    for name, part in result["bandpass"].items():
        lines.append(f"  bandpass {name:10s}  W {part.w:8.2f} um  L {part.l:5.2f} um  "
                     f"I {part.current * 1e6:6.3f} uA  gm {part.gm * 1e6:6.3f} uS")
    for stage, loop in result["loops"].items():
        for name, part in loop.items():
            lines.append(f"  {stage} loop {name:10s}  W {part.w:8.3f} um  L {part.l:5.2f} um  "
                         f"I {part.current * 1e9:7.2f} nA")
    lines.append(f"  bandpass C1 {result['c1'] * 1e12:g} pF  C2 {result['c2'] * 1e12:g} pF")
    lines.append("")
    header = (f"{'corner':8s} {'stage':12s} {'gain dB':>8s} {'noise nV':>9s} {'sigma mV':>8s} {'I uA':>7s} "
              f"{'f0 kHz':>7s} {'Q':>5s} {'-3dB kHz':>13s} {'fu kHz':>7s} {'cancels mV':>10s}")
    lines.append(header)
    for corner, row in result["rows"].items():
        for stage in ("stage1", "stage1_loop", "stage2", "stage2_loop", "bandpass", "total"):
            figures = row[stage]

            def cell(key, width, form):
                return f"{format(figures[key], form):>{width}s}" if key in figures else " " * width

            lines.append(f"{corner:8s} {stage:12s} {cell('gain_db', 8, '.2f')} {cell('noise_nv', 9, '.1f')} "
                         f"{cell('offset_sigma_mv', 8, '.2f')} "
                         f"{cell('current_ua', 7, '.3f')} {cell('f0_khz', 7, '.1f')} {cell('q', 5, '.2f')} "
                         f"{edges(figures):>13s} {cell('fu_khz', 7, '.3f')} {cell('cancels_mv', 10, '.1f')}")

    # the worst corner of each target, as the hand sizes give it
    lines.append("")
    target = {**spec["target"], **spec["hand"]}
    checks = [
        ("gain_db", "total", "gain_db", "min", "dB"),
        ("current_ua", "total", "current_ua", "max", "uA"),
        ("noise_nv", "stage1", "noise_nv", "max", "nV/rtHz at stage 1"),
        ("loop_fu_khz", "stage1_loop", "fu_khz", "max", "kHz, stage-1 loop"),
        ("loop_fu_khz", "stage2_loop", "fu_khz", "max", "kHz, stage-2 loop"),
    ]
    for key, stage, figure, sense, unit in checks:
        corner, value = worst({name: row[stage][figure] for name, row in result["rows"].items()}, sense)
        met = value >= target[key] if sense == "min" else value <= target[key]
        word = "meets" if met else "misses"
        lines.append(f"worst {key:12s} {value:8.3f} {unit} at {corner}, {word} the target {target[key]:g}")
    return "\n".join(lines)


def edges(figures):
    if "f_lo_khz" not in figures:
        return ""
    return f"{figures['f_lo_khz']:.1f}-{figures['f_hi_khz']:.1f}"


def sizes_toml(result, command, tables="build/gmid"):
    """design/rxchain/sizes.toml: every size that the block writers read, the bias bank's
    last, from the currents above."""
    lines = [f"# generated by {command}; do not edit", ""]

    grid = kit.grid()

    def device_table(title, part):
        # W goes to the drawing grid, as the layout will draw it
        w = round(part.w / grid) * grid
        lines.extend([f"[{title}]", f"model = \"{MODELS[part.kind]}\"", f"w = {w:.3f}",
                      f"l = {part.l:.3f}", f"current_ua = {part.current * 1e6:.5f}", ""])

    def rppd(resistance):
        length = round(stagecheck.rppd_length(resistance, CHOICES["rppd_w"], result["rsh"]) / grid) * grid
        return [f"w = {CHOICES['rppd_w']:.3f}", f"l = {length:.3f}"]

    for stage in ("stage1", "stage2"):
        for part in result[stage]:
            device_table(f"{stage}.{part.kind}", part)
        lines.extend([f"[{stage}.load]", "model = \"rppd\"", f"r_mohm = {result['loads'][stage] / 1e6:.4f}",
                      *rppd(result["loads"][stage]), ""])
        # only stage 1 sets its input's DC through Ri; stage 2 is DC-coupled
        lines.extend([f"[{stage}.ri]", "model = \"rppd\"", f"count = {1 if stage == 'stage1' else 0}",
                      f"r_kohm = {CHOICES['ri_kohm']:g}", *rppd(CHOICES["ri_kohm"] * 1e3), ""])
    for name, part in result["bandpass"].items():
        device_table(f"bandpass.{name}", part)
    for name, kind in (("mirror_n", "nmos"), ("mirror_p", "pmos")):
        lines.extend([f"[bandpass.{name}]", f"model = \"{MODELS[kind]}\"", f"w = {CHOICES['bandpass_mirror_w']:.3f}",
                      f"l = {CHOICES['bandpass_mirror_l']:.3f}"])
        # units of each PMOS output device against its diode; the hand step's OTAs are 1:1
        lines.extend(["ratio = 1", ""] if name == "mirror_p" else [""])
    lines.extend(["[bandpass.filter]", "model = \"rppd\"", f"r_mohm = {CHOICES['reference_filter_mohm']:g}",
                  *rppd(CHOICES["reference_filter_mohm"] * 1e6), ""])
    side, _ = kit.cmim_size(CHOICES["reference_filter_pf"] * 1e-12)
    lines.extend(["[bandpass.filter_c]", "model = \"cap_cmim\"", f"c_pf = {CHOICES['reference_filter_pf']:g}",
                  f"w = {side:.3f}", f"l = {side:.3f}", ""])
    for name, value in (("c1", result["c1"]), ("c2", result["c2"])):
        side, _ = kit.cmim_size(value)
        lines.extend([f"[bandpass.{name}]", "model = \"cap_cmim\"", f"c_pf = {value * 1e12:g}",
                      f"w = {side:.3f}", f"l = {side:.3f}", ""])
    for stage, loop in result["loops"].items():
        for name, part in loop.items():
            device_table(f"{stage}.loop.{name}", part)
        for name, kind in (("mirror_n", "nmos"), ("mirror_p", "pmos")):
            length = CHOICES["ota_mirror_l"]
            width = round(ota_area(kind, name) / length / grid) * grid
            lines.extend([f"[{stage}.loop.{name}]", f"model = \"{MODELS[kind]}\"", f"w = {width:.3f}",
                          f"l = {length:.3f}", ""])
        side, _ = kit.cmim_size(CHOICES["loop_c_pf"] * 1e-12)
        lines.extend([f"[{stage}.loop.capacitor]", "model = \"cap_cmim\"", f"c_pf = {CHOICES['loop_c_pf']:g}",
                      f"w = {side:.3f}", f"l = {side:.3f}", ""])
    lines.extend(bias.toml_lines(result, block_sizes(lines), folder=tables))
    return "\n".join(lines).rstrip("\n") + "\n"


def block_sizes(lines):
    """The sizes written so far, as the block writer reads them."""
    return writer.flatten(tomllib.loads("\n".join(lines)))
