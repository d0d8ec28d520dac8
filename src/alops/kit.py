import functools
import json
import math
import os
import re
import xml.etree.ElementTree as ElementTree
from pathlib import Path

NAME = "ihp-sg13g2"
TECHNOLOGY = "sg13g2"
LIBRARY = "SG13_dev"

# kit files under libs.tech/klayout
TECH_FILE = Path("python/sg13g2_pycell_lib/sg13g2_tech.json")
LAYER_FILE = Path("tech/sg13g2.lyp")

# device names of the 3.3 V transistors; their size limits come from the tech file
DEVICES = {
    "nmos": {"pcell": "nmosHV", "model": "sg13_hv_nmos", "tap": "ptap1"},
    "pmos": {"pcell": "pmosHV", "model": "sg13_hv_pmos", "tap": "ntap1"},
}

LENGTH = re.compile(r"[+-]?(\d+(\.\d*)?|\.\d+)([eE][+-]?\d+)?u?")


class KitError(Exception):
    pass


class Kit:
    def __init__(self, name=NAME, pdk_root=None):
        if name != NAME:
            raise KitError(f"kit {name!r} is not supported: alops draws on {NAME} only")
        root = pdk_root or os.environ.get("PDK_ROOT")
        if not root:
            raise KitError("PDK_ROOT is not set: it must name the folder that holds ihp-sg13g2")
        self.name = name
        self.root = Path(root) / name
        if not (self.root / "libs.tech").is_dir():
            raise KitError(f"kit {name} is not installed under {root}")

    @property
    def klayout_path(self):
        return self.root / "libs.tech" / "klayout"

    @property
    def models(self):
        return self.root / "libs.tech" / "ngspice" / "models"

    @property
    def lvs_deck(self):
        return self.klayout_path / "tech" / "lvs" / "run_lvs.py"

    @property
    def drc_deck(self):
        return self.klayout_path / "tech" / "drc" / "run_drc.py"

    @property
    def tech_file(self):
        return self.klayout_path / TECH_FILE

    @property
    def layer_file(self):
        return self.klayout_path / LAYER_FILE


# the files are read on first use, so that alops --help runs without a kit
@functools.cache
def tech_params(path):
    try:
        table = json.loads(Path(path).read_text())
    except OSError as error:
        raise KitError(f"kit file {path} cannot be read ({error.strerror})") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise KitError(f"kit file {path} is not JSON ({error})") from None
    params = table.get("techParams") if isinstance(table, dict) else None
    if not isinstance(params, dict):
        raise KitError(f"kit file {path} has no techParams table")
    return params


@functools.cache
def layer_table(path):
    try:
        tree = ElementTree.parse(path)
    except OSError as error:
        raise KitError(f"kit file {path} cannot be read ({error.strerror})") from None
    except ElementTree.ParseError as error:
        raise KitError(f"kit file {path} is not a layer properties file ({error})") from None
    table = {}
    for entry in tree.getroot().iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name:
            table[name.strip()] = (source or "").strip()
    return table


def tech_value(name):
    """The tech file and its raw techParams value of name."""
    kit = Kit()
    params = tech_params(kit.tech_file)
    if name not in params:
        raise KitError(f"kit file {kit.tech_file} has no techParams key {name!r}")
    return kit, params[name]


def rule(name):
    """A design-rule value of the kit in um, as its tech file gives it."""
    kit, value = tech_value(name)
    if isinstance(value, str) and LENGTH.fullmatch(value.strip()):
        value = float(value.strip().removesuffix("u"))
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise KitError(f"kit file {kit.tech_file}: techParams key {name!r} is {value!r}, not a length in um")
    return float(value)


def layer(name):
    """GDS layer and datatype of a layer name; a bare name is its drawing purpose."""
    kit = Kit()
    key = name if "." in name else f"{name}.drawing"
    source = layer_table(kit.layer_file).get(key)
    if source is None:
        raise KitError(f"kit file {kit.layer_file} has no layer {key!r}")
    match = re.fullmatch(r"(\d+)/(\d+)", source)
    if not match:
        raise KitError(f"kit file {kit.layer_file}: layer {key!r} has source {source!r}, not LAYER/DATATYPE")
    return int(match.group(1)), int(match.group(2))


