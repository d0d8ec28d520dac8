import re
from dataclasses import dataclass, field
from pathlib import Path

from alops import kit
from alops.prim import common, selfcheck, units
from alops.prim.common import ParamError
from alops.prim.drawn import Drawn
from alops.prim.pair import PLANS, recorded_dummies
from alops.prim.units import nm

TYPES = {
    # ring type: its tap device, the device that cannot sit inside it, and the bulk node it joins
    "psub": {"device": "nmos", "tap": "ptap1", "bulk": "sub!", "refused": None},
    "nwell": {"device": "pmos", "tap": "ntap1", "bulk": "well", "refused": "sg13_hv_nmos"},
}


@dataclass
class Enclosed:
    """The cell a ring goes around: its GDS and the netlist written beside it."""

    gds: Path
    name: str
    ports: list
    lines: list


def read_enclosed(path):
    gds = Path(path)
    if gds.is_dir():
        raise ParamError("around", f"{gds} is a folder, not the GDS of a cell drawn with its netlist beside it")
    try:
        selfcheck.present(gds)
    except selfcheck.InputError as error:
        raise ParamError("around", str(error)) from None
    netlist = gds.with_suffix(".spice")
    try:
        lines = netlist.read_text().splitlines()
    except (OSError, UnicodeDecodeError):
        raise ParamError("around", f"no readable netlist {netlist} beside {gds}") from None
    heads = [line.split() for line in lines if line.upper().startswith(".SUBCKT")]
    ends = [line for line in lines if line.strip().upper() == ".ENDS"]
    if len(heads) != 1 or len(heads[0]) < 3 or len(ends) != 1:
        raise ParamError("around", f"{netlist} does not hold exactly one .SUBCKT with its ports and .ENDS")
    try:
        layout, top = selfcheck.read(gds)
        layout_top = top.name
    except selfcheck.InputError as error:
        raise ParamError("around", str(error)) from None
    name = heads[0][1]
    if layout_top != name:
        raise ParamError("around", f"the top cell of {gds} is {layout_top}, but {netlist} holds {name}")
    return Enclosed(gds, name, heads[0][2:], lines)


def lattice(length, width, pitch):
    """The first contact centre from the ring's outer edge, so that the contacts across its
    width sit on the pitch, and the contact count along a side of the given length."""
    across = (width - nm(2 * kit.rule("Cnt_c") + kit.rule("Cnt_a"))) // pitch
    first = (width - across * pitch) // 2
    return first, (length - 2 * first) // pitch + 1


def geometry(core, device):
    """Outer and inner box of a ring around core, in nm, grown so that its contacts fall on
    one pitch all round."""
    width = nm(kit.rule(f"{kit.DEVICES[device]['tap']}_minLW"))
    pitch = nm(kit.rule("Cnt_a") + kit.rule("Cnt_b"))
    gap = nm(kit.place("ring_gap"))
    step = nm(kit.grid())
    inner = [core[0] - gap, core[1] - gap, core[2] + gap, core[3] + gap]
    counts = []
    for axis in (0, 1):
        length = inner[axis + 2] - inner[axis] + 2 * width
        first, count = lattice(length, width, pitch)
        extra = (count - 1) * pitch + 2 * first - length
        if extra < 0:
            count += 1
            extra += pitch
        low = extra // 2 // step * step
        inner[axis] -= low
        inner[axis + 2] += extra - low
        counts.append(count)
    outer = [inner[0] - width, inner[1] - width, inner[2] + width, inner[3] + width]
    return {"outer": outer, "inner": inner, "first": first, "pitch": pitch, "count": counts}


def tap_size(ring):
    """Area in nm2 and perimeter in nm of a ring's diffusion."""
    outer, inner = ring["outer"], ring["inner"]
    sides = [outer[2] - outer[0], outer[3] - outer[1], inner[2] - inner[0], inner[3] - inner[1]]
    return sides[0] * sides[1] - sides[2] * sides[3], 2 * sum(sides)


