import math
import re
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

from alops import kit
from alops.prim import common, selfcheck, units
from alops.prim.common import ParamError
from alops.prim.drawn import Drawn

PREFIXES = {"f": Fraction(1, 10**15), "p": Fraction(1, 10**12), "n": Fraction(1, 10**9)}
VALUE = re.compile(r"(\d+(\.\d*)?|\.\d+)([eE][+-]?\d+)?([fpn])F?")
UNITS_MAX = 400
PORTS = ["PLUS", "MINUS"]
DUMMY = "MINUS"


def capacitance(param, value):
    """A capacitance such as '5p', '250f' or '0.25pF', exactly, in farads."""
    match = VALUE.fullmatch(value.strip()) if isinstance(value, str) else None
    if not match:
        raise ParamError(param, f"{value!r} is not a capacitance with its unit (such as 5p or 250f)")
    number = Fraction(match.group(1)) * Fraction(10) ** int((match.group(3) or "e0")[1:])
    result = number * PREFIXES[match.group(4)]
    if result <= 0:
        raise ParamError(param, f"{value!r} is not above zero")
    return result


def farads_text(value):
    return f"{float(value) * 1e12:g}p"


def strip_span(count):
    """Top plate that a unit needs under the TopVia2 cuts of count TopMetal2 strips side by side."""
    return round((count - 1) * (kit.rule("TM2_a") + kit.rule("TM2_b")) + kit.rule("TV2_a")
                 + 2 * kit.rule("TV2_c"), 6)


def unit_gap(side, count):
    """Space between the MIM of two units: the generators' own, or more where the count strips of
    each column, or the top plates' TM1_b, need a wider pitch."""
    strips = count * (kit.rule("TM2_a") + kit.rule("TM2_b"))
    plates = kit.cmim_plate(side) + kit.rule("TM1_b")
    return max(kit.place("mim_gap"), round(max(strips, plates) - side, 6))


def plan(count):
    """The self-check's view of an array of count capacitors."""
    plus = ["PLUS", "PLUS2"][:count]
    return selfcheck.Plan("caparray", [*plus, "MINUS"], [(name, None) for name in plus], {}, dummy=DUMMY)


PLANS = [plan(2), plan(1)]


def grid(counts, centroid):
    """Rows and columns of the active units, the fewest units with the dummy ring counted and
    then the squarest: with a centroid every capacitor takes cells in pairs about the centre,
    so at most one count may be odd, and it takes the centre cell. Without an odd count the
    centre cell of an odd grid would be a dummy walled in by capacitors, whose top plate no
    TopMetal1 bridge could reach, so such a grid is not used."""
    total = sum(counts)
    odd = [count for count in counts if count % 2]
    best = None
    for rows in range(1, total + 1):
        columns = math.ceil(total / rows)
        if rows > columns:
            break
        for r, c in ((rows, columns), (rows, columns + 1)):
            if centroid and odd and (r % 2 == 0 or c % 2 == 0):
                continue
            if centroid and not odd and r % 2 and c % 2:
                continue
            if r * c < total:
                continue
            key = ((r + 2) * (c + 2), c - r)
            if best is None or key < best[0]:
                best = (key, r, c)
    if best is None:
        return None
    return best[1], best[2]