def grid():
    return rule("grid")


def on_grid(value):
    steps = value / grid()
    return abs(steps - round(steps)) < 1e-6


def limits(device):
    """Length and width per finger allowed by the device's PCell, in um."""
    pcell = DEVICES[device]["pcell"]
    return {key: rule(f"{pcell}_{key}") for key in ("minL", "maxL", "minW", "maxW")}


def tap_height(device):
    """Height of a row's tap: ptap1 at its minimum, and ntap1 no narrower than NBL_a,
    because the ntap1 PCell draws nBuLay over its activ."""
    if device == "nmos":
        return rule("ptap1_minLW")
    return max(rule("ntap1_minLW"), rule("NBL_a"))


@functools.cache
def _place(tech_file):
    return {
        "island_gap": 0.30,  # activ break between diffusion islands, above Act_b
        "gate_pad": 0.45,    # activ edge to gate contact centre
        "bus_width": 0.50,
        "bus_pitch": 1.00,
        "bus_first": 1.30,   # activ edge to the first bus centre
        "tap_gap": 0.60,     # last bus edge to tap activ
        "join_pitch": 1.00,  # metal3 join columns beyond the rows
        "row_gap": 1.50,     # between rows, outside wells
        "well_margin": 0.80,  # nwell beyond p+ activ and ntap
        # metal1 of a one-cut via_stack and its gatpoly, as the PCell draws them
        "via_pad": (rule("V1_a") + 2 * rule("V1_c1"), rule("V1_a") + 2 * rule("V1_c")),
        "poly_pad": rule("Cnt_a") + 2 * rule("Cnt_d"),
        # metal1 of a source or drain strip, as the PCell draws it
        "strip": rule("Cnt_a") + 2 * rule("M1_c"),
        "strip_overlap": 0.20,
        # psd beyond the activ across the fingers, as pmosHV draws it
        "psd_over_row": rule("pSD_i1"),
        "tgo_over_row": 0.35,  # thick oxide beyond TGO_a at the row ends
        "tap_via": 0.40,     # tap end to the via that joins a tap to metal2
        "label_inset": 0.60,
        # guard ring: clear of every shape of the enclosed cell, above NW_c1, NW_d1 and TGO_e
        "ring_gap": 1.00,
        "strap_width": 0.50,  # metal1 from a ring to the port it takes over
        # between the MIM of two units, above TM1_b less the top plates' insets
        "mim_gap": 1.60,
        "mim_bus": 0.40,  # the MINUS bus of an array beyond TM1_b from the bottom row's plates
        "plate_bridge": 2.00,  # metal5 between the bottom plates of two units
    }


def place(name):
    """A placement pitch of the generators in um: the project's own, or drawn as the PCells do."""
    table = _place(Kit().tech_file)
    if name not in table:
        raise KeyError(f"no placement pitch {name!r}")
    return table[name]


# cap_cmim in the ngspice models: the corner file picks a section, which includes the model file
CAPACITOR_CORNERS = {"tt": "cap_typ", "bcs": "cap_bcs", "wcs": "cap_wcs"}
CAPACITOR_FILE = "cornerCAP.lib"
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
QUANTITY = re.compile(r"([+-]?(\d+(\.\d*)?|\.\d+)([eE][+-]?\d+)?)(meg|[fpnumkgt])?", re.IGNORECASE)


def quantity(name):
    """A tech-file value with its scale suffix ('1.14u', '1m', '40p'), in SI units."""
    kit, value = tech_value(name)
    match = QUANTITY.fullmatch(value.strip()) if isinstance(value, str) else None
    if match:
        value = float(match.group(1)) * SCALES.get((match.group(5) or "").lower(), 1.0)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise KitError(f"kit file {kit.tech_file}: techParams key {name!r} is {value!r}, not a number")
    return float(value)