@dataclass
class Ring(Drawn):
    generator = "ring_gen.py"

    type: str = "psub"
    around: object = "build/prim/pair.gds"
    name: str = "ring"
    out: Path = field(default=Path("build/prim"))
    drawn: bool = field(default=False, init=False, repr=False, compare=False)

    def __post_init__(self):
        self.type = common.choice("type", self.type, list(TYPES))
        self.name = common.cell_name(self.name)
        self.out = common.out_dir(self.out)
        if not isinstance(self.around, (str, Path)):
            self.inner = self.around
            self.around = Path(self.inner.out) / f"{self.inner.name}.gds"
        else:
            self.inner = None
            self.enclosed()
        if Path(self.around).resolve() == (self.out / f"{self.name}.gds").resolve():
            raise ParamError("name", f"{self.name} would overwrite the enclosed cell {self.around}")

    def enclosed(self):
        enclosed = read_enclosed(self.around)
        spec = TYPES[self.type]
        if spec["refused"] and any(spec["refused"] in line.split() for line in enclosed.lines):
            raise ParamError("type", f"an {self.type} ring cannot enclose {enclosed.name}, "
                                     f"which holds {spec['refused']} devices")
        self.port(enclosed)
        return enclosed

    def port(self, enclosed):
        """The port that the ring takes over: the one the enclosed cell taps to the bulk."""
        spec = TYPES[self.type]
        taps = {tuple(fields[1:3]) for line in enclosed.lines
                if len(fields := line.split()) > 3 and fields[0][0] in "Rr" and fields[3] == spec["tap"]}
        nodes = {node for node, bulk in taps if bulk == spec["bulk"]}
        if len(nodes) != 1 or len(taps) != 1:
            raise ParamError("around", f"{enclosed.name} has no single port tapped by {spec['tap']} "
                                       f"to {spec['bulk']} for a {self.type} ring to take over")
        node, = nodes
        if node not in enclosed.ports:
            raise ParamError("around", f"{enclosed.name} taps {node} to {spec['bulk']}, which is no port")
        return node

    @property
    def ports(self):
        return self.enclosed().ports

    def geometry(self):
        layout, top = selfcheck.read(self.around)
        box = top.bbox()
        return geometry([box.left, box.bottom, box.right, box.top], TYPES[self.type]["device"])

    def netlist(self):
        """The enclosed netlist under the ring's name. A psub ring joins the substrate to the
        port it takes over; an nwell ring is one more ntap1 of the enclosed well, because the
        kit's LVS deck counts every ntap in a tapped NWell as part of that tap."""
        enclosed = self.enclosed()
        spec = TYPES[self.type]
        port = self.port(enclosed)
        # the enclosed cell's parameters stay on the first line, where alops check reads them
        recorded = re.search(r"\([^()]*\)\s*$", enclosed.lines[0]) if enclosed.lines else None
        lines = [f"* {self.name}: written by alops, a {self.type} ring around {enclosed.name} "
                 f"taking over {port}" + (f" {recorded.group(0).strip()}" if recorded else "")]
        bulk = re.compile(rf"(?<!\S){re.escape(spec['bulk'])}(?!\S)")
        for line in enclosed.lines:
            if line.startswith("*"):
                continue
            if line.upper().startswith(".SUBCKT"):
                line = f".SUBCKT {self.name} {' '.join(enclosed.ports)}"
            if line.strip().upper() == ".ENDS" and self.type == "nwell":
                area, perimeter = tap_size(self.geometry())
                lines.append(f"RRING {port} {spec['bulk']} {spec['tap']} A={units.area_text(area)} "
                             f"P={units.length_text(perimeter)}")
            if self.type == "psub":
                line = bulk.sub(port, line)
            lines.append(line)
        return "\n".join(lines) + "\n"

    @property
    def params(self):
        enclosed = self.enclosed()
        return {"type": self.type, "name": self.name, "around": str(Path(self.around).resolve()),
                "port": self.port(enclosed), **self.geometry()}

    def prepare(self):
        """Draw the enclosed primitive first when the ring goes around one not drawn yet."""
        if self.inner is not None and not getattr(self.inner, "drawn", False):
            self.inner.build()
            self.enclosed()

    def spice(self):
        self.prepare()
        return super().spice()

    def gds(self):
        self.prepare()
        return super().gds()

    def check(self, plans=None):
        """The self-check of the ring's GDS with its ring item, drawn first unless this object has
        drawn it; plans default to the enclosed primitive's, or a pair's for a GDS."""
        if not self.drawn:
            self.gds()
        if plans is None:
            plans = [self.inner.plan] if self.inner is not None else [PLANS["stacked"], PLANS["nmos"]]
        if self.inner is not None:
            dummies = self.inner.dummies
        else:
            dummies = recorded_dummies(self.around)
        return selfcheck.check(self.out / f"{self.name}.gds", plans, dummies, ring=True)

    def build(self):
        self.prepare()
        return super().build()


def recorded_ring(gds):
    """True when the netlist beside a GDS records a ring, None when it records another cell of
    alops or there is no netlist. A netlist whose first line records neither fails, because the
    ring of a cell it was written for would go unjudged."""
    netlist = Path(gds).with_suffix(".spice")
    if not netlist.exists():
        return None
    try:
        first = netlist.read_text().split("\n", 1)[0]
    except (OSError, UnicodeDecodeError):
        first = ""
    if re.match(r"\* \S+: written by alops, an? (psub|nwell) ring around \S+", first):
        return True
    if re.match(r"\* \S+: written by alops from its parameters \(", first):
        return None
    raise selfcheck.InputError(f"the first line of {netlist} records no cell written by alops, so "
                               f"whether {Path(gds).name} is a ring cell is not known")
