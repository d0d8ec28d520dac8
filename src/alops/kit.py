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


def rule(name):
    """A design-rule value of the kit in um, as its tech file gives it."""
    kit = Kit()
    params = tech_params(kit.tech_file)
    if name not in params:
        raise KitError(f"kit file {kit.tech_file} has no techParams key {name!r}")
    value = params[name]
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
    }


def place(name):
    """A placement pitch of the generators in um: the project's own, or drawn as the PCells do."""
    table = _place(Kit().tech_file)
    if name not in table:
        raise KeyError(f"no placement pitch {name!r}")
    return table[name]