@functools.cache
def spice_cards(path):
    """The cards of a SPICE file as (line number, text), comments dropped and + lines joined."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise KitError(f"kit file {path} cannot be read ({error.strerror})") from None
    except UnicodeDecodeError as error:
        raise KitError(f"kit file {path} is not text ({error})") from None
    return text_cards(text)


def text_cards(text):
    """The cards of SPICE text as (line number, text), comments dropped and + lines joined."""
    cards = []
    for number, line in enumerate(text.splitlines(), 1):
        line = re.split(r"\s\$|;", line, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and cards:
            cards[-1] = (cards[-1][0], f"{cards[-1][1]} {line[1:].strip()}")
        else:
            cards.append((number, line))
    return tuple(cards)


def block(path, opening, closing, name):
    """The cards between `opening name` and the next `closing`, both matched without case."""
    cards, inside = [], False
    for number, text in spice_cards(path):
        words = text.split()
        keyword = words[0].lower()
        if not inside and keyword == opening and len(words) > 1 and words[1].lower() == name.lower():
            inside = True
        elif inside and keyword == closing:
            return cards
        elif inside:
            cards.append((number, text))
    raise KitError(f"kit file {path} has no {opening} {name} closed by {closing}")


def assignments(text):
    """KEY=VALUE pairs of a card, keys in lower case, spaces about = allowed."""
    text = re.sub(r"\s*=\s*", "=", text.replace("(", " ").replace(")", " "))
    pairs = (word.split("=", 1) for word in text.split() if "=" in word)
    return {key.lower(): value for key, value in pairs}


def evaluate(text, params, where, scope):
    """A number, a parameter or a product of them, as the kit's capacitor files write values."""
    factors = text.strip().strip("{}'").split("*")
    result = 1.0
    for factor in factors:
        factor = factor.strip()
        match = QUANTITY.fullmatch(factor)
        if match:
            result *= float(match.group(1)) * SCALES.get((match.group(5) or "").lower(), 1.0)
        elif factor.lower() in params:
            result *= params[factor.lower()]
        elif re.fullmatch(r"[A-Za-z_]\w*", factor):
            raise KitError(f"{where} is {text!r}, and {scope} sets no .param {factor}")
        else:
            raise KitError(f"{where} is {text!r}, not a number")
    if not math.isfinite(result):
        raise KitError(f"{where} is {text!r}, not a number")
    return result


@functools.cache
def _cmim_terms(models, corner):
    if corner not in CAPACITOR_CORNERS:
        raise ValueError(f"no capacitor corner {corner!r}: {', '.join(CAPACITOR_CORNERS)}")
    section = CAPACITOR_CORNERS[corner]
    corner_file = Path(models) / CAPACITOR_FILE
    scope = f"section {section} of {corner_file}"

    # corner parameters and the model files of the section
    params, includes = {}, []
    for number, text in block(corner_file, ".lib", ".endl", section):
        keyword = text.split()[0].lower()
        if keyword == ".param":
            for key, value in assignments(text[len(keyword):]).items():
                where = f"kit file {corner_file} line {number}: .param {key}"
                params[key] = evaluate(value, params, where, scope)
        elif keyword == ".include":
            includes.append(Path(models) / text.split(None, 1)[1].strip().strip("'\""))

    # the first included file that holds the cmim_core card
    for model_file in includes:
        card = next(((number, text) for number, text in spice_cards(model_file)
                     if re.match(r"\.model\s+cmim_core\s", text, re.IGNORECASE)), None)
        if card:
            break
    else:
        raise KitError(f"kit file {corner_file}: section {section} includes no .model cmim_core")
    number, text = card
    model = assignments(text)
    where = f"kit file {model_file} line {number}: cmim_core"
    for key in ("narrow", "short"):
        if key in model and evaluate(model[key], params, f"{where} {key.upper()}", scope) != 0:
            raise KitError(f"{where} sets {key.upper()}, which alops does not model")
    terms = {}
    for key in ("cj", "cjsw"):
        if key not in model:
            raise KitError(f"{where} has no {key.upper()}")
        terms[key] = evaluate(model[key], params, f"{where} {key.upper()}", scope)

    # the subcircuit scales w and l by sf before they reach cmim_core
    local = dict(params)
    inner = f"{scope} or subcircuit cap_cmim of {model_file}"
    device = None
    for number, text in block(model_file, ".subckt", ".ends", "cap_cmim"):
        words = text.split()
        if words[0].lower() == ".param":
            for key, value in assignments(text[len(words[0]):]).items():
                where = f"kit file {model_file} line {number}: cap_cmim .param {key}"
                local[key] = evaluate(value, local, where, inner)
        elif device is None and words[0][0].lower() == "c" and "cmim_core" in (word.lower() for word in words):
            device = number, assignments(text)
    if device is None:
        raise KitError(f"kit file {model_file}: subcircuit cap_cmim has no cmim_core capacitor")
    number, instance = device
    where = f"kit file {model_file} line {number}: cmim_core instance"
    if "sf" not in local:
        raise KitError(f"kit file {model_file}: subcircuit cap_cmim has no .param sf")
    if local["sf"] <= 0:
        raise KitError(f"kit file {model_file}: subcircuit cap_cmim has sf {local['sf']!r}, not above zero")
    for key in ("w", "l"):
        if instance.get(key, "").replace(" ", "").lower() != f"{key}/sf":
            raise KitError(f"{where} passes {key}={instance.get(key)!r}, not {key}/sf")
    scale = evaluate(instance["scale"], local, f"{where} scale", inner) if "scale" in instance else 1.0
    unit = 1e-6 / local["sf"]
    return {"area": terms["cj"] * scale * unit**2, "perimeter": terms["cjsw"] * scale * unit}


