import io
import json
import math
import re
import tomllib
from pathlib import Path

from alops import kit
from alops.prim import common


class ViewError(RuntimeError):
    """An input that cannot be read or measured: one line naming it."""


def first_line(error):
    lines = str(error).strip().splitlines()
    return lines[0] if lines else type(error).__name__


# layout reading

def read_layout(gds):
    import klayout.db as db

    path = Path(gds)
    if not path.is_file():
        raise ViewError(f"{path} is not a file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ViewError(f"{path} cannot be read as a layout ({first_line(error)})") from None
    return layout


def top_cell(layout, gds, name=None):
    if name is not None:
        if not layout.has_cell(name):
            raise ViewError(f"{gds} has no cell {name}")
        return layout.cell(name)
    tops = [cell.name for cell in layout.top_cells()]
    if len(tops) != 1:
        shown = f" ({', '.join(tops[:4])})" if tops else ""
        raise ViewError(f"{gds} holds {len(tops)} top cells{shown}, not one")
    return layout.top_cell()


def merged(layout, cell, name):
    """The merged shapes of a kit layer over the whole tree of cell, or None where it has none."""
    import klayout.db as db

    index = layout.find_layer(*kit.layer(name))
    if index is None:
        return None
    region = db.Region(cell.begin_shapes_rec(index)).merged()
    return None if region.is_empty() else region


# picture

# filled from the bottom up, then the outlined layers on top: kit layer, legend, colour, opacity
FILLED = [
    ("NWell", "NWell", "#cfe3bf", 1.0),
    ("Activ", "Activ", "#3f9f5f", 0.75),
    ("GatPoly", "GatPoly", "#d03b32", 0.6),
    ("PolyRes", "rppd body", "#f0a020", 1.0),
    ("Metal1", "Metal1", "#2f6fc8", 0.55),
    ("Metal2", "Metal2", "#8a4fc8", 0.6),
    ("Metal3", "Metal3", "#109aaa", 0.6),
    ("Metal4", "Metal4", "#a05a30", 0.6),
]
OUTLINED = [
    ("MIM", "MIM", "#202020"),
    ("TopMetal1", "TopMetal1", "#d8348c"),
]
DPI = 100
# inches of the longer side of the plot
LONGEST = 8.0


def curves(region, dbu):
    """One matplotlib path of every polygon of a region, holes included."""
    from matplotlib.path import Path as Curve

    vertices, codes = [], []
    for polygon in region.each():
        loops = [list(polygon.each_point_hull())]
        loops += [list(polygon.each_point_hole(k)) for k in range(polygon.holes())]
        for loop in loops:
            vertices += [(point.x * dbu, point.y * dbu) for point in loop] + [(0.0, 0.0)]
            codes += [Curve.MOVETO] + [Curve.LINETO] * (len(loop) - 1) + [Curve.CLOSEPOLY]
    return Curve(vertices, codes)


def picture(gds, png, cell=None):
    """A PNG of a cell with the layers a designer reads, axes in um; the same GDS gives the
    same bytes."""
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure
    from matplotlib.patches import PathPatch

    layout = read_layout(gds)
    top = top_cell(layout, gds, cell)
    dbu = layout.dbu
    box = top.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise ViewError(f"{gds}: cell {top.name} is empty")

    scale = LONGEST / max(box.width(), box.height())
    size = (max(box.width() * scale, 2.5) + 2.0, max(box.height() * scale, 2.5) + 0.8)
    figure = Figure(figsize=size, dpi=DPI)
    FigureCanvasAgg(figure)
    axes = figure.add_subplot()
    handles = []
    for name, label, colour, opacity in FILLED:
        region = merged(layout, top, name)
        if region is not None:
            handles.append(axes.add_patch(PathPatch(curves(region, dbu), facecolor=colour, edgecolor=colour,
                                                    alpha=opacity, linewidth=0.3, label=label)))
    for name, label, colour in OUTLINED:
        region = merged(layout, top, name)
        if region is not None:
            handles.append(axes.add_patch(PathPatch(curves(region, dbu), fill=False, edgecolor=colour,
                                                    linewidth=1.2, label=label)))
    if not handles:
        raise ViewError(f"{gds}: cell {top.name} holds none of the layers drawn "
                        f"({', '.join(name for name, *_ in FILLED + OUTLINED)})")

    margin = 0.02 * max(box.width(), box.height())
    axes.set_xlim(box.left - margin, box.right + margin)
    axes.set_ylim(box.bottom - margin, box.top + margin)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{top.name}, {box.width():.1f} by {box.height():.1f} um", fontsize=10)
    axes.tick_params(labelsize=8)
    axes.legend(handles=handles, loc="upper left", bbox_to_anchor=(1.02, 1.0), fontsize=8, frameon=False)

    # no Software entry, so that another matplotlib writes the same bytes; a PNG carries no date
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI, bbox_inches="tight", metadata={"Software": None})
    path = Path(png)
    path.parent.mkdir(parents=True, exist_ok=True)
    scratch = path.with_name(f".{path.name}.part")
    scratch.write_bytes(buffer.getvalue())
    scratch.replace(path)
    return path


