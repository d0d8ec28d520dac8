import re
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

from alops import kit
from alops.prim import common, selfcheck, units
from alops.prim.common import ParamError
from alops.prim.drawn import Drawn
from alops.prim.klayout import rows
from alops.prim.units import nm

KINDS = ("nmos", "pmos")
OUTPUTS_MAX = 8
UNITS_MAX = 50
DUMMIES_MAX = 10
EXAMPLE = "such as 1:4 or 1:4:2, the reference first"


def outputs(count):
    return [f"OUT{k}" for k in range(1, count + 1)]


def ports(count):
    return ["REF", *outputs(count), "S", "B"]


def plan(count):
    """The self-check's view of a mirror of count outputs: every output shares its centroid
    with the reference, and the units are told apart by drain, since every gate is REF."""
    return selfcheck.Plan("mirror", ports(count), [("REF", output) for output in outputs(count)],
                          {"nmos": "B", "pmos": "B"}, source="S")


# widest first, so that a cell is judged against all of its outputs
PLANS = [plan(count) for count in range(OUTPUTS_MAX, 0, -1)]


def ratio_counts(value):
    """The unit counts of a ratio such as '1:4:2', the reference first."""
    text = value.strip() if isinstance(value, str) else None
    parts = [part.strip() for part in text.split(":")] if text else []
    if not parts or not all(re.fullmatch(r"\d+", part) and int(part) > 0 for part in parts):
        raise ParamError("ratio", f"{value!r} is not a ratio of whole numbers from 1 ({EXAMPLE})")
    result = [int(part) for part in parts]
    if len(result) < 2:
        raise ParamError("ratio", f"{value!r} has no output: give the reference and 1 to {OUTPUTS_MAX} "
                                  f"outputs ({EXAMPLE})")
    if len(result) - 1 > OUTPUTS_MAX:
        raise ParamError("ratio", f"{value!r} has {len(result) - 1} outputs, at most {OUTPUTS_MAX}")
    if sum(result) > UNITS_MAX:
        raise ParamError("ratio", f"{value!r} makes {sum(result)} units in the row, at most {UNITS_MAX}")
    odd = [count for count in result if count % 2]
    if len(odd) > 1:
        listed = ", ".join(map(str, odd[:-1])) + f" and {odd[-1]}"
        raise ParamError("ratio", f"{value!r} has {len(odd)} odd counts ({listed}), but a common-centroid "
                                  f"row can centre only one: make the others even")
    return result


def placement(names, counts):
    """Units left to right: half of each count spread evenly through the left half, the unit
    of the odd count in the centre, and the right half mirroring the left."""
    slots = []
    for index, (name, count) in enumerate(zip(names, counts)):
        share = count // 2
        slots += [(Fraction(2 * k + 1, 2 * share), index, name) for k in range(share)]
    left = [name for *_, name in sorted(slots)]
    centre = [name for name, count in zip(names, counts) if count % 2]
    return left + centre + left[::-1]


@dataclass
class Mirror(Drawn):
    generator = "mirror_gen.py"

    ratio: str = "1:2"
    kind: str = "nmos"
    w: float = 2.0
    l: float = 1.0
    dummies: int = 1
    name: str = "mirror"
    out: Path = field(default=Path("build/prim"))
    drawn: bool = field(default=False, init=False, repr=False, compare=False)

    def __post_init__(self):
        self.counts = ratio_counts(self.ratio)
        self.ratio = ":".join(map(str, self.counts))
        self.kind = common.choice("kind", self.kind, KINDS)
        limit = kit.limits(self.kind)
        self.w = common.length("w", self.w, limit["minW"], limit["maxW"], "per finger")
        self.l = common.length("l", self.l, limit["minL"], limit["maxL"], f"for {self.kind}")
        self.dummies = common.count("dummies", self.dummies, 0, DUMMIES_MAX, "per row end")
        self.name = common.cell_name(self.name)
        self.out = common.out_dir(self.out)

    @property
    def drains(self):
        """The drain net of the reference and of each output."""
        return ["REF", *outputs(len(self.counts) - 1)]

    @property
    def ports(self):
        return ports(len(self.counts) - 1)

    @property
    def plan(self):
        return plan(len(self.counts) - 1)

    def order(self):
        """The drain net of each unit, left to right."""
        return placement(self.drains, self.counts)

    @property
    def params(self):
        return {"kind": self.kind, "w": self.w, "l": self.l, "dummies": self.dummies, "name": self.name,
                "drains": self.drains, "order": self.order()}

    def row(self):
        """The row as the generator lays it out, measured without drawing."""
        wiring = rows.shared_gate("REF", self.drains, "S", "B")
        sequence = ["X"] * self.dummies + self.order() + ["X"] * self.dummies
        return rows.Row(None, self.kind, wiring, rows.symmetric(sequence, wiring.units), self.w, self.l, 0, False)

    def netlist(self):
        lines = [f"* {self.name}: written by alops from its parameters "
                 f"(kind {self.kind}, ratio {self.ratio}, w {self.w:g}, l {self.l:g}, dummies {self.dummies})",
                 f".SUBCKT {self.name} {' '.join(self.ports)}"]
        size = f"w={units.length_text(nm(self.w))} l={units.length_text(nm(self.l))} ng=1 m=1"
        model = kit.DEVICES[self.kind]["model"]
        bulk = "sub!" if self.kind == "nmos" else "well"
        for drain, count in zip(self.drains, self.counts):
            for unit in range(1, count + 1):
                lines.append(f"M{drain}_{unit} {drain} REF S {bulk} {model} {size}")
        for dummy in range(1, 2 * self.dummies + 1):
            lines.append(f"MX{dummy} B B B {bulk} {model} {size}")
        row = self.row()
        height = row.tap_height()
        area = units.area_text(row.length * height)
        perimeter = units.length_text(2 * (row.length + height))
        lines.append(f"R1 B {bulk} {kit.DEVICES[self.kind]['tap']} A={area} P={perimeter}")
        lines.append(".ENDS")
        return "\n".join(lines) + "\n"