def cmim_terms(corner="tt"):
    """Area term in F/um2 and perimeter term in F/um of cap_cmim, as ngspice computes
    C = area * w * l + perimeter * 2 * (w + l) with w and l in um."""
    return dict(_cmim_terms(Kit().models, corner))


def cmim_capacitance(w, l, corner="tt"):
    """Capacitance in F of one cap_cmim of w by l um."""
    terms = cmim_terms(corner)
    return terms["area"] * w * l + terms["perimeter"] * 2 * (w + l)


def cmim_size(c, corner="tt"):
    """Side in um of a square cap_cmim of c farads, to the nearest grid step, and the
    capacitance in F that side gives."""
    if isinstance(c, bool) or not isinstance(c, (int, float)) or not math.isfinite(c) or c <= 0:
        raise ValueError(f"capacitance {c!r} is not a positive number of farads")
    terms = cmim_terms(corner)
    area, perimeter = terms["area"], terms["perimeter"]
    exact = (math.sqrt(4 * perimeter**2 + area * c) - 2 * perimeter) / area
    step = grid()
    side = round(round(exact / step) * step, 6)
    return side, cmim_capacitance(side, side, corner)


# the space between the cmim PCell's TopVia1 cuts, written in its code and not in the tech file
CMIM_VIA_SPACE = 0.84


def cmim_plate(side):
    """Width in um of the TopMetal1 plate that the cmim PCell draws on a unit of the given
    side: its TopVia1 cuts, as many as fit inside MIM by Mim_d, enclosed by TV1_d."""
    cut, space = rule("TV1_a"), CMIM_VIA_SPACE
    count = math.floor((side - 2 * rule("Mim_d") + space) / (cut + space) + 1e-9)
    if count < 1:
        return 0.0
    return round(count * (cut + space) - space + 2 * rule("TV1_d"), 6)


def cmim_side_for_plate(width):
    """The smallest unit side in um whose cmim plate is at least width um wide."""
    cut, space = rule("TV1_a"), CMIM_VIA_SPACE
    count = max(1, math.ceil((width - 2 * rule("TV1_d") + space) / (cut + space) - 1e-9))
    return round(count * (cut + space) - space + 2 * rule("Mim_d"), 6)


def cmim_limits():
    """Smallest and largest w and l of the cmim PCell in um."""
    return {"min": round(quantity("cmim_minLW") * 1e6, 6), "max": round(quantity("cmim_maxLW") * 1e6, 6)}


RESISTOR_FILE = "cornerRES.lib"


@functools.cache
def _rppd_sheet(models, corner):
    section = f"res_{corner}"
    path = Path(models) / RESISTOR_FILE
    params = {}
    for number, text in block(path, ".lib", ".endl", section):
        if text.split()[0].lower() == ".param":
            for key, value in assignments(text[len(".param"):]).items():
                params[key] = evaluate(value, params, f"kit file {path} line {number}: .param {key}",
                                       f"section {section} of {path}")
    if "rsh_rppd" not in params:
        raise KitError(f"kit file {path}: section {section} sets no .param rsh_rppd")
    return params["rsh_rppd"]


