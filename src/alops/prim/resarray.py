import math
import re
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

from alops import kit
from alops.prim import common, selfcheck, units
from alops.prim.common import BuildError, ParamError
from alops.prim.drawn import Drawn
from alops.prim.units import nm

# M is mega here, and a lower case m, which SPICE reads as milli, is refused
SCALES = {"": 1, "k": 10**3, "K": 10**3, "M": 10**6, "meg": 10**6, "MEG": 10**6, "Meg": 10**6}
VALUE = re.compile(r"(\d+(\.\d*)?|\.\d+)([eE][+-]?\d+)?(k|K|M|meg|MEG|Meg)?")
EXAMPLE = "such as 1.05M, 1.05meg, 50k or 50000"
COUNT_MAX = 8
DUMMIES_MAX = 10
WIDTH_MAX = 10.0
SEGMENT_MAX = 200.0
ROW_MAX = 400
DUMMY = "X"

# metal1 joins and stubs, their levels, the metal2 port tracks and the tap below them, in um
WIRE = 0.30
LEVEL_PITCH = 0.60
TRACK_PITCH = 0.60
TRACK_GAP = 0.60
TAP_GAP = 0.60
MARGIN = 0.50


def resistance(param, value):
    """A resistance in ohm, exactly: 1.05M and 1.05meg are both 1.05 MOhm."""
    if isinstance(value, bool):
        raise ParamError(param, f"{value!r} is not a resistance ({EXAMPLE})")
    if isinstance(value, (int, float)):
        if not math.isfinite(value):
            raise ParamError(param, f"{value!r} is not a resistance ({EXAMPLE})")
        result = Fraction(value)
    else:
        match = VALUE.fullmatch(value.strip()) if isinstance(value, str) else None
        if not match:
            raise ParamError(param, f"{value!r} is not a resistance ({EXAMPLE})")
        number = Fraction(match.group(1)) * Fraction(10) ** int((match.group(3) or "e0")[1:])
        result = number * SCALES[match.group(4) or ""]
    if result <= 0:
        raise ParamError(param, f"{value!r} is not above zero")
    return result


def ohms_text(value):
    value = float(value)
    for scale, suffix in ((1e6, "M"), (1e3, "k")):
        if value >= scale:
            return f"{value / scale:g}{suffix}"
    return f"{value:g}"


def body_length(r_ohm, w, n):
    """Body length in um of each of n equal segments that add up to r_ohm, on the grid."""
    exact = kit.rppd_length(float(r_ohm) / n, w)
    step = kit.grid()
    return round(round(exact / step) * step, 6)


def string_segments(r_ohm, w, segment, count):
    """The segment count n and body length in um of each string: the fewest segments, an even
    number so that every string starts and ends at the bottom heads, whose length is at most
    segment. A single string takes an even count too. The block writer writes the schematic's
    strings from the same call."""
    if isinstance(count, bool) or not isinstance(count, int) or not 1 <= count <= COUNT_MAX:
        raise ParamError("count", f"{count!r} is outside 1 to {COUNT_MAX} strings")
    shortest = kit.quantity("rppd_minL") * 1e6
    n = 2
    single = kit.rppd_resistance(w, segment)
    if float(r_ohm) > 2 * single:
        n = 2 * math.ceil(float(r_ohm) / single / 2)
    while body_length(r_ohm, w, n) > segment:
        n += 2
    # rounding to the grid may leave a count one step short of the fewest
    while n > 2 and body_length(r_ohm, w, n - 2) <= segment:
        n -= 2
    length = body_length(r_ohm, w, n)
    if length < shortest:
        raise ParamError("r", unreachable(r_ohm, w, segment, n))
    return n, length


def reach(w, segment, n):
    """The least and greatest resistance that n segments draw at width w, their bodies from the
    PCell's shortest to segment after the rounding to the grid."""
    step = kit.grid()
    shortest = kit.quantity("rppd_minL") * 1e6
    longest = math.floor(segment / step + 1e-9) * step
    return n * kit.rppd_resistance(w, shortest - step / 2), n * kit.rppd_resistance(w, longest + step / 2)