# extracted capacitance

# the scale suffixes of SPICE, then an optional F
VALUE = re.compile(kit.QUANTITY.pattern + "f?", re.IGNORECASE)
HIGH_IMPEDANCE = ("OUTP", "OUTN", "OTA", "TP", "TN", "TC", "TO")


def femtofarads(text, where):
    match = VALUE.fullmatch(text)
    if not match:
        raise ViewError(f"{where}: {text!r} is not a capacitance")
    value = float(match.group(1)) * kit.SCALES.get((match.group(5) or "").lower(), 1.0) * 1e15
    if not math.isfinite(value) or value < 0:
        raise ViewError(f"{where}: {text!r} is not a capacitance of zero or more")
    return value


def wiring(text):
    """(net, net, fF) of every Cw line of an extracted netlist. SPICE names are matched without
    case, and each net keeps the spelling it is first given."""
    spelling = {}
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or not fields[0].lower().startswith("cw"):
            continue
        where = f"line {number}"
        if len(fields) != 4:
            raise ViewError(f"{where}: {line.strip()!r} is not CNAME NET NET VALUE")
        value = femtofarads(fields[3], where)
        first, second = (spelling.setdefault(net.lower(), net) for net in fields[1:3])
        found.append((first, second, value))
    if not found:
        raise ViewError("the netlist has no Cw lines of wiring capacitance")
    return found


def net_capacitance(text):
    """{net: total fF} from the Cw lines; a capacitor counts once for each of its two nets, and
    never for a net to itself."""
    totals = {}
    for first, second, value in wiring(text):
        if first == second:
            continue
        totals[first] = totals.get(first, 0.0) + value
        totals[second] = totals.get(second, 0.0) + value
    return totals


def spelled(found, net):
    """The spelling of net among the keys of found, matched without case."""
    for name in found:
        if name.lower() == net.lower():
            return name
    return None


def coupling(text, net):
    """{other net: fF} of every Cw line between net and another net."""
    found = {}
    known = set()
    for first, second, value in wiring(text):
        known |= {first, second}
        if first == second:
            continue
        for this, other in ((first, second), (second, first)):
            if this.lower() == net.lower():
                found[other] = found.get(other, 0.0) + value
    if spelled(known, net) is None:
        raise ViewError(f"the netlist has no Cw line on net {net}")
    return found