def rppd_sheet(corner="typ"):
    """Sheet resistance of rppd in ohm per square at a resistor corner (typ, bcs or wcs)."""
    if corner not in ("typ", "bcs", "wcs"):
        raise ValueError(f"no resistor corner {corner!r}: typ, bcs or wcs")
    return _rppd_sheet(str(Kit().models), corner)


MISMATCH_FILE = "sg13g2_moshv_mismatch.lib"


@functools.cache
def _vt_mismatch(models, kind):
    path = Path(models) / MISMATCH_FILE
    key = f"sg13g2_hv_{kind}_delvto_mm"
    for number, text in spice_cards(path):
        if text.split()[0].lower() == ".param":
            found = assignments(text[len(".param"):])
            if key in found:
                return evaluate(found[key], {}, f"kit file {path} line {number}: .param {key}", str(path))
    raise KitError(f"kit file {path} sets no .param {key}")


def vt_mismatch(kind):
    """Sigma of one HV device's threshold in V um: its delvto over the root of W L in um2."""
    if kind not in ("nmos", "pmos"):
        raise ValueError(f"no HV device kind {kind!r}")
    return _vt_mismatch(str(Kit().models), kind)


RESISTOR_MODELS = "resistors_mod.lib"
WIDTH_OFFSET = re.compile(r"w\s*\+\s*([+-]?(\d+(\.\d*)?|\.\d+)([eE][+-]?\d+)?)")
NUMBER = re.compile(r"[+-]?(\d+(\.\d*)?|\.\d+)([eE][+-]?\d+)?")


@functools.cache
def _rppd_terms(models):
    path = Path(models) / RESISTOR_MODELS
    cards = block(path, ".subckt", ".ends", "rppd")
    params, model = {}, None
    for number, text in cards:
        keyword = text.split()[0].lower()
        if keyword == ".param":
            params.update({key: (number, value) for key, value in assignments(text[len(keyword):]).items()})
        elif keyword == ".model" and len(text.split()) > 1 and text.split()[1].lower() == "res_rppd":
            model = number, assignments(text)
    if "weff" not in params:
        raise KitError(f"kit file {path}: subcircuit rppd sets no .param weff")
    number, value = params["weff"]
    match = WIDTH_OFFSET.fullmatch(value)
    if not match:
        raise KitError(f"kit file {path} line {number}: rppd weff is {value!r}, not w+OFFSET")
    offset = float(match.group(1)) * 1e6
    if "rzspec" not in params:
        raise KitError(f"kit file {path}: subcircuit rppd sets no .param rzspec")
    number, value = params["rzspec"]
    if not NUMBER.fullmatch(value):
        raise KitError(f"kit file {path} line {number}: rppd rzspec is {value!r}, not a number")
    heads = float(value)
    if model is None:
        raise KitError(f"kit file {path}: subcircuit rppd has no .model res_rppd")
    number, card = model
    if not NUMBER.fullmatch(card.get("xw", "")):
        raise KitError(f"kit file {path} line {number}: res_rppd has no number for XW")
    return {"dw": offset + float(card["xw"]), "rzspec": heads}


def rppd_terms():
    """Width added to the drawn width in um (the subcircuit's weff and the model's XW) and the
    head resistivity rzspec in ohm m of rppd."""
    return dict(_rppd_terms(str(Kit().models)))


def rppd_resistance(w, l, corner="typ"):
    """Resistance in ohm of one straight rppd of w by l um: its body over the effective width
    and a head of rzspec / w at each end."""
    terms = rppd_terms()
    return rppd_sheet(corner) * l / (w + terms["dw"]) + 2 * terms["rzspec"] * 1e6 / w


def rppd_length(r, w, corner="typ"):
    """Body length in um of one straight rppd of r ohm and w um, off the grid; zero or below
    where the heads alone reach r."""
    terms = rppd_terms()
    return (r - 2 * terms["rzspec"] * 1e6 / w) * (w + terms["dw"]) / rppd_sheet(corner)