def placement(names, counts, centroid):
    """The capacitor of each cell of the active grid, row by row from the bottom, or DUMMY."""
    rows, columns = grid(counts, centroid)
    cells = [[DUMMY] * columns for _ in range(rows)]
    order = [(r, c) for r in range(rows) for c in range(columns)]
    if not centroid:
        flat = [name for name, count in zip(names, counts) for _ in range(count)]
        for (r, c), name in zip(order, flat):
            cells[r][c] = name
        return cells

    # pairs of cells about the centre, innermost first; the odd capacitor takes the centre
    centre = ((rows - 1) / 2, (columns - 1) / 2)
    pairs = []
    for r, c in order:
        mate = (rows - 1 - r, columns - 1 - c)
        if (r, c) < mate:
            pairs.append(((r, c), mate))
    pairs.sort(key=lambda pair: ((pair[0][0] - centre[0]) ** 2 + (pair[0][1] - centre[1]) ** 2,
                                 pair[0]))
    for name, count in zip(names, counts):
        if count % 2:
            cells[rows // 2][columns // 2] = name

    # spread the capacitors through the pairs, each taking its share in turn
    wanted = {name: count // 2 for name, count in zip(names, counts)}
    given = {name: 0 for name in names}
    for pair in pairs[:sum(wanted.values())]:
        name = min((name for name in names if given[name] < wanted[name]),
                   key=lambda name: (Fraction(given[name], wanted[name]), names.index(name)))
        given[name] += 1
        for r, c in pair:
            cells[r][c] = name
    return cells


@dataclass
class CapArray(Drawn):
    generator = "caparray_gen.py"

    c: str = "5p"
    unit: str = "0.25p"
    centroid: bool = False
    c2: str | None = None
    name: str = "caparray"
    out: Path = field(default=Path("build/prim"))
    drawn: bool = field(default=False, init=False, repr=False, compare=False)
    dummies: int = field(default=1, init=False, repr=False)

    def __post_init__(self):
        total = capacitance("c", self.c)
        unit = capacitance("unit", self.unit)
        second = None if self.c2 is None else capacitance("c2", self.c2)
        if not isinstance(self.centroid, bool):
            raise ParamError("centroid", f"{self.centroid!r} is not true or false")
        self.name = common.cell_name(self.name)

        # the unit first: its square must lie within the PCell's sides and the deck's MIM.g area
        side, real = kit.cmim_size(float(unit))
        limits = kit.cmim_limits()
        largest = min(limits["max"], math.sqrt(kit.rule("Mim_g")))
        low, high = kit.quantity("cmim_minC"), kit.quantity("cmim_maxC")
        if not low <= float(unit) <= high:
            raise ParamError("unit", f"{farads_text(unit)} is outside the cmim PCell's "
                                     f"{farads_text(Fraction(low))} to {farads_text(Fraction(high))}")
        if not limits["min"] <= side <= largest:
            raise ParamError("unit", f"{farads_text(unit)} needs a {side:g} um square, outside the "
                                     f"cmim sides of {limits['min']:g} to {largest:g} um")

        self.counts = []
        for param, value in (("c", total), ("c2", second)):
            if value is None:
                continue
            count = value / unit
            if count.denominator != 1:
                raise ParamError(param, f"{farads_text(value)} is {float(count):g} units of "
                                        f"{farads_text(unit)}, not a whole number")
            self.counts.append(int(count))
        if sum(self.counts) > UNITS_MAX:
            raise ParamError("c", f"{sum(self.counts)} units of {farads_text(unit)}, at most {UNITS_MAX}")
        needed = strip_span(len(self.counts))
        if kit.cmim_plate(side) < needed:
            smallest = kit.cmim_side_for_plate(needed)
            least = Fraction(math.ceil(kit.cmim_capacitance(smallest, smallest) * 1e16), 10**16)
            what = "the strips of two capacitors need" if len(self.counts) == 2 else "a TopVia2 on the top plate needs"
            raise ParamError("unit", f"{farads_text(unit)} is a {side:g} um square, and {what} units of "
                                     f"at least {smallest:g} um ({farads_text(least)})")
        if self.centroid and sum(count % 2 for count in self.counts) > 1:
            raise ParamError("c2", f"counts {' and '.join(map(str, self.counts))} are both odd, and a "
                                   f"common-centroid array can centre only one")

        self.side = side
        self.unit_farads = real
        self.total = total
        self.second = second
        self.out = common.out_dir(self.out)

    @property
    def names(self):
        return ["PLUS", "PLUS2"][:len(self.counts)]

    @property
    def ports(self):
        return [*self.names, "MINUS"]

    @property
    def plan(self):
        return plan(len(self.counts)) if self.centroid else selfcheck.Plan(
            "caparray", self.ports, [], {}, dummy=DUMMY)

    def cells(self):
        """The active grid with its ring of dummies, row by row from the bottom."""
        inner = placement(self.names, self.counts, self.centroid)
        columns = len(inner[0]) + 2
        ring = [DUMMY] * columns
        return [ring] + [[DUMMY, *row, DUMMY] for row in inner] + [ring]

    @property
    def params(self):
        return {"name": self.name, "side": self.side, "gap": unit_gap(self.side, len(self.counts)),
                "cells": self.cells()}

    def netlist(self):
        size = f"w={units.length_text(units.nm(self.side))} l={units.length_text(units.nm(self.side))}"
        recorded = (f"c {self.c}, unit {self.unit}" + (f", c2 {self.c2}" if self.c2 else "")
                    + (", centroid" if self.centroid else ""))
        lines = [f"* {self.name}: written by alops from its parameters ({recorded}, dummies 1)",
                 f".SUBCKT {self.name} {' '.join(self.ports)}"]
        found = {name: 0 for name in [*self.names, DUMMY]}
        for row in self.cells():
            for name in row:
                found[name] += 1
                letter = "X" if name == DUMMY else name.removeprefix("PLUS") or "1"
                lines.append(f"C{letter}_{found[name]} {name} MINUS cap_cmim {size}")
        lines.append(".ENDS")
        return "\n".join(lines) + "\n"