def netcap_rows(text, nets, ground="VSS", supply="VDD"):
    """(net, total, to ground, to supply, largest other net, its fF) of each net; the largest
    other is the greatest coupling to a net besides ground and supply, ties by name."""
    totals = net_capacitance(text)
    missing = [net for net in nets if spelled(totals, net) is None]
    if missing:
        raise ViewError(f"the netlist has no capacitance on {', '.join(missing)}")
    rows = []
    for net in nets:
        others = coupling(text, net)
        rails = {spelled(others, ground), spelled(others, supply)} - {None}
        to_ground = others.get(spelled(others, ground), 0.0)
        to_supply = others.get(spelled(others, supply), 0.0)
        rest = sorted(((-value, name) for name, value in others.items() if name not in rails))
        largest = (rest[0][1], -rest[0][0]) if rest else ("none", 0.0)
        rows.append((spelled(totals, net), totals[spelled(totals, net)], to_ground, to_supply, *largest))
    return rows


def netcap_table(rows, ground="VSS", supply="VDD"):
    lines = [f"| net | total fF | to {ground} fF | to {supply} fF | largest other | fF |",
             "|---|---|---|---|---|---|"]
    for net, total, to_ground, to_supply, other, value in rows:
        lines.append(f"| {net} | {total:.2f} | {to_ground:.2f} | {to_supply:.2f} | {other} | {value:.2f} |")
    return "\n".join(lines) + "\n"


# area fits

FINGERS = (2, 4, 8)
RESISTANCE_SCALES = (0.5, 1.0, 2.0)
PLATE_PF = 5.0
AREA = Path("design/rxchain/area.toml")
EXAMPLES = Path("design/prim/examples.toml")
# the band-pass's C1 and C2 on one centroid, as the block will draw them
ARRAY = "cap_bandpass"
COMPARE = Path("doc/stages/compare.md")
COMPARE_HEADER = ["bench", "figure", "corner", "schematic", "extracted", "difference", "within"]
NUMBER = re.compile(r"[-+]?(\d+(\.\d*)?|\.\d+)([eE][-+]?\d+)?")


def cell_box(gds, name=None):
    """Bounding box of a cell in um as (left, bottom, right, top)."""
    layout = read_layout(gds)
    box = top_cell(layout, gds, name).dbbox()
    if box.empty():
        raise ViewError(f"{gds}: the cell is empty")
    return box.left, box.bottom, box.right, box.top


def box_area(box):
    return (box[2] - box[0]) * (box[3] - box[1])


def line_fit(xs, ys):
    """Least-squares offset and slope of ys on xs, and the worst residual."""
    count = len(xs)
    if count != len(ys) or len(set(xs)) < 2:
        raise ViewError(f"a line needs two different points at least, not {count} at {sorted(set(xs))}")
    mean_x, mean_y = sum(xs) / count, sum(ys) / count
    slope = (sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys))
             / sum((x - mean_x) ** 2 for x in xs))
    offset = mean_y - slope * mean_x
    worst = max(abs(y - offset - slope * x) for x, y in zip(xs, ys))
    return offset, slope, worst


def finger_pitch(l):
    """Gate to gate along a row in um, as pair.row_length places the fingers."""
    return l + kit.rule("Cnt_a") + 2 * kit.rule("Cnt_f")


def fit_pair(params, out, prefix, fingers=FINGERS):
    """Stacked pairs of the stage's w, wp, l, gap and dummies drawn at each finger count, and
    area = fixed + per_finger * fingers fitted to their bounding boxes."""
    from alops.prim.pair import Pair

    keys = ("kind", "w", "wp", "l", "centroid", "dummies", "gap")
    base = {key: params[key] for key in keys}
    counts = sorted(set(fingers))
    boxes = []
    for count in counts:
        gds, _ = Pair(**base, fingers=count, name=f"{prefix}_f{count}", out=out).build()
        boxes.append(cell_box(gds))
    areas = [box_area(box) for box in boxes]
    heights = [box[3] - box[1] for box in boxes]
    fixed, per_finger, worst = line_fit(counts, areas)
    pitch = finger_pitch(base["l"])
    height = sum(heights) / len(heights)
    return {"model": "area = fixed + per_finger * fingers, fingers per device, at the stage's w, wp, l and gap",
            **{key: base[key] for key in keys}, "fingers": counts, "area_um2": areas, "height_um": heights,
            "fixed_um2": fixed, "per_finger_um2": per_finger, "worst_residual_um2": worst,
            "finger_pitch_um": pitch, "hand_per_finger_um2": 2 * pitch * height}


