import re
import subprocess
import tomllib
from fractions import Fraction
from pathlib import Path

import pytest

from alops import kit
from alops.prim import caparray, selfcheck, units
from alops.prim.caparray import CapArray
from alops.prim.common import ParamError
from cases.caparray_layouts import draw

ROOT = Path(__file__).resolve().parents[1]

# cap_cmim at tt, from cornerCAP.lib and capacitors_mod.lib: CJ 1.5 fF/um2, CJSW 0.04 fF/um
AREA, PERIMETER = 1.5e-15, 40e-18


def hand(w, l):
    return AREA * w * l + PERIMETER * 2 * (w + l)


@pytest.mark.parametrize("text, farads", [("5p", Fraction(5, 10**12)), ("250f", Fraction(1, 4 * 10**12)),
                                          ("0.25pF", Fraction(1, 4 * 10**12)), ("2.5e-1p", Fraction(1, 4 * 10**12))])
def test_capacitance_read_exactly(text, farads):
    assert caparray.capacitance("c", text) == farads


@pytest.mark.parametrize("text", ["5", "5q", "-5p", "", "0p", "p", "5 p"])
def test_garbled_capacitance_refused(text):
    with pytest.raises(ParamError, match="^c: "):
        caparray.capacitance("c", text)


def test_whole_units_only():
    with pytest.raises(ParamError, match="4.99 units of 1p, not a whole number"):
        CapArray(c="4.99p", unit="1p", out=Path("/tmp"))
    assert CapArray(c="5p", unit="0.25p", out=Path("/tmp")).counts == [20]


@pytest.mark.parametrize("unit, words", [("0.001p", "0.765 um square"), ("100p", "outside the cmim PCell"),
                                         ("8.4p", "outside the cmim PCell")])
def test_unit_outside_the_pcell_refused(unit, words):
    with pytest.raises(ParamError, match=words):
        CapArray(c=unit, unit=unit, out=Path("/tmp"))


@pytest.mark.parametrize("args, option", [
    (["--c", "5p", "--unit", "0.3p"], "--c"),
    (["--c", "5"], "--c"),
    (["--c", "5q"], "--c"),
    (["--c", "-5p"], "--c"),
    (["--unit", "0.001p"], "--unit"),
    (["--c", "500p"], "--c"),
    (["--c", "5.25p", "--c2", "0.25p", "--centroid"], "--c2"),
])
def test_cli_refuses_bad_input(alops, tmp_path, args, option):
    out = tmp_path / "out"
    run = alops("prim", "caparray", *args, "--out", out)
    assert run.returncode == 2
    assert run.stderr.startswith(f"alops: {option}:")
    assert len(run.stderr.strip().splitlines()) == 1
    assert not out.exists() or not any(out.iterdir())


def cards(netlist):
    found = {}
    for line in netlist.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("C"):
            found.setdefault((fields[1], fields[2]), []).append(fields)
    return found


def test_band_pass_pair_counts():
    array = CapArray(c="5p", c2="0.25p", unit="0.25p", centroid=True, out=Path("/tmp"))
    found = cards(array.netlist())
    # 20 C1 units and the C2 unit in a 3 by 7 core, and a ring of 2 * (5 + 9) - 4 dummies
    assert {key: len(value) for key, value in found.items()} == {
        ("PLUS", "MINUS"): 20, ("PLUS2", "MINUS"): 1, ("MINUS", "MINUS"): 24}
    cells = array.cells()
    assert cells[2][4] == "PLUS2"
    assert all(name == "MINUS" for name in cells[0] + cells[-1] + [row[0] for row in cells] + [row[-1] for row in cells])


def test_readme_array_against_hand_calculation():
    array = CapArray(c="5p", unit="0.25p", centroid=True, out=Path("/tmp"))
    found = cards(array.netlist())
    plus = found[("PLUS", "MINUS")]
    assert len(plus) == 20
    sizes = {(fields[4], fields[5]) for fields in plus}
    assert sizes == {("w=12.855u", "l=12.855u")}
    # 20 * (1.5 fF * 12.855^2 + 0.04 fF * 2 * 25.71) = 20 * 249.933 fF
    assert 20 * hand(12.855, 12.855) == pytest.approx(4998.67e-15, rel=1e-5)
    assert 20 * kit.cmim_capacitance(12.855, 12.855) == pytest.approx(20 * hand(12.855, 12.855), rel=1e-9)


def extracted_plus(path):
    """PLUS to MINUS capacitance of an extracted netlist: its cap_cmim devices from the hand
    formula and the wiring capacitance between the two nets."""
    total = 0.0
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[3] == "cap_cmim" and {fields[1], fields[2]} == {"PLUS", "MINUS"}:
            size = dict(re.findall(r"(\w)=([\d.]+)u", line))
            total += hand(float(size["w"]), float(size["l"]))
        elif fields and fields[0].startswith("C") and {fields[1], fields[2]} == {"PLUS", "MINUS"}:
            total += float(fields[3])
    return total


