import re
from dataclasses import dataclass, field
from pathlib import Path

from alops import kit
from alops.prim import common, selfcheck, units
from alops.prim.common import ParamError
from alops.prim.drawn import Drawn
from alops.prim.units import nm

KINDS = ("nmos", "pmos", "stacked")
PATTERNS = ("ABBA", "ABAB")
PORTS = {
    "nmos": ["GA", "GB", "DA", "DB", "S", "B"],
    "pmos": ["GA", "GB", "DA", "DB", "S", "B"],
    "stacked": ["GNA", "GNB", "GPA", "GPB", "DA", "DB", "SN", "SP", "VSS", "VDD"],
}
# the self-check's view of each kind: the gate pairs that share a centroid and the rail of
# the dummies in an NMOS and a PMOS row
SINGLE = selfcheck.Plan("pair", PORTS["nmos"], [("GA", "GB")], {"nmos": "B", "pmos": "B"})
PLANS = {
    "nmos": SINGLE,
    "pmos": SINGLE,
    "stacked": selfcheck.Plan("stacked", PORTS["stacked"], [("GNA", "GNB"), ("GPA", "GPB")],
                              {"nmos": "VSS", "pmos": "VDD"}),
}
FINGERS_MAX = 50
DUMMIES_MAX = 10
GAP_MAX = 20.0


def finger_width(param, value, devices):
    """A W per finger within the PCell limits of every device it sets. The PCells cap the width
    of a finger, so a wider device is drawn as more fingers."""
    ranges = [kit.limits(device) for device in devices]
    low = max(limit["minW"] for limit in ranges)
    high = min(limit["maxW"] for limit in ranges)
    value = common.number(param, value, f"W per finger {low:g} to {high:g} um")
    if value > high:
        raise ParamError(param, f"{value:g} um is outside {low:g} to {high:g} um per finger, the PCell's "
                                f"limit, so draw a wider device with more fingers")
    return common.within(param, value, low, high, " um", True, "per finger")