def fit_resarray(params, out, prefix, scales=RESISTANCE_SCALES):
    """ResArrays of the part's w, segment, count and dummies at several resistances, and
    area = fixed + per_um * body fitted to their bounding boxes, body the rppd length of the
    strings without the dummies."""
    from alops.prim.resarray import ResArray

    base = {key: params[key] for key in ("count", "w", "segment", "dummies")}
    rows = []
    for index, scale in enumerate(scales):
        array = ResArray(r=float(params["r"]) * scale, **base, name=f"{prefix}_r{index}", out=out)
        gds, _ = array.build()
        box = cell_box(gds)
        rows.append((array.count * array.n * array.length, box_area(box), box[3] - box[1], array.length,
                     float(array.ohms)))
    rows.sort()
    bodies, areas = [row[0] for row in rows], [row[1] for row in rows]
    fixed, per_um, worst = line_fit(bodies, areas)
    pitch = base["w"] + kit.quantity("rppd_minPS") * 1e6
    hand = sum(pitch * height / length for _, _, height, length, _ in rows) / len(rows)
    return {"model": "area = fixed + per_um * body, body the rppd length of the strings without the dummies",
            **base, "r_ohm": [row[4] for row in rows], "segment_um": [row[3] for row in rows],
            "body_um": bodies, "area_um2": areas, "height_um": [row[2] for row in rows],
            "fixed_um2": fixed, "per_um_um2": per_um, "worst_residual_um2": worst,
            "stripe_pitch_um": pitch, "hand_per_um_um2": hand}


def plate_margin(gds):
    """The bounding box of the drawn cmim beyond its MIM in um, the same on every side, and the
    MIM's side, from the one cmim cell of a layout."""
    layout = read_layout(gds)
    index = layout.find_layer(*kit.layer("MIM"))
    holders = [] if index is None else [cell for cell in layout.each_cell() if not cell.shapes(index).is_empty()]
    if len(holders) != 1:
        raise ViewError(f"{gds} holds {len(holders)} cells with MIM shapes, not the one cmim")
    cell = holders[0]
    mim = cell.dbbox_per_layer(index)
    box = cell.dbbox()
    sides = [mim.left - box.left, mim.bottom - box.bottom, box.right - mim.right, box.top - mim.top]
    if max(sides) - min(sides) > 1e-6:
        raise ViewError(f"{gds}: cell {cell.name} reaches {', '.join(f'{side:g}' for side in sides)} um beyond "
                        f"its MIM (left, bottom, right, top), not the same on every side")
    return sides[0], mim.width(), mim.height()


def plate_area(c_pf, margin, spacing):
    """Bounding box in um2 of a square cmim of c_pf with its margin, and the same with spacing
    added on one side in each direction, as plates placed side by side take it."""
    side, farads = kit.cmim_size(c_pf * 1e-12)
    outline = side + 2 * margin
    return {"side_um": side, "c_pf": farads * 1e12, "bbox_um2": outline ** 2,
            "spaced_um2": (outline + spacing) ** 2}


def fit_plate(gds, spacing, c_pf=PLATE_PF):
    margin, width, height = plate_margin(gds)
    sized = plate_area(c_pf, margin, spacing)
    drawn_pf = kit.cmim_capacitance(width, height) * 1e12
    return {"model": "area = (side + 2 * margin + spacing)^2, side from kit.cmim_size, margin of the drawn cmim",
            "asked_pf": c_pf, **sized, "margin_um": margin, "spacing_um": spacing,
            "per_pf_um2": sized["bbox_um2"] / sized["c_pf"], "spaced_per_pf_um2": sized["spaced_um2"] / sized["c_pf"],
            "drawn_side_um": [width, height], "drawn_pf": drawn_pf}