def test_readme_array_against_extraction(tmp_path):
    array = CapArray(c="5p", unit="0.25p", centroid=True, name="caparray_check", out=tmp_path)
    array.build()
    config = tmp_path / "check.toml"
    config.write_text(f'include = "signoff/rxchain.limits.toml"\nname = "caparray_check"\n\n[library]\n'
                      f'cells = ["caparray_check"]\nlayout = "{tmp_path}/{{cell}}.gds"\n'
                      f'schematic = "{tmp_path}/{{cell}}.spice"\n')
    run = subprocess.run(["signoff", "extract", str(config), "caparray_check"], cwd=ROOT,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    extracted = extracted_plus(ROOT / "build" / "extracted" / "caparray_check.spice")
    netlist = sum(kit.cmim_capacitance(12.855, 12.855) for _ in cards(array.netlist())[("PLUS", "MINUS")])
    assert extracted == pytest.approx(netlist, rel=0.02)
    assert extracted > netlist


PLAN = [caparray.plan(1)]


@pytest.mark.parametrize("inner", [["PLUS", "PLUS", "MINUS"], ["MINUS", "PLUS", "PLUS"]])
def test_lopsided_array_fails_either_way(tmp_path, inner):
    report = selfcheck.check(draw(tmp_path / "caps.gds", inner), PLAN, 1)
    # two units at columns 1 and 2 (or 2 and 3) of five, 20 um apart: half a pitch off
    assert report.item("centroid").figure == pytest.approx(10000)
    assert report.lines()[0].startswith("caps: centroid off by 10000 nm (PLUS against the array centre")


def test_balanced_array_passes(tmp_path):
    report = selfcheck.check(draw(tmp_path / "caps.gds", ["MINUS", "PLUS", "MINUS"]), PLAN, 1)
    assert report.ok, report.lines()
    assert report.item("dummies").figure == 12


def test_ring_unit_on_plus_fails(tmp_path):
    report = selfcheck.check(draw(tmp_path / "caps.gds", ["PLUS", "PLUS", "PLUS"], ring="PLUS"), PLAN, 1)
    assert report.item("dummies").message.startswith("dummy missing at the left side of the array")


def test_array_without_units_fails(tmp_path):
    path = draw(tmp_path / "caps.gds", ["MINUS", "PLUS", "MINUS"])
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(path))
    layout.clear_layer(layout.layer(36, 0))
    layout.write(str(path))
    assert "has no MIM unit" in selfcheck.check(path, PLAN, 1).lines()[0]


def test_readme_command_as_typed(alops, tmp_path):
    run = alops("prim", "caparray", "--c", "5p", "--unit", "0.25p", "--centroid", "--out", tmp_path)
    assert run.returncode == 0, run.stderr
    assert run.stdout.splitlines()[-1] == "caparray: self-check passed"
    run = alops("check", tmp_path / "caparray.gds")
    assert (run.returncode, run.stdout) == (0, "caparray: self-check passed\n")


CASES = ROOT / "tests" / "cases"
EXAMPLES = ROOT / "design" / "prim" / "examples.toml"


def test_two_flat_case_is_signed_off_as_an_example():
    case = tomllib.loads((CASES / "cap_two_flat.toml").read_text())
    assert list(case) == ["cap_two_flat"]
    assert tomllib.loads(EXAMPLES.read_text())["cap_two_flat"] == case["cap_two_flat"]


def layers(path):
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()

    def region(name):
        return db.Region(top.begin_shapes_rec(layout.layer(*kit.layer(name)))).merged()

    labels = {}
    for shape in top.shapes(layout.layer(*kit.layer("TopMetal2.text"))).each():
        labels[shape.text.string] = db.Point(shape.text.trans.disp.x, shape.text.trans.disp.y)
    return region, labels


def test_two_flat_case_draws_two_ports(alops, tmp_path):
    run = alops("build", "prims", "--examples", CASES / "cap_two_flat.toml", "--out", tmp_path, "--check")
    assert run.returncode == 0, run.stdout + run.stderr
    assert run.stdout == "cap_two_flat: self-check passed\n"
    region, labels = layers(tmp_path / "cap_two_flat.gds")
    import klayout.db as db

    # each TopMetal2 piece carries one port, and the pieces keep TM2_b apart
    metal = region("TopMetal2")
    assert metal.count() == 2
    for name in ("PLUS", "PLUS2"):
        assert metal.interacting(db.Region(db.Box(labels[name], labels[name]).enlarged(1, 1))).count() == 1
    assert metal.space_check(units.nm(kit.rule("TM2_b"))).is_empty()
    # every TopVia2 sits on a unit's plate, enclosed by TV2_c
    plates = region("TopMetal1")
    cuts = region("TopVia2")
    assert cuts.count() == 7
    assert (cuts.sized(units.nm(kit.rule("TV2_c"))) - plates).is_empty()