@dataclass
class Pair(Drawn):
    generator = "pair_gen.py"

    kind: str = "nmos"
    w: float = 2.0
    l: float = 1.0
    fingers: int = 2
    centroid: str = "ABBA"
    dummies: int = 1
    wp: float = None
    gap: float = None
    name: str = "pair"
    out: Path = field(default=Path("build/prim"))
    drawn: bool = field(default=False, init=False, repr=False, compare=False)

    def __post_init__(self):
        self.kind = common.choice("kind", self.kind, KINDS)
        self.centroid = common.choice("centroid", self.centroid, PATTERNS)
        own = self.kind == "stacked" and self.wp is not None
        self.w = finger_width("w", self.w, ["nmos"] if own else self.devices)
        if self.wp is not None and self.kind != "stacked":
            raise ParamError("wp", f"kind {self.kind} takes its width from w alone, "
                                   f"because wp sets the PMOS rows of a stacked pair")
        self.wp = finger_width("wp", self.wp, ["pmos"]) if own else self.w
        row_gap = kit.place("row_gap")
        if self.gap is not None and self.kind != "stacked":
            raise ParamError("gap", f"kind {self.kind} has no NMOS to PMOS gap, "
                                    f"which only a stacked pair has")
        self.gap = row_gap if self.gap is None else common.length("gap", self.gap, row_gap, GAP_MAX)

        ranges = {device: kit.limits(device) for device in self.devices}
        lengths = ", ".join(f"{limit['minL']:g} to {limit['maxL']:g} um for {device}"
                            for device, limit in ranges.items())
        self.l = common.number("l", self.l, f"L {lengths}")
        for device, limit in ranges.items():
            common.within("l", self.l, limit["minL"], limit["maxL"], " um", True, f"for {device}")
        self.fingers = common.count("fingers", self.fingers, 2, FINGERS_MAX, "fingers per device")
        if self.fingers % 2:
            raise ParamError("fingers", f"{self.fingers} cannot hold the {self.centroid} pattern: "
                                        f"an even number from 2 to {FINGERS_MAX} per device")
        self.dummies = common.count("dummies", self.dummies, 0, DUMMIES_MAX, "per row end")
        self.name = common.cell_name(self.name)
        self.out = common.out_dir(self.out)

    @property
    def devices(self):
        return ["nmos", "pmos"] if self.kind == "stacked" else [self.kind]

    @property
    def ports(self):
        return list(PORTS[self.kind])

    @property
    def plan(self):
        return PLANS[self.kind]

    @property
    def params(self):
        return {"kind": self.kind, "w": self.w, "wp": self.wp, "l": self.l, "fingers": self.fingers,
                "centroid": self.centroid, "dummies": self.dummies, "gap": self.gap, "name": self.name}

    @property
    def rows(self):
        """Rows of each device: one for ABBA, two (the second mirrored) for ABAB."""
        return 2 if self.centroid == "ABAB" else 1

    def width(self, device):
        """W per finger of one device's rows."""
        return self.wp if device == "pmos" else self.w

    def nets(self, device):
        """The nets of one device's row: its gates, drains, source and rail."""
        if self.kind == "stacked":
            letter = device[0].upper()
            return {"GA": f"G{letter}A", "GB": f"G{letter}B", "DA": "DA", "DB": "DB",
                    "S": f"S{letter}", "rail": "VSS" if device == "nmos" else "VDD"}
        return {"GA": "GA", "GB": "GB", "DA": "DA", "DB": "DB", "S": "S", "rail": "B"}

    def row_length(self):
        """Activ extent of one row in nm, as the generator places its islands: the pattern's
        and the dummies'."""
        pitch = nm(kit.rule("Cnt_a") + 2 * kit.rule("Cnt_f")) + nm(self.l)
        end = nm(2 * kit.rule("Cnt_c") + kit.rule("Cnt_a"))
        if self.centroid == "ABBA":
            islands = [2 * self.fingers]
        else:
            islands = [2] * (self.fingers // 2)
        if self.dummies:
            islands += [self.dummies, self.dummies]
        gaps = (len(islands) - 1) * nm(kit.place("island_gap"))
        return sum(end + n * pitch for n in islands) + gaps

    def netlist(self):
        # dummies stay last, where recorded_dummies() reads them
        if self.kind == "stacked":
            recorded = (f"kind {self.kind}, w {self.w:g}, wp {self.wp:g}, l {self.l:g}, fingers {self.fingers}, "
                        f"{self.centroid}, gap {self.gap:g}, dummies {self.dummies}")
        else:
            recorded = (f"kind {self.kind}, w {self.w:g}, l {self.l:g}, fingers {self.fingers}, "
                        f"{self.centroid}, dummies {self.dummies}")
        lines = [f"* {self.name}: written by alops from its parameters ({recorded})",
                 f".SUBCKT {self.name} {' '.join(self.ports)}"]
        length = self.row_length()
        taps = 0
        for device in self.devices:
            model = kit.DEVICES[device]["model"]
            letter = device[0].upper() if self.kind == "stacked" else ""
            nets = self.nets(device)
            bulk = "sub!" if device == "nmos" else "well"
            size = f"w={units.length_text(nm(self.width(device)))} l={units.length_text(nm(self.l))} ng=1 m=1"
            for side in "AB":
                for finger in range(1, self.fingers + 1):
                    lines.append(f"M{letter}{side}{finger} {nets['D' + side]} {nets['G' + side]} "
                                 f"{nets['S']} {bulk} {model} {size}")
            rail = nets["rail"]
            for dummy in range(1, 2 * self.dummies * self.rows + 1):
                lines.append(f"M{letter}X{dummy} {rail} {rail} {rail} {bulk} {model} {size}")
            tap = kit.DEVICES[device]["tap"]
            height = nm(kit.tap_height(device))
            area = units.area_text(length * height)
            perimeter = units.length_text(2 * (length + height))
            for _ in range(self.rows):
                taps += 1
                lines.append(f"R{taps} {rail} {bulk} {tap} A={area} P={perimeter}")
        lines.append(".ENDS")
        return "\n".join(lines) + "\n"


def recorded_dummies(gds):
    """The dummies asked for when a GDS was drawn, from the first line of the netlist beside it."""
    netlist = Path(gds).with_suffix(".spice")
    try:
        first = netlist.read_text().split("\n", 1)[0]
    except OSError:
        raise selfcheck.InputError(f"no netlist {netlist} beside the GDS to read its dummies from; "
                                   f"give --dummies") from None
    except UnicodeDecodeError:
        raise selfcheck.InputError(f"the netlist {netlist} is not text; give --dummies") from None
    found = re.search(r"\bdummies (\d+)\)", first)
    if not found:
        raise selfcheck.InputError(f"the first line of {netlist} records no dummies; give --dummies")
    return int(found.group(1))