def fit_array(examples, prims, name=ARRAY):
    """um2 per pF of the CapArray example name as drawn into prims, its capacitors without the
    dummies counted."""
    from alops.prim.caparray import capacitance

    try:
        table = tomllib.loads(Path(examples).read_text()).get(name)
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise ViewError(f"{examples} cannot be read ({first_line(error)})") from None
    if not isinstance(table, dict) or table.get("primitive") != "caparray":
        raise ViewError(f"{examples} has no caparray example [{name}]")
    capacitors = [float(capacitance(key, table[key])) * 1e12 for key in ("c", "c2") if table.get(key) is not None]
    gds = Path(prims) / f"{name}.gds"
    if not gds.is_file():
        raise ViewError(f"{gds} is missing; run make build")
    box = cell_box(gds, name)
    return {"model": "area = per_pf * c, c the capacitors of the drawn example without its dummies",
            "example": name, "c_pf": capacitors, "unit_pf": float(capacitance("unit", table["unit"])) * 1e12,
            "width_um": box[2] - box[0], "height_um": box[3] - box[1], "bbox_um2": box_area(box),
            "per_pf_um2": box_area(box) / sum(capacitors)}


def ring_band(kind):
    """Width in um that a ring adds on each side of the cell it encloses: the gap, the tap and
    what is drawn beyond the tap (pSD of a psub ring, the NWell of an nwell ring)."""
    if kind == "psub":
        return kit.place("ring_gap") + kit.rule("ptap1_minLW") + kit.rule("pSD_c1")
    if kind == "nwell":
        return kit.place("ring_gap") + kit.rule("ntap1_minLW") + kit.place("well_margin")
    raise ValueError(f"no ring type {kind!r}")


def ring_slack():
    """How much wider than its band a ring may be drawn on one side: its contact lattice grows
    the inner edge by up to one contact pitch on an axis."""
    return kit.rule("Cnt_a") + kit.rule("Cnt_b") + kit.grid()


def ring_sides(core, drawn):
    """What a drawn ring adds on its left, bottom, right and top, in um."""
    return [core[0] - drawn[0], core[1] - drawn[1], drawn[2] - core[2], drawn[3] - core[3]]


def judge_ring(kind, core, drawn):
    band, slack = ring_band(kind), ring_slack()
    names = ("left", "bottom", "right", "top")
    for name, side in zip(names, ring_sides(core, drawn)):
        if not band - 1e-6 <= side <= band + slack + 1e-6:
            raise ViewError(f"the drawn {kind} ring adds {side:.3f} um on its {name} side, not {band:g} to "
                            f"{band + slack:g} um as the kit's rules give")
    return band


def fit_ring(kind, around, out):
    """A Ring drawn around a primitive, held to the band of ring_band: area added per um of the
    enclosed cell's perimeter, with the corners apart."""
    from alops.prim.ring import Ring

    ring = Ring(type=kind, around=around, name=f"ring_{kind}", out=out)
    gds, _ = ring.build()
    core, drawn = cell_box(ring.around), cell_box(gds)
    band = judge_ring(kind, core, drawn)
    perimeter = 2 * (core[2] - core[0] + core[3] - core[1])
    added = box_area(drawn) - box_area(core)
    return {"model": "area = band * perimeter + 4 * band^2 around a cell of the given perimeter",
            "band_um": band, "enclosed": around.name, "enclosed_um2": box_area(core), "perimeter_um": perimeter,
            "drawn_um2": box_area(drawn), "added_um2": added, "predicted_um2": band * perimeter + 4 * band ** 2,
            "drawn_sides_um": ring_sides(core, drawn)}


