import os
from pathlib import Path

NAME = "ihp-sg13g2"
TECHNOLOGY = "sg13g2"
LIBRARY = "SG13_dev"

# gds layer and datatype
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "NWell": (31, 0),
    "nBuLay": (32, 0),
    "Substrate": (40, 0),
    "ThickGateOx": (44, 0),
    "HeatTrans": (51, 0),
}

# rule values in um, from the kit's design rules
GRID = 0.005
RULES = {
    "Act.b": 0.21,       # activ space
    "Cnt.a": 0.16,       # contact size
    "Cnt.b": 0.18,       # contact space
    "Cnt.c": 0.07,       # activ enclosure of contact
    "Cnt.e": 0.14,       # contact on poly to activ
    "Cnt.f": 0.11,       # contact to gate
    "Gat.b": 0.18,       # poly space
    "Gat.c": 0.18,       # poly endcap over activ
    "M1.a": 0.16,
    "M1.b": 0.18,
    "M2.a": 0.20,
    "M2.b": 0.21,
    "M3.a": 0.20,
    "M3.b": 0.21,
    "V1.a": 0.19,
    "V1.b": 0.22,
    "V2.a": 0.19,
    "V2.b": 0.22,
    "NW.c1": 0.62,       # nwell enclosure of thick-oxide p+ activ
    "NW.d1": 0.62,       # nwell space to thick-oxide n+ activ
    "pSD.c": 0.18,       # psd enclosure of p+ activ
    "TGO.a": 0.27,       # thick-oxide enclosure of activ
    "TGO.c": 0.34,       # thick-oxide enclosure of poly
    "tap.min": 0.78,     # ptap1 and ntap1 minimum size
    "ntap.w": 1.0,       # ntap1 narrower than this fails NBL.a
}

# placement pitches of the generators, in um, set from the rules above with margin
PLACE = {
    "island_gap": 0.30,  # activ break between diffusion islands
    "gate_pad": 0.45,    # activ edge to gate contact centre
    "bus_width": 0.50,
    "bus_pitch": 1.00,
    "bus_first": 1.30,   # activ edge to the first bus centre
    "tap_gap": 0.60,     # last bus edge to tap activ
    "join_pitch": 1.00,  # metal3 join columns beyond the rows
    "row_gap": 1.50,     # between rows, outside wells
    "well_margin": 0.80, # nwell beyond p+ activ and ntap
    "via_pad": (0.29, 0.21),  # metal1 of a one-cut via_stack, as the PCell draws it
    "poly_pad": 0.30,    # gatpoly of a one-cut via_stack
    "strip": 0.16,       # metal1 of a source or drain strip, as the PCell draws it
    "strip_overlap": 0.20,
    "psd_over_row": 0.40,  # psd beyond the activ across the fingers, as pmosHV draws it
    "tgo_over_row": 0.35,  # thick oxide beyond TGO.a at the row ends
    "tap_via": 0.40,     # tap end to the via that joins a tap to metal2
    "label_inset": 0.60,
}

MODELS = {
    "nmos": {"pcell": "nmosHV", "model": "sg13_hv_nmos", "lmin": 0.45, "lmax": 10.0},
    "pmos": {"pcell": "pmosHV", "model": "sg13_hv_pmos", "lmin": 0.40, "lmax": 10.0},
}
WMIN = 0.30
WMAX = 10.0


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


def on_grid(value):
    steps = value / GRID
    return abs(steps - round(steps)) < 1e-6
