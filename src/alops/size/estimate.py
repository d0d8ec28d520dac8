import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from alops import kit
from alops.block import layout, views
from alops.prim import common

STAGES = {"stage1": "s1", "stage2": "s2"}
# what a correction tail carries beyond 3 sigma of the offset it cancels (DR17)
CORRECTION_MARGIN = 1.3
# the floorplan's gap between the NMOS and PMOS rows of a stage's input pair, um
STACKED_GAP = 5.0
RESISTOR_SEGMENT = 50
RESISTORS = ("stage1.load", "stage1.ri", "stage2.load", "stage2.ri", "bandpass.filter", "bias.resistor")
DRAWN = ("dpamp1", "dpamp2")
DB_PER_NEPER = 20 / math.log(10)


class EstimateError(ValueError):
    """A missing or unusable operating point, size or fit: one line naming it."""


def finite(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise EstimateError(f"{where} is {value!r}, not a finite number")
    return float(value)


def at_least_zero(table, key, missing, name):
    if key not in table:
        raise EstimateError(missing)
    value = finite(table[key], name)
    if value < 0:
        raise EstimateError(f"{name} is {value:g}, under zero")
    return value


def size(sizes, key):
    return at_least_zero(sizes, key, f"sizes have no {key}", f"size {key}")


def positive(sizes, key):
    value = size(sizes, key)
    if value <= 0:
        raise EstimateError(f"size {key} is {value:g}, not above zero")
    return value


def count(sizes, key):
    value = size(sizes, key)
    if not value.is_integer():
        raise EstimateError(f"size {key} is {value:g}, not a whole number")
    return int(value)


def point(op, name):
    """gm in S and the magnitude of id in A of one device of the operating point."""
    entry = op.get(name)
    if not isinstance(entry, dict) or "gm" not in entry or "id" not in entry:
        raise EstimateError(f"the operating point has no gm and id of {name}")
    gm = finite(entry["gm"], f"gm of {name}")
    current = abs(finite(entry["id"], f"id of {name}"))
    if gm <= 0 or current <= 0:
        raise EstimateError(f"{name} has gm {gm:g} S and id {current:g} A, not both above zero")
    return gm, current


def gm_of(op, name):
    return point(op, name)[0]


def gm_id(op, name):
    gm, current = point(op, name)
    return gm / current


# mismatch

def pair_spread(kind, w, l):
    """Sigma in V of the threshold difference of two devices of W by L um."""
    return math.sqrt(2) * kit.vt_mismatch(kind) / math.sqrt(w * l)


def group_spread(kind, w, l, units):
    """Sigma in V of the mean threshold of a group of units against its reference."""
    return kit.vt_mismatch(kind) / math.sqrt(w * l * units)


def input_sigma(sizes, op, stage):
    """Input-referred offset sigma in V of a double pair, each pair's mismatch weighted by its gm."""
    short = STAGES[stage]
    terms = []
    for kind, key in (("nmos", "n"), ("pmos", "p")):
        spread = pair_spread(kind, positive(sizes, f"{stage}.{kind}.w"), positive(sizes, f"{stage}.{kind}.l"))
        terms.append((gm_of(op, f"{short}.{key}"), spread))
    return math.hypot(*(gm * spread for gm, spread in terms)) / sum(gm for gm, _ in terms)


def ota_sigma(sizes, op, stage):
    """Input-referred offset sigma in V of a loop OTA of Fig. 25: its pair, then the two PMOS
    mirrors and the NMOS mirror, each referred to the input by its gm over the pair's."""
    short = STAGES[stage]
    loop = f"{stage}.loop"
    gm_input = gm_of(op, f"{short}.ota")
    pair = pair_spread("nmos", positive(sizes, f"{loop}.ota.w"), positive(sizes, f"{loop}.ota.l"))
    mirror_p = pair_spread("pmos", positive(sizes, f"{loop}.mirror_p.w"), positive(sizes, f"{loop}.mirror_p.l"))
    mirror_n = pair_spread("nmos", positive(sizes, f"{loop}.mirror_n.w"), positive(sizes, f"{loop}.mirror_n.l"))
    mirror_p *= gm_of(op, f"{short}.ota_mp") / gm_input
    mirror_n *= gm_of(op, f"{short}.ota_mn") / gm_input
    return math.sqrt(pair ** 2 + 2 * mirror_p ** 2 + mirror_n ** 2)


def offsets(sizes, op):
    """Offset figures of both stages at one corner, in mV and uA.

    input_sigma_mv and ota_sigma_mv are the input-referred sigmas of the double pair and of its
    loop OTA, residual_mv the stage's output offset at 3 sigma (the loop holds the OTA's input at
    its own offset, so the mean is zero). correction_ua is the correction tail, twice the
    current of one correction device, and needed_ua what it must carry to cancel 3 sigma of the
    offset with the margin of DR17: the stage's own input offset, and for stage 2 stage 1's
    residual too.
    """
    found = {}
    carried = 0.0
    for stage, short in STAGES.items():
        own = input_sigma(sizes, op, stage)
        ota = ota_sigma(sizes, op, stage)
        cancelled = math.hypot(own, carried)
        gm = gm_of(op, f"{short}.n") + gm_of(op, f"{short}.p")
        found[stage] = {
            "input_sigma_mv": own * 1e3,
            "ota_sigma_mv": ota * 1e3,
            "residual_mv": 3 * ota * 1e3,
            "correction_ua": 2 * point(op, f"{short}.corr")[1] * 1e6,
            "needed_ua": CORRECTION_MARGIN * gm * 3 * cancelled * 1e6,
        }
        # the stage-1 residual is stage 2's input, which stage 2's loop cancels with its own
        carried = ota
    return found


# gain over mismatch

def mirror_ratio(sizes):
    """Units in each PMOS output of the band-pass OTAs (xm3, xm4) against the one unit of their
    reference, 1 where the sizes do not give it."""
    key = "bandpass.mirror_p.ratio"
    if key not in sizes:
        return 1
    ratio = count(sizes, key)
    if ratio < 1:
        raise EstimateError(f"size {key} is {ratio}, under one")
    return ratio


def mirror_share(sizes, op, prefix, mirror_p, mirror_n, ratio=1):
    """Relative sigma of the output factor (k_p2 + k_n k_p1) / 2 of a symmetric OTA, each mirror
    ratio k off by (gm/ID) times the threshold sigma of its output against its reference.

    A PMOS output of ratio B is B units of the reference's size at its current density, so its
    current follows the mean threshold of B units, of sigma s / sqrt(B) for a unit's s. Against
    the one reference unit the difference has sigma s sqrt(1 + 1/B), which is the pair's
    sqrt(2) s at B = 1, and the PMOS term is the pair's times sqrt((1 + 1/B) / 2). gm/ID is the
    reference unit's (mirror_p), which every output unit shares. The NMOS mirror stays 1:1.
    """
    pmos = gm_id(op, mirror_p) * pair_spread("pmos", positive(sizes, f"{prefix}.mirror_p.w"),
                                              positive(sizes, f"{prefix}.mirror_p.l"))
    pmos *= math.sqrt((1 + 1 / ratio) / 2)
    nmos = gm_id(op, mirror_n) * pair_spread("nmos", positive(sizes, f"{prefix}.mirror_n.w"),
                                              positive(sizes, f"{prefix}.mirror_n.l"))
    return math.sqrt(2 * pmos ** 2 + nmos ** 2) / 2


def tail_share(sizes, op, name, device, units):
    """Relative sigma of the current of a group of tail units, as (gm/ID) of the group times the
    sigma of its mean threshold."""
    kind = "pmos" if device.startswith("bias.pmos") else "nmos"
    return gm_id(op, name) * group_spread(kind, positive(sizes, f"{device}.w"), positive(sizes, f"{device}.l"),
                                          count(sizes, f"bias.units.{units}"))


def gain_terms(sizes, op):
    """Relative sigma of each factor of the chain gain. A stage's gain follows gm_n + gm_p, so
    each tail's error enters by its pair's share of gm. Stage 2's tail units are the same
    devices as stage 1's at the same unit current, so they take stage 1's gm/ID."""
    terms = {}
    for stage, short in STAGES.items():
        number = stage[-1]
        gm_n, gm_p = gm_of(op, f"{short}.n"), gm_of(op, f"{short}.p")
        nmos = tail_share(sizes, op, "tail.tn1", "bias.nmos", f"tn{number}")
        pmos = tail_share(sizes, op, "tail.tp1", "bias.pmos", f"tp{number}")
        terms[stage] = math.hypot(gm_n * nmos, gm_p * pmos) / (gm_n + gm_p)
    terms["gm1_tail"] = tail_share(sizes, op, "tail.tb1", "bias.nmos", "tb1")
    ratio = mirror_ratio(sizes)
    terms["gm1_mirrors"] = mirror_share(sizes, op, "bandpass", "bp.mp", "bp.mn", ratio)
    terms["g2_tail"] = tail_share(sizes, op, "tail.tb4", "bias.nmos_fine", "tb4")
    terms["g2_mirrors"] = mirror_share(sizes, op, "bandpass", "load.mp", "load.mn", ratio)
    return terms


def gain_sigma(sizes, op):
    """Sigma in dB of the chain gain at the carrier over mismatch: the stage gains by their tails,
    and H0 = gm1 / G2 of the band-pass by the TB1 and TB4 units and the mirrors of the
    double-input OTA and of ota_load."""
    relative = math.sqrt(sum(value ** 2 for value in gain_terms(sizes, op).values()))
    return DB_PER_NEPER * relative


def compression_db(offset_v, gm_id_value):
    """Gain lost in dB by a weak-inversion pair held off balance by offset_v, gm falling as
    1 / cosh^2(offset gm/ID / 2)."""
    offset = finite(offset_v, "the offset")
    ratio = finite(gm_id_value, "gm/ID")
    if ratio <= 0:
        raise EstimateError(f"gm/ID is {ratio:g}, not above zero")
    return 40 * math.log10(math.cosh(offset * ratio / 2))


# area

@dataclass
class Row:
    """A row of gates of one kind, dummies included, each finger of width w by l um."""

    kind: str
    w: float
    l: float
    gates: int


@dataclass
class Part:
    name: str
    rows: list
    gap: float = 0.0


LENGTH = r"(\d+(?:p\d+)?)"


def um(text):
    return float(text.replace("p", "."))


# cell names as layout.py writes them, with how each field is read
CELLS = [
    (re.compile(rf"pair_(nmos|pmos)_w{LENGTH}_l{LENGTH}_f(\d+)_abba_d(\d+)"), (str, um, um, int, int),
     lambda kind, w, l, f, d: Part("pair", [Row(kind, w, l, 2 * f + 2 * d)])),
    (re.compile(rf"mirror_(nmos|pmos)_(\d+(?:x\d+)+)_w{LENGTH}_l{LENGTH}_d(\d+)"), (str, str, um, um, int),
     lambda kind, ratio, w, l, d: Part("mirror", [Row(kind, w, l, sum(map(int, ratio.split("x"))) + 2 * d)])),
    (re.compile(rf"row_(nmos|pmos)_w{LENGTH}_l{LENGTH}_d(\d+)"), (str, um, um, int),
     lambda kind, w, l, d: Part("row", [Row(kind, w, l, 2 + 2 * d)])),
    (re.compile(rf"pair_stacked_w{LENGTH}_wp{LENGTH}_l{LENGTH}_f(\d+)_abba_d(\d+)_g{LENGTH}"),
     (um, um, um, int, int, um),
     lambda w, wp, l, f, d, gap: Part("stacked", [Row("nmos", w, l, 2 * f + 2 * d),
                                                  Row("pmos", wp, l, 2 * f + 2 * d)], gap)),
]


def cell_part(cell):
    """The rows of a drawn transistor part from its cell name, or None for another cell."""
    for pattern, readers, build in CELLS:
        match = pattern.fullmatch(cell)
        if match:
            return build(*(read(text) for read, text in zip(readers, match.groups())))
    return None


def part_length(part, end):
    return max(row.gates * views.finger_pitch(row.l) for row in part.rows) + end


def part_area(part, end, height):
    """(n pitch + end) (w + height) for each row, and the gap between the rows of a stacked pair."""
    length = part_length(part, end)
    return sum(length * (row.w + height) for row in part.rows) + length * part.gap


def pmos_area(part, end, height):
    length = part_length(part, end)
    return sum(length * (row.w + height) for row in part.rows if row.kind == "pmos")


@dataclass
class RowModel:
    """area = (gates * pitch(l) + end) * (w + height) per row, fitted to the drawn parts."""

    end: float
    height: float
    cells: list
    worst: float

    def area(self, part):
        return part_area(part, self.end, self.height)

    def pmos(self, part):
        return pmos_area(part, self.end, self.height)


def drawn_parts(fits):
    """{cell: (Part or None for a resistor array, drawn um2)} of every part of the drawn stages."""
    found = {}
    for stage in DRAWN:
        parts = section(fits, "stage", stage, "parts")
        for name, entry in parts.items():
            if not isinstance(entry, dict) or not isinstance(entry.get("cell"), str):
                raise EstimateError(f"the fits give part {name} of {stage} without its cell")
            cell = entry["cell"]
            area = fit_number(entry, "area_um2", f"stage.{stage}.parts.{name}")
            if area <= 0:
                raise EstimateError(f"the fits give part {name} of {stage} no area")
            if cell.startswith("res_"):
                found[cell] = (None, area)
                continue
            part = cell_part(cell)
            if part is None:
                raise EstimateError(f"the fits give part {name} of {stage} as {cell}, a cell of no known primitive")
            found[cell] = (part, area)
    return found


def row_model(fits):
    """The row model fitted to the drawn transistor parts of dpamp1 and dpamp2 by least relative
    squares: the end of a row on a grid of 0.05 um, its height in closed form at each end."""
    drawn = drawn_parts(fits)
    samples = [(part, area) for part, area in drawn.values() if part is not None]
    if len({(tuple((row.kind, row.w, row.l, row.gates) for row in part.rows)) for part, _ in samples}) < 3:
        raise EstimateError("the fits hold fewer than three different transistor parts to fit rows to")
    best = None
    for step in range(0, 601):
        end = step * 0.05
        # area = base + height * span, with span the rows' lengths
        bases = [part_area(part, end, 0.0) for part, _ in samples]
        spans = [part_length(part, end) * len(part.rows) for part, _ in samples]
        top = sum(span / area * (area - base) / area for (_, area), base, span in zip(samples, bases, spans))
        bottom = sum((span / area) ** 2 for (_, area), span in zip(samples, spans))
        height = max(top / bottom, 0.0)
        error = sum(((part_area(part, end, height) - area) / area) ** 2 for part, area in samples)
        if best is None or error < best[0]:
            best = (error, end, height)
    _, end, height = best
    worst = max(abs(part_area(part, end, height) / area - 1) for part, area in samples)
    cells = sorted(cell for cell, (part, _) in drawn.items() if part is not None)
    return RowModel(end, height, cells, worst)


def section(fits, *keys):
    table = fits
    for depth, key in enumerate(keys):
        table = table.get(key) if isinstance(table, dict) else None
        if not isinstance(table, dict):
            raise EstimateError(f"the fits have no [{'.'.join(keys[:depth + 1])}]")
    return table


def fit_number(table, key, where):
    return at_least_zero(table, key, f"the fits give no {key} in [{where}]", f"{where}.{key} of the fits")


def read_fits(path=views.AREA):
    return common.read_toml(path, EstimateError)


def pair(sizes, key, kind):
    w, l = positive(sizes, f"{key}.w"), positive(sizes, f"{key}.l")
    fingers, (width,) = layout.fingers([w], even=True)
    return Part("pair", [Row(kind, width, l, 2 * fingers + 2)])


def mirror(sizes, key, kind, devices=2):
    w, l = positive(sizes, f"{key}.w"), positive(sizes, f"{key}.l")
    fingers, (width,) = layout.fingers([w], even=True)
    return Part("mirror", [Row(kind, width, l, devices * fingers + 2)])


def units(sizes, key, kind, number):
    """A row of number single devices with a dummy at each end, as the bias bank's groups."""
    w, l = positive(sizes, f"{key}.w"), positive(sizes, f"{key}.l")
    fingers, (width,) = layout.fingers([w], even=False)
    return Part("units", [Row(kind, width, l, number * fingers + 2)])


def symmetric_ota(sizes, input_key, mirrors, ratio=1):
    """The input pair, a PMOS mirror row a side (the reference and its ratio output units) and the
    NMOS mirror row."""
    pmos = mirror(sizes, f"{mirrors}.mirror_p", "pmos", 1 + ratio)
    return [pair(sizes, input_key, "nmos"), pmos, pmos, mirror(sizes, f"{mirrors}.mirror_n", "nmos")]


@dataclass
class Cell:
    """A sub-block: its transistor parts, its resistor bodies in um, the single plates allowed
    over it as (w, l) in um, the CapArray pF over it and the plates placed beside it over nothing."""

    parts: list
    bodies: list
    plates: list
    array_pf: float = 0.0
    beside: list = field(default_factory=list)


def stage_parts(sizes, stage):
    n_w, p_w = positive(sizes, f"{stage}.nmos.w"), positive(sizes, f"{stage}.pmos.w")
    l = positive(sizes, f"{stage}.nmos.l")
    fingers, (n_width, p_width) = layout.fingers([n_w, p_w], even=True)
    gates = 2 * fingers + 2
    loop = f"{stage}.loop"
    parts = [Part("stacked", [Row("nmos", n_width, l, gates), Row("pmos", p_width, l, gates)], STACKED_GAP),
             *symmetric_ota(sizes, f"{loop}.ota", loop),
             Part("row", [Row("pmos", positive(sizes, f"{loop}.correction.w"),
                              positive(sizes, f"{loop}.correction.l"), 4)])]
    bodies = [2 * positive(sizes, f"{stage}.load.l")]
    strings = count(sizes, f"{stage}.ri.count")
    if strings:
        bodies.append(2 * strings * positive(sizes, f"{stage}.ri.l"))
    return Cell(parts, bodies, [plate(sizes, f"{loop}.capacitor")])


def bandpass_parts(sizes):
    """The double-input OTA, ota_int and ota_load with their PMOS mirrors at the band-pass ratio,
    the low-pass resistor, and over them the low-pass plate and C1 and C2. VOUT swings rail to
    rail, so these plates lie over the band-pass alone (DR31)."""
    ratio = mirror_ratio(sizes)
    pmos = mirror(sizes, "bandpass.mirror_p", "pmos", 1 + ratio)
    parts = [pair(sizes, "bandpass.input", "nmos"), pair(sizes, "bandpass.feedback", "nmos"),
             pmos, pmos, mirror(sizes, "bandpass.mirror_n", "nmos"),
             *symmetric_ota(sizes, "bandpass.integrator", "bandpass", ratio),
             *symmetric_ota(sizes, "bandpass.load", "bandpass", ratio)]
    array_pf = positive(sizes, "bandpass.c1.c_pf") + positive(sizes, "bandpass.c2.c_pf")
    return Cell(parts, [positive(sizes, "bandpass.filter.l")], [plate(sizes, "bandpass.filter_c")], array_pf)


# the bias bank's shared rows: the device they are made of, the core devices on it and the unit
# groups; stage 1's tails are rows of their own (DR8)
BANK = {
    "bias.nmos": ("nmos", 1, ("tn2", "tb1", "tb2")),
    "bias.pmos": ("pmos", 2, ("tp2", "tc1", "tc2", "vcm1", "follower1", "follower2")),
    "bias.nmos_fine": ("nmos", 1, ("to1", "to2", "tb3", "tb4")),
}
OWN_ROWS = {"tn1": ("bias.nmos", "nmos"), "tp1": ("bias.pmos", "pmos")}


def bias_parts(sizes):
    """The bias bank as the block is expected to draw it: each device's units in one row with a
    dummy at each end (the core's xm2 units with the NMOS, xsense with the fine NMOS), stage 1's
    tails in rows of their own, and the start-up devices in short rows. The bias-line capacitors
    lie over the bank's rows and the kick capacitor beside them over nothing (DR23)."""
    extra = {"bias.nmos": count(sizes, "bias.k")}
    parts = []
    for device, (kind, core, groups) in BANK.items():
        number = core + extra.get(device, 0) + sum(count(sizes, f"bias.units.{group}") for group in groups)
        parts.append(units(sizes, device, kind, number))
    for group, (device, kind) in OWN_ROWS.items():
        parts.append(units(sizes, device, kind, count(sizes, f"bias.units.{group}")))
    startup = "bias.startup"
    single = [(f"{startup}.start_w", f"{startup}.start_l", "nmos"), ("bias.vcm.level_w", "bias.vcm.level_l", "pmos")]
    parts.append(Part("units", [Row("pmos", positive(sizes, f"{startup}.chain_w"), positive(sizes, f"{startup}.chain_l"),
                                    count(sizes, f"{startup}.chain") + 2)]))
    parts += [Part("units", [Row(kind, positive(sizes, w), positive(sizes, l), 3)]) for w, l, kind in single]
    # the level's feed and VCM2's, in one row
    feeds = 1 + count(sizes, "bias.units.vcm2")
    parts.append(Part("units", [Row("pmos", positive(sizes, "bias.pmos_fine.w"), positive(sizes, "bias.pmos_fine.l"),
                                    feeds + 2)]))
    body = positive(sizes, "bias.resistor.l") * (count(sizes, "bias.resistor.b") + 1)
    kick = (positive(sizes, f"{startup}.kick_w"), positive(sizes, f"{startup}.kick_l"))
    return Cell(parts, [body], [plate(sizes, "bias.decouple"), plate(sizes, "bias.decouple")], beside=[kick])


def plate(sizes, key):
    return positive(sizes, f"{key}.w"), positive(sizes, f"{key}.l")


def ring_area(band, enclosed):
    """A ring around a square of the enclosed area: band times its perimeter and the corners."""
    if enclosed <= 0:
        return 0.0
    return band * 4 * math.sqrt(enclosed) + 4 * band ** 2


@dataclass
class Fits:
    rows: RowModel
    margin: float
    array: float
    arrays: dict
    psub: float
    nwell: float
    allowance: float
    drawn: dict


def resistor_fit(fits, width):
    """fixed and per-um area of the ResArray fit at the rppd width of the sizes."""
    key = f"w{layout.tag(width)}_s{RESISTOR_SEGMENT}"
    table = section(fits, "resarray", key)
    where = f"resarray.{key}"
    return fit_number(table, "fixed_um2", where), fit_number(table, "per_um_um2", where)


def footprint(parts, bodies, model, resistor, psub, nwell):
    """um2 of a cell's transistor rows, resistor arrays and rings, before wiring."""
    rows = sum(model.area(part) for part in parts)
    resistors = sum(resistor[0] + resistor[1] * body for body in bodies)
    pmos = sum(model.pmos(part) for part in parts)
    rings = ring_area(psub, rows + resistors) + ring_area(nwell, pmos)
    return {"rows_um2": rows, "resistors_um2": resistors, "rings_um2": rings,
            "footprint_um2": rows + resistors + rings}


def prepare(fits):
    """The fits that area() uses, and the wiring allowance: the drawn area of dpamp1 and dpamp2
    over their parts' drawn areas and their rings."""
    if isinstance(fits, (str, Path)):
        fits = read_fits(fits)
    if not isinstance(fits, dict):
        raise EstimateError("the fits are not a table")
    model = row_model(fits)
    margin = fit_number(section(fits, "plate"), "margin_um", "plate")
    array = fit_number(section(fits, "array"), "per_pf_um2", "array")
    arrays = section(fits, "resarray")
    psub = fit_number(section(fits, "ring", "psub"), "band_um", "ring.psub")
    nwell = fit_number(section(fits, "ring", "nwell"), "band_um", "ring.nwell")
    drawn = {}
    found = drawn_parts(fits)
    for stage in DRAWN:
        table = section(fits, "stage", stage)
        area = fit_number(table, "area_um2", f"stage.{stage}")
        parts = section(fits, "stage", stage, "parts").values()
        rows = sum(entry["area_um2"] for entry in parts if found[entry["cell"]][0] is not None)
        resistors = sum(entry["area_um2"] for entry in parts if found[entry["cell"]][0] is None)
        pmos = sum(entry["area_um2"] * model.pmos(found[entry["cell"]][0]) / model.area(found[entry["cell"]][0])
                   for entry in parts if found[entry["cell"]][0] is not None)
        rings = ring_area(psub, rows + resistors) + ring_area(nwell, pmos)
        drawn[stage] = {"area_um2": area, "footprint_um2": rows + resistors + rings}
    parts_total = sum(item["footprint_um2"] for item in drawn.values())
    if parts_total <= 0:
        raise EstimateError("the drawn stages' parts have no area")
    allowance = sum(item["area_um2"] for item in drawn.values()) / parts_total
    return Fits(model, margin, array, arrays, psub, nwell, allowance, drawn)


def read_top(floorplan=layout.FLOORPLAN):
    """The widths in um of the top cell's channel along its row of sub-blocks and of the
    channels between two neighbours, from the [top] section of the floorplan: its tracks and
    between nets, one net a track at pitch_um."""
    top = common.read_toml(floorplan, EstimateError).get("top")
    if not isinstance(top, dict):
        raise EstimateError(f"{floorplan} has no [top] section")
    widths = []
    for key in ("tracks", "between"):
        nets = top.get(key)
        if not isinstance(nets, list) or not nets or not all(isinstance(net, str) for net in nets):
            raise EstimateError(f"[top] {key} of {floorplan} is {nets!r}, not a list of net names")
        widths.append(len(nets))
    if "pitch_um" not in top:
        raise EstimateError(f"[top] of {floorplan} gives no pitch_um")
    pitch = finite(top["pitch_um"], f"[top] pitch_um of {floorplan}")
    if pitch <= 0:
        raise EstimateError(f"[top] pitch_um of {floorplan} is {pitch:g}, not above zero")
    return widths[0] * pitch, widths[1] * pitch


def packing(areas, along, between):
    """um2 that the top cell adds to its sub-blocks of the given areas: a channel `along` um wide
    beside their row and one `between` um wide between each two neighbours.

    The sub-blocks are placed in one row, each drawn to the row's height H, so that its width is
    its area over H, as dpamp1 and dpamp2 are drawn as columns of about one height. Each carries
    its own psub ring, so nothing is added around the row. For n sub-blocks of total area S the
    cell is (S / H + (n - 1) g) (H + c), least at H = sqrt(S c / ((n - 1) g)), where it exceeds S
    by 2 sqrt((n - 1) g c S) + (n - 1) g c.
    """
    total = sum(areas)
    gaps = (len(areas) - 1) * between
    return 2 * math.sqrt(gaps * along * total) + gaps * along


def sides(plates, margin):
    return sum((w + 2 * margin) * (l + 2 * margin) for w, l in plates)


def area(sizes, fits, floorplan=layout.FLOORPLAN):
    """Area estimate of the block in um2 (DR31): the sum over the sub-blocks dpamp1, dpamp2,
    bias_bank and bandpass, and the packing of the top cell.

    A sub-block takes the larger of its devices' footprint times the wiring allowance and the MIM
    allowed over it, and the bias bank adds the kick capacitor beside it. Each loop capacitor
    lies over its stage, both bias-line capacitors over the bias bank, and the low-pass plate
    with C1 and C2 over the band-pass. A single plate takes its side and the drawn cmim margin,
    C1 and C2 the CapArray's density. The devices are the transistor rows of the row model,
    which saw only the drawn parts of dpamp1 and dpamp2 (stacked pairs, NMOS pairs, NMOS and PMOS
    mirrors and a PMOS row), the resistor arrays of the ResArray fit and a psub ring around each
    sub-block and an nwell ring around its PMOS rows. The packing is that of packing() with the
    channels of the [top] section of floorplan. fits is the parsed area file or its path.
    """
    fitted = fits if isinstance(fits, Fits) else prepare(fits)
    widths = {positive(sizes, f"{key}.w") for key in RESISTORS}
    if len(widths) != 1:
        raise EstimateError(f"the rppd resistors are {' and '.join(f'{width:g}' for width in sorted(widths))} um "
                            f"wide, and the estimate takes one width")
    resistor = resistor_fit({"resarray": fitted.arrays}, widths.pop())
    cells = {"dpamp1": stage_parts(sizes, "stage1"), "dpamp2": stage_parts(sizes, "stage2"),
             "bias_bank": bias_parts(sizes), "bandpass": bandpass_parts(sizes)}
    along, between = read_top(floorplan)

    # each sub-block
    breakdown = {}
    for name, cell in cells.items():
        entry = footprint(cell.parts, cell.bodies, fitted.rows, resistor, fitted.psub, fitted.nwell)
        entry["plates_um2"] = sides(cell.plates, fitted.margin)
        entry["array_um2"] = cell.array_pf * fitted.array
        entry["mim_um2"] = entry["plates_um2"] + entry["array_um2"]
        entry["beside_um2"] = sides(cell.beside, fitted.margin)
        devices = entry["footprint_um2"] * fitted.allowance
        entry["estimate_um2"] = max(entry["mim_um2"], devices) + entry["beside_um2"]
        breakdown[name] = entry

    # the block
    estimates = [entry["estimate_um2"] for entry in breakdown.values()]
    plates = sum(entry["plates_um2"] + entry["beside_um2"] for entry in breakdown.values())
    array = sum(entry["array_um2"] for entry in breakdown.values())
    packed = packing(estimates, along, between)
    return {"mim_um2": plates + array, "plates_um2": plates, "array_um2": array,
            "devices_um2": sum(entry["footprint_um2"] for entry in breakdown.values()),
            "allowance": fitted.allowance, "cells_um2": sum(estimates), "channel_um": along, "between_um": between,
            "packing_um2": packed, "total_um2": sum(estimates) + packed, "cells": breakdown,
            "row_model": {"end_um": fitted.rows.end, "height_um": fitted.rows.height,
                          "worst": fitted.rows.worst, "cells": fitted.rows.cells}}