def stage_areas(gds, cell, parts):
    """Bounding boxes in um2 of a drawn stage and of each of its parts."""
    layout = read_layout(gds)
    top = top_cell(layout, gds)
    if top.name != cell:
        raise ViewError(f"{gds} holds {top.name}, not {cell}")
    box = top.dbbox()
    found = {}
    for part in parts:
        if not layout.has_cell(part.cell):
            raise ViewError(f"{gds} has no cell {part.cell} of part {part.name}, so it is older than the "
                            f"floorplan; run make build")
        part_box = layout.cell(part.cell).dbbox()
        found[part.name] = {"cell": part.cell, "area_um2": part_box.width() * part_box.height()}
    return {"area_um2": box.width() * box.height(), "width_um": box.width(), "height_um": box.height(),
            "parts_um2": sum(item["area_um2"] for item in found.values()), "parts": found}


def gain_loss(text, where=COMPARE):
    """{bench: {figure: rows}} of the gain rows of the table that alops stages --extracted wrote,
    each row (corner, schematic, extracted, difference in dB, within)."""
    header = False
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or (number == 1 and line.startswith("Generated by")):
            continue
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        at = f"{where} line {number}"
        if cells[:2] == ["bench", "figure"]:
            if cells != COMPARE_HEADER:
                raise ViewError(f"{at}: the header is not | {' | '.join(COMPARE_HEADER)} |")
            header = True
            continue
        if all(set(cell) <= set("-: ") for cell in cells):
            continue
        if not header:
            raise ViewError(f"{at}: a row comes before the header")
        if len(cells) != len(COMPARE_HEADER):
            raise ViewError(f"{at}: {len(cells)} columns, not {len(COMPARE_HEADER)}")
        bench, figure, corner, before, after, difference, within = cells
        if not figure.startswith("gain"):
            continue
        shown = re.fullmatch(rf"({NUMBER.pattern}) dB", difference)
        if not (NUMBER.fullmatch(before) and NUMBER.fullmatch(after) and shown) or within not in ("yes", "no"):
            raise ViewError(f"{at}: {bench} {figure} {corner} is not two numbers, a difference in dB and yes or no")
        before, after, difference = float(before), float(after), float(shown.group(1))
        if abs(after - before - difference) > 0.01 + 1e-3 * max(abs(before), abs(after)):
            raise ViewError(f"{at}: {bench} {figure} {corner} gives a difference of {difference:+g} dB, but "
                            f"{after:g} less {before:g} is {after - before:+.3f} dB")
        rows = found.setdefault(bench, {}).setdefault(figure, [])
        if corner in [row[0] for row in rows]:
            raise ViewError(f"{at}: {bench} {figure} at {corner} is given twice")
        rows.append((corner, before, after, difference, within == "yes"))
    if not found:
        raise ViewError(f"{where} has no gain rows")
    corners = None
    for bench, figures in found.items():
        for figure, rows in figures.items():
            listed = sorted(row[0] for row in rows)
            corners = corners or listed
            if listed != corners:
                raise ViewError(f"{where}: {bench} {figure} is given at {', '.join(listed)}, "
                                f"not at {', '.join(corners)}")
    return found


def read_gain_loss(path=COMPARE):
    path = Path(path)
    if not path.is_file():
        raise ViewError(f"{path} is missing; run make stages first")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ViewError(f"{path} cannot be read ({first_line(error)})") from None
    return gain_loss(text, path)


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        if not math.isfinite(value):
            raise ViewError(f"a figure of the area file is {value}, not a finite number")
        text = f"{value:.6g}"
        return text if re.search(r"[.eE]", text) else f"{text}.0"
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{ " + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + " }"
    raise TypeError(f"no TOML form for {value!r}")


def toml_table(name, table):
    return [f"[{name}]"] + [f"{key} = {toml_value(value)}" for key, value in table.items()]