def dummies_reach_the_ring(cells):
    rows, columns = len(cells), len(cells[0])
    seen = {(row, column) for row in range(rows) for column in range(columns)
            if row in (0, rows - 1) or column in (0, columns - 1)}
    todo = list(seen)
    while todo:
        row, column = todo.pop()
        for near in ((row + 1, column), (row - 1, column), (row, column + 1), (row, column - 1)):
            if near not in seen and 0 <= near[0] < rows and 0 <= near[1] < columns \
                    and cells[near[0]][near[1]] == caparray.DUMMY:
                seen.add(near)
                todo.append(near)
    return all((row, column) in seen for row in range(rows) for column in range(columns)
               if cells[row][column] == caparray.DUMMY)


@pytest.mark.parametrize("centroid", [False, True])
def test_every_dummy_joins_the_ring(centroid):
    # the dummies' top plates are bridged in TopMetal1 only to neighbouring dummies
    for first in range(1, 41):
        for second in (0, 1, 2, 3, 6):
            counts = [first, second] if second else [first]
            if centroid and sum(count % 2 for count in counts) > 1:
                continue
            names = ["PLUS", "PLUS2"][:len(counts)]
            inner = caparray.placement(names, counts, centroid)
            columns = len(inner[0]) + 2
            cells = [[caparray.DUMMY] * columns, *([caparray.DUMMY, *row, caparray.DUMMY] for row in inner),
                     [caparray.DUMMY] * columns]
            assert dummies_reach_the_ring(cells), (counts, centroid, inner)


def test_walled_in_dummy_is_found():
    cells = [["MINUS"] * 5, ["MINUS", "PLUS", "PLUS", "PLUS", "MINUS"], ["MINUS", "PLUS", "MINUS", "PLUS", "MINUS"],
             ["MINUS", "PLUS", "PLUS", "PLUS", "MINUS"], ["MINUS"] * 5]
    assert not dummies_reach_the_ring(cells)
    cells[3][2] = "MINUS"
    assert dummies_reach_the_ring(cells)


def test_even_counts_leave_no_centre_dummy():
    # 14 units would fill a 3 by 5 core but for its centre cell
    assert caparray.grid([14], True) == (4, 4)
    assert caparray.grid([14], False) == (3, 5)
    assert caparray.grid([14, 1], True) == (3, 5)


@pytest.mark.parametrize("unit, side", [("10f", 2.53), ("0.1p", 8.11), ("0.25p", 12.855)])
def test_plate_width_against_the_pcell(tmp_path, unit, side):
    array = CapArray(c=unit, unit=unit, name="one", out=tmp_path)
    assert array.side == side
    array.gds()
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(tmp_path / "one.gds"))
    cmim, = [cell for cell in layout.each_cell() if cell.basic_name() == "cmim"]
    plate = cmim.bbox(layout.layer(*kit.layer("TopMetal1")))
    assert units.length_text(plate.width()) == units.length_text(units.nm(kit.cmim_plate(side)))


@pytest.mark.parametrize("args, words", [
    (["--c", "20f", "--unit", "5f"], "0.005p is a 1.775 um square, and a TopVia2 on the top plate needs "
                                     "units of at least 2.4 um"),
    (["--c", "0.5p", "--c2", "0.05p", "--unit", "50f"], "0.05p is a 5.72 um square, and the strips of two "
                                                        "capacitors need units of at least 6.18 um"),
])
def test_unit_too_small_for_its_strips(alops, tmp_path, args, words):
    out = tmp_path / "out"
    run = alops("prim", "caparray", *args, "--out", out)
    assert (run.returncode, run.stderr.count("\n")) == (2, 1)
    assert run.stderr.startswith(f"alops: --unit: {words}")
    assert not out.exists() or not any(out.iterdir())


def test_smallest_units_are_drawn():
    # the smallest side for each strip count, and one grid step under it
    assert kit.cmim_plate(2.4) >= caparray.strip_span(1) > kit.cmim_plate(2.395)
    assert kit.cmim_plate(6.18) >= caparray.strip_span(2) > kit.cmim_plate(6.175)
    CapArray(c="0.6p", c2="0.06p", unit="0.06p", out=Path("/tmp"))
    with pytest.raises(ParamError, match="^unit: "):
        CapArray(c="0.57p", c2="0.057p", unit="0.057p", out=Path("/tmp"))


@pytest.mark.parametrize("side, count, gap", [(12.855, 2, 1.6), (6.18, 2, 1.82), (2.53, 1, 1.63), (3.11, 1, 1.6)])
def test_gap_wide_enough_for_strips_and_plates(side, count, gap):
    assert caparray.unit_gap(side, count) == pytest.approx(gap)