def unreachable(r_ohm, w, segment, n):
    """Why no even count of segments draws r_ohm, when n segments would be shorter than the
    PCell allows: under the least of two, or in the gap between n - 2 and n segments."""
    shortest = kit.quantity("rppd_minL") * 1e6
    least, _ = reach(w, segment, 2)
    if n == 2 or float(r_ohm) < least:
        return (f"{ohms_text(r_ohm)} ohm is under the {least:.1f} ohm of two segments of the rppd PCell's "
                f"shortest body ({shortest:g} um, to the {kit.grid():g} um grid) at w {w:g}")
    _, below = reach(w, segment, n - 2)
    above, _ = reach(w, segment, n)
    return (f"{ohms_text(r_ohm)} ohm falls between the {below:.1f} ohm of {n - 2} segments of at most "
            f"{segment:g} um and the {above:.1f} ohm of {n} segments of the shortest body ({shortest:g} um) "
            f"at w {w:g}: a segment of {body_length(r_ohm, w, n - 2):g} um draws it")


def order(count, n):
    """The string of every segment, left to right: one string in a row, or the strings in the
    mirrored order A B B A A B B A, so that all share one centroid."""
    if count == 1:
        return [0] * n
    block = list(range(count)) + list(range(count - 1, -1, -1))
    return block * (n // 2)


def joins(sequence):
    """The metal1 joins of a row of segments, each string's segments in series: (side, left,
    right, level), the first join of a string at the top and then alternating. Levels count out
    from the heads, the inner of two nested joins nearest. Joins that would cross, or a join
    over a port end at the bottom, stop the build."""
    found = []
    strings = sorted(set(sequence) - {DUMMY})
    ends = []
    for string in strings:
        places = [index for index, name in enumerate(sequence) if name == string]
        ends += [places[0], places[-1]]
        for k, (a, b) in enumerate(zip(places, places[1:])):
            found.append(("top" if k % 2 == 0 else "bottom", a, b))
    for side, a, b in found:
        for other, c, d in found:
            if other == side and a < c < b < d:
                raise BuildError(f"the joins of segments {a} to {b} and {c} to {d} cross on the {side} side")
        if side == "bottom":
            for end in ends:
                if a < end < b:
                    raise BuildError(f"the bottom join of segments {a} to {b} crosses the port at segment {end}")
    levels = {}
    for side, a, b in sorted(found, key=lambda join: join[2] - join[1]):
        inner = [levels[(side, c, d)] for other, c, d in found
                 if other == side and a <= c and d <= b and (c, d) != (a, b) and (side, c, d) in levels]
        levels[(side, a, b)] = 1 + max(inner, default=0)
    return [(side, a, b, levels[(side, a, b)]) for side, a, b in found]


def ports(count):
    return [name for k in range(1, count + 1) for name in (f"P{k}", f"N{k}")] + ["SUB"]


def plan(count):
    """The self-check's view of an array of count strings, each from Pk to Nk."""
    strings = [(f"P{k}", f"N{k}") for k in range(1, count + 1)]
    return selfcheck.Plan("resarray", ports(count), strings, {}, dummy="SUB")


# widest first, so that a cell is judged against all of its strings
PLANS = [plan(count) for count in range(COUNT_MAX, 0, -1)]


@dataclass
class ResArray(Drawn):
    generator = "resarray_gen.py"

    r: str = "1.05M"
    count: int = 2
    w: float = 0.5
    segment: float = 45.0
    dummies: int = 1
    name: str = "resarray"
    out: Path = field(default=Path("build/prim"))
    drawn: bool = field(default=False, init=False, repr=False, compare=False)

    def __post_init__(self):
        self.ohms = resistance("r", self.r)
        self.r = self.r.strip() if isinstance(self.r, str) else ohms_text(self.ohms)
        self.count = common.count("count", self.count, 1, COUNT_MAX, "strings")
        least = kit.quantity("rppd_minW") * 1e6
        shortest = kit.quantity("rppd_minL") * 1e6
        self.w = common.length("w", self.w, least, WIDTH_MAX)
        self.segment = common.length("segment", self.segment, shortest, SEGMENT_MAX, grid=False)
        self.dummies = common.count("dummies", self.dummies, 0, DUMMIES_MAX, "per row end")
        self.name = common.cell_name(self.name)
        self.n, self.length = string_segments(self.ohms, self.w, self.segment, self.count)
        total = self.count * self.n + 2 * self.dummies
        if total > ROW_MAX:
            raise ParamError("r", f"{ohms_text(self.ohms)} ohm takes {self.n} segments of {self.length:g} um a "
                                  f"string, {total} in the row with the dummies, at most {ROW_MAX}")
        self.out = common.out_dir(self.out)

    def segments(self):
        return self.n, self.length

    @property
    def ports(self):
        return ports(self.count)

    @property
    def plan(self):
        return plan(self.count)

    def sequence(self):
        """The string index of every segment left to right, DUMMY at the row ends."""
        return [DUMMY] * self.dummies + order(self.count, self.n) + [DUMMY] * self.dummies

    @property
    def pitch(self):
        """Body to body in nm: the rppd PCell's own space between the stripes of a bent resistor."""
        return nm(self.w) + nm(kit.quantity("rppd_minPS") * 1e6)

    def tap(self):
        """x and width in nm of the ptap strip under the row."""
        row = len(self.sequence()) * self.pitch - self.pitch + nm(self.w)
        return -nm(MARGIN), row + 2 * nm(MARGIN)

    @property
    def params(self):
        sequence = self.sequence()
        tracks = {}
        for k in range(self.count):
            places = [index for index, name in enumerate(sequence) if name == k]
            tracks[f"P{k + 1}"] = places[0]
            tracks[f"N{k + 1}"] = places[-1]
        left, width = self.tap()
        return {"name": self.name, "w": nm(self.w), "l": nm(self.length), "pitch": self.pitch,
                "sequence": sequence, "joins": joins(sequence),
                "ports": [[port, tracks[port]] for port in self.ports[:-1]],
                "wire": nm(WIRE), "level_pitch": nm(LEVEL_PITCH), "track_pitch": nm(TRACK_PITCH),
                "track_gap": nm(TRACK_GAP), "tap_gap": nm(TAP_GAP), "tap": [left, width],
                "tap_height": nm(kit.rule("ptap1_minLW"))}

    def netlist(self):
        sequence = self.sequence()
        size = f"w={units.length_text(nm(self.w))} l={units.length_text(nm(self.length))}"
        lines = [f"* {self.name}: written by alops from its parameters (r {self.r}, count {self.count}, "
                 f"w {self.w:g}, segment {self.segment:g}, dummies {self.dummies})",
                 f"* {self.n} rppd segments of {self.length:g} um a string, "
                 f"{kit.rppd_resistance(self.w, self.length):.1f} ohm a segment at typ",
                 f".SUBCKT {self.name} {' '.join(self.ports)}"]
        for k in range(self.count):
            nets = [f"P{k + 1}"] + [f"S{k + 1}_{j}" for j in range(1, self.n)] + [f"N{k + 1}"]
            for j in range(self.n):
                lines.append(f"R{k + 1}_{j + 1} {nets[j]} {nets[j + 1]} sub! rppd {size}")
        for dummy in range(1, sequence.count(DUMMY) + 1):
            lines.append(f"RX{dummy} SUB SUB sub! rppd {size}")
        _, width = self.tap()
        height = nm(kit.rule("ptap1_minLW"))
        lines.append(f"RT SUB sub! ptap1 A={units.area_text(width * height)} "
                     f"P={units.length_text(2 * (width + height))}")
        lines.append(".ENDS")
        return "\n".join(lines) + "\n"