def area_text(command, fits):
    lines = [f"# generated by {command}; do not edit", ""]
    for section in ("pair", "resarray"):
        for key, table in fits[section].items():
            lines += toml_table(f"{section}.{key}", table) + [""]
    lines += toml_table("plate", fits["plate"]) + [""]
    if "array" in fits:
        lines += toml_table("array", fits["array"]) + [""]
    for kind, table in fits["ring"].items():
        lines += toml_table(f"ring.{kind}", table) + [""]
    for cell, table in fits["stage"].items():
        lines += toml_table(f"stage.{cell}", {key: value for key, value in table.items() if key != "parts"})
        lines += [""] + toml_table(f"stage.{cell}.parts", table["parts"]) + [""]
    lines += toml_table("extraction", {"source": str(fits["compare"]),
                                       "model": "lost_db = schematic_db - extracted_db at each corner"})
    lines.append("")
    for bench, figures in fits["extraction"].items():
        for figure, rows in figures.items():
            lines += toml_table(f"extraction.{bench}.{figure}", {
                "corners": [row[0] for row in rows], "schematic_db": [row[1] for row in rows],
                "extracted_db": [row[2] for row in rows], "lost_db": [-row[3] for row in rows],
                "within": [row[4] for row in rows]})
            lines.append("")
    return "\n".join(lines).rstrip("\n") + "\n"


def tag(value):
    return f"{value:.6f}".rstrip("0").rstrip(".").replace(".", "p")


def area_fit(floorplan="design/rxchain/floorplan.toml", topology="design/rxchain/topology",
             sizes="design/rxchain/sizes.toml", layouts="build/rxchain", compare=COMPARE,
             scratch="build/area", out=AREA, command="alops area-fit", examples=EXAMPLES, prims="build/prim"):
    """Fit the area of each primitive from cells drawn into scratch, measure the drawn stages and
    write them with the gain lost to extraction into out."""
    from alops.block import layout, writer

    extraction = read_gain_loss(compare)
    plan = layout.read_floorplan(floorplan)
    texts = writer.render(topology, sizes, command)
    scratch = common.out_dir(scratch)
    stages = {}
    for section, table in plan.items():
        if not isinstance(table, dict):
            continue
        for cell in table.get("cells", []):
            if cell not in texts:
                raise ViewError(f"floorplan [{section}] names {cell}, which no topology file writes")
            stages[cell] = (table, layout.parts(cell, texts[cell], plan, scratch / "parts"))
    if not stages:
        raise ViewError(f"{floorplan} draws no cell")

    fits = {"pair": {}, "resarray": {}, "ring": {}, "stage": {}, "extraction": extraction, "compare": compare}
    arrays = {}
    mirrors = {}
    for cell, (table, parts) in stages.items():
        for part in parts:
            if part.primitive == "pair" and part.params["kind"] == "stacked":
                fits["pair"][cell] = fit_pair(part.params, scratch, f"{cell}_pair")
            elif part.primitive == "resarray":
                key = f"w{tag(part.params['w'])}_s{tag(part.params['segment'])}"
                if key not in arrays or float(part.params["r"]) > float(arrays[key]["r"]):
                    arrays[key] = part.params
            elif part.primitive == "mirror":
                mirrors.setdefault(part.params["kind"], part.params)
    for key, params in sorted(arrays.items()):
        fits["resarray"][key] = fit_resarray(params, scratch, f"res_{key}")

    first = next(iter(stages))
    fits["plate"] = fit_plate(Path(layouts) / f"{first}.gds", stages[first][0].get("clearance", 3.0))
    fits["array"] = fit_array(examples, prims)

    from alops.prim.mirror import Mirror

    for kind, device in (("psub", "nmos"), ("nwell", "pmos")):
        if device not in mirrors:
            raise ViewError(f"the floorplan has no {device} mirror for the {kind} ring to enclose")
        params = dict(mirrors[device], name=f"ring_{kind}_core", out=scratch)
        fits["ring"][kind] = fit_ring(kind, Mirror(**params), scratch)

    for cell, (table, parts) in stages.items():
        fits["stage"][cell] = stage_areas(Path(layouts) / f"{cell}.gds", cell, parts)
    return common.write_atomic(out, area_text(command, fits))
