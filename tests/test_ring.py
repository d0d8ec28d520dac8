import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from alops import kit
from alops.prim import ring, selfcheck
from alops.prim.common import ParamError
from alops.prim.pair import PLANS, Pair, recorded_dummies
from alops.prim.units import nm
from cases.selfcheck_layouts import draw

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def ring_check(tmp_path, **options):
    path = draw(tmp_path / "case.gds", ring=options)
    return selfcheck.check(path, [PLANS["nmos"]], 1, ring=True)


def test_closed_ring_passes(tmp_path):
    report = ring_check(tmp_path)
    assert report.ok, report.lines()
    assert report.item("ring").figure == 780


@pytest.mark.parametrize("side", ["left", "right"])
@pytest.mark.parametrize("layers, named", [("diffusion", "diffusion"), ("metal", "metal"), ("both", "diffusion")])
def test_gap_of_one_pitch_opens_the_ring(tmp_path, side, layers, named):
    report = ring_check(tmp_path, gap=(side, layers))
    message = report.item("ring").message
    assert message.startswith(f"ring open: the {named} has a gap of 780 by 340 nm on the {side} side")


def test_side_without_contacts_opens_the_ring(tmp_path):
    assert ring_check(tmp_path, bare="top").item("ring").message == "ring open: no contacts along the top side"


@pytest.mark.parametrize("side", ["top", "left"])
def test_missing_contact_row_opens_the_ring(tmp_path, side):
    message = ring_check(tmp_path, row=side).item("ring").message
    assert message == f"ring open: the {side} side is 1 contacts deep where another is 2"


def ring_edit(path, sides, layers, cut):
    """Cut from (cut True) or add to the given layers of the ring of a drawn case a box of
    (length, depth) nm in the middle of each side, at its outer edge for a cut and inside its
    inner edge for an addition."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    activ = db.Region(top.shapes(layout.layer(*kit.layer("Activ")))).merged()
    outer = max(activ.each(), key=lambda polygon: polygon.bbox().area()).bbox()
    inner = outer.enlarged(-780, -780)
    x, y = outer.center().x, outer.center().y
    boxes = db.Region()
    for side, (length, depth) in sides.items():
        base = outer if cut else inner
        edge = {"left": base.left, "right": base.right, "bottom": base.bottom, "top": base.top}[side]
        inward = 1 if side in ("left", "bottom") else -1
        if side in ("left", "right"):
            boxes.insert(db.Box(edge, y - length // 2, edge + inward * depth, y + length // 2))
        else:
            boxes.insert(db.Box(x - length // 2, edge, x + length // 2, edge + inward * depth))
    for name in layers:
        shapes = top.shapes(layout.layer(*kit.layer(name)))
        region = db.Region(shapes)
        region = region - boxes if cut else region + boxes
        shapes.clear()
        shapes.insert(region)
    layout.write(str(path))
    return path


@pytest.mark.parametrize("sides, worst", [({"left": (340, 780), "right": (680, 780)}, "right"),
                                          ({"left": (680, 780), "right": (340, 780)}, "left")])
def test_ring_names_its_largest_gap(tmp_path, sides, worst):
    path = ring_edit(draw(tmp_path / "case.gds", ring={}), sides, ["Metal1"], cut=True)
    message = selfcheck.check(path, [PLANS["nmos"]], 1, ring=True).item("ring").message
    assert message.startswith(f"ring open: the metal has a gap of 780 by 680 nm on the {worst} side")


@pytest.mark.parametrize("runs", [[(3, 2), (12, 3)], [(3, 3), (12, 2)]])
def test_ring_names_its_longest_contact_break(tmp_path, runs):
    # runs: (first, count) of the contact rows taken out down the left side, diffusion and metal kept
    path = draw(tmp_path / "case.gds", ring={})
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    shapes = top.shapes(layout.layer(*kit.layer("Cont")))
    contacts = db.Region(shapes)
    outer = db.Region(top.shapes(layout.layer(*kit.layer("Activ")))).bbox()
    side = db.Box(outer.left, outer.bottom + 780, outer.left + 780, outer.top - 780)
    heights = sorted({polygon.bbox().center().y for polygon in contacts.interacting(db.Region(side)).each()})
    taken = db.Region()
    for first, count in runs:
        taken.insert(db.Box(side.left, heights[first] - 1, side.right, heights[first + count - 1] + 1))
    shapes.clear()
    shapes.insert(contacts.not_interacting(taken))
    layout.write(str(path))
    message = selfcheck.check(path, [PLANS["nmos"]], 1, ring=True).item("ring").message
    assert message.startswith("ring open: the contacts along the left side break off (1360 nm between two")


@pytest.mark.parametrize("side", ["left", "top"])
def test_ring_wider_on_one_side_passes(tmp_path, side):
    # 200 nm more diffusion and metal inside one side, too little for another row of contacts
    path = ring_edit(draw(tmp_path / "case.gds", ring={}), {side: (4000, 200)}, ["Activ", "Metal1"], cut=False)
    report = selfcheck.check(path, [PLANS["nmos"]], 1, ring=True)
    assert report.ok, report.lines()
    assert report.item("ring").figure == 780


@pytest.mark.parametrize("rings, ok", [([{}, {"gap": ("left", "both")}], False),
                                       ([{"gap": ("left", "both")}, {}], True)])
def test_outermost_of_two_rings_is_judged(tmp_path, rings, ok):
    report = selfcheck.check(draw(tmp_path / "case.gds", ring=rings), [PLANS["nmos"]], 1, ring=True)
    assert report.ok is ok, report.lines()
    if not ok:
        assert report.item("ring").message.startswith("ring open: the diffusion has a gap of 780 by 340 nm "
                                                      "on the left side")


def test_ring_asked_for_and_absent_fails(tmp_path):
    report = selfcheck.check(draw(tmp_path / "bare.gds"), [PLANS["nmos"]], 1, ring=True)
    assert report.item("ring").message == selfcheck.RING_ABSENT


def test_bare_pair_judged_without_ring(tmp_path):
    report = selfcheck.check(draw(tmp_path / "bare.gds"), [PLANS["nmos"]], 1)
    assert report.ok
    assert report.item("ring") is None


@pytest.fixture(scope="module")
def pairs(tmp_path_factory):
    out = tmp_path_factory.mktemp("pairs")
    Pair(kind="stacked", w=10, l=4, fingers=4, name="stacked", out=out).build()
    Pair(kind="pmos", w=2, l=1, fingers=2, name="pmos", out=out).build()
    return out


def test_psub_ring_takes_over_the_substrate_port(pairs, tmp_path):
    # design review DR4: no port of its own, and the substrate node is the enclosed VSS
    cell = ring.Ring(type="psub", around=pairs / "stacked.gds", name="guarded", out=tmp_path)
    gds, spice = cell.build()
    lines = spice.read_text().splitlines()
    assert lines[1] == ".SUBCKT guarded GNA GNB GPA GPB DA DB SN SP VSS VDD"
    assert not any("sub!" in line.split() for line in lines)
    nmos = [line.split() for line in lines if "sg13_hv_nmos" in line.split()]
    assert nmos and all(fields[4] == "VSS" for fields in nmos)
    assert "dummies 1)" in lines[0]
    assert cell.check().ok


def ring_activ(gds, enclosed):
    """Area and perimeter in nm of the activ that the ring adds to the enclosed cell."""
    def activ(path):
        layout = db.Layout()
        layout.read(str(path))
        return db.Region(layout.top_cell().begin_shapes_rec(layout.layer(1, 0))).merged()

    added = activ(gds) - activ(enclosed)
    return added.area(), added.perimeter()


def test_nwell_ring_is_one_more_tap_of_the_well(pairs, tmp_path):
    cell = ring.Ring(type="nwell", around=pairs / "pmos.gds", name="guarded", out=tmp_path)
    gds, spice = cell.build()
    taps = [line.split() for line in spice.read_text().splitlines() if line.startswith("RRING")]
    assert len(taps) == 1
    name, plus, minus, model, area, perimeter = taps[0]
    assert (plus, minus, model) == ("B", "well", "ntap1")
    drawn_area, drawn_perimeter = ring_activ(gds, pairs / "pmos.gds")
    assert float(area.removeprefix("A=").removesuffix("p")) * 1e6 == pytest.approx(drawn_area, abs=0.5)
    assert float(perimeter.removeprefix("P=").removesuffix("u")) * 1e3 == pytest.approx(drawn_perimeter, abs=0.5)


def test_ring_geometry_against_hand_calculation():
    # a 10 um square core: 1 um clear, 0.78 um wide, grown until the 0.34 um contact pitch
    # fits from 0.22 um inside either outer edge: 10 + 2 + 1.56 = 13.56 um needs 13.70 um
    found = ring.geometry([0, 0, 10000, 10000], "nmos")
    assert found["first"] == 220 and found["pitch"] == 340
    outer = found["outer"]
    assert outer[2] - outer[0] == 13700
    assert (outer[2] - outer[0] - 2 * 220) % 340 == 0
    assert found["count"] == [40, 40]
    area, perimeter = ring.tap_size(found)
    assert area == 13700 ** 2 - (13700 - 1560) ** 2
    assert perimeter == 4 * 13700 + 4 * (13700 - 1560)


def test_nwell_ring_refuses_nmos_inside(pairs, tmp_path):
    with pytest.raises(ParamError, match="cannot enclose stacked, which holds sg13_hv_nmos"):
        ring.Ring(type="nwell", around=pairs / "stacked.gds", out=tmp_path)


def around_case(tmp_path, gds=b"", netlist=None):
    path = tmp_path / "cell.gds"
    if gds is not None:
        path.write_bytes(gds)
    if netlist is not None:
        path.with_suffix(".spice").write_text(netlist)
    return path


@pytest.mark.parametrize("case, words", [
    ("missing", "does not exist"),
    ("empty", "is empty"),
    ("garbled", "cannot be read as a layout"),
    ("no_netlist", "no readable netlist"),
    ("no_subckt", "exactly one .SUBCKT"),
])
def test_cli_refuses_bad_around(alops, pairs, tmp_path, case, words):
    stacked = (pairs / "stacked.gds").read_bytes()
    netlist = (pairs / "stacked.spice").read_text().replace(".SUBCKT stacked", ".SUBCKT cell")
    around = {
        "missing": lambda: tmp_path / "none.gds",
        "empty": lambda: around_case(tmp_path, b"", netlist),
        "garbled": lambda: around_case(tmp_path, b"not a layout\n", netlist),
        "no_netlist": lambda: around_case(tmp_path, stacked),
        "no_subckt": lambda: around_case(tmp_path, stacked, "* nothing here\n"),
    }[case]()
    out = tmp_path / "out"
    run = alops("prim", "ring", "--type", "psub", "--around", around, "--out", out)
    assert run.returncode == 2
    assert run.stderr.startswith("alops: --around:") and words in run.stderr
    assert len(run.stderr.strip().splitlines()) == 1
    assert not out.exists() or not any(out.iterdir())


def test_cli_refuses_unknown_type(alops, pairs, tmp_path):
    run = alops("prim", "ring", "--type", "deepwell", "--around", pairs / "stacked.gds", "--out", tmp_path)
    assert run.returncode == 2
    assert run.stderr.startswith("alops: --type:")


def test_readme_commands_as_typed(alops, tmp_path):
    assert alops("prim", "pair", "--kind", "stacked", "--w", "10", "--l", "4", "--fingers", "4",
                 "--centroid", "ABBA", "--dummies", "1", "--out", tmp_path).returncode == 0
    run = alops("prim", "ring", "--type", "psub", "--around", tmp_path / "pair.gds", "--out", tmp_path)
    assert run.returncode == 0, run.stderr
    assert run.stdout.splitlines()[-1] == "ring: self-check passed"
    run = alops("check", tmp_path / "ring.gds")
    assert (run.returncode, run.stdout) == (0, "ring: self-check passed\n")


def test_patched_ring_generator_opens_the_ring(pairs, tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "src", copy / "src", ignore=shutil.ignore_patterns("__pycache__"))
    patch = ROOT / "tests" / "faults" / "ring_gap.patch"
    subprocess.run(["patch", "-s", "-p1", "-i", str(patch)], cwd=copy, check=True)
    env = dict(os.environ, PYTHONPATH=str(copy / "src"))
    run = subprocess.run([sys.executable, "-m", "alops", "prim", "ring", "--type", "psub",
                          "--around", pairs / "stacked.gds", "--out", tmp_path], env=env,
                         capture_output=True, text=True)
    assert run.returncode == 1, run.stderr
    assert "ring: ring open: the diffusion has a gap of 780 by 1360 nm on the left side" in run.stdout


def metal1_notches(path):
    """Metal1 edge pairs of a GDS closer than M1_b, between two shapes or within one."""
    layout = db.Layout()
    layout.read(str(path))
    metal = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*kit.layer("Metal1"))))
    return list(metal.space_check(nm(kit.rule("M1_b"))).each())


@pytest.mark.parametrize("notch, found", [(175, 1), (180, 0)])
def test_notch_finder_limit(tmp_path, notch, found):
    # a strap that ends short of the tap metal below the port's strip, as the narrow pair had it
    layout = db.Layout()
    layout.dbu = 0.001
    shapes = layout.create_cell("case").shapes(layout.layer(*kit.layer("Metal1")))
    shapes.insert(db.Box(0, 1050, 1000, 1550))
    shapes.insert(db.Box(900, 1300, 1300 + notch, 5000))
    shapes.insert(db.Box(1000 + notch, 830, 3000, 1300))
    layout.write(str(tmp_path / "case.gds"))
    assert len(metal1_notches(tmp_path / "case.gds")) == found


@pytest.mark.parametrize("content", [None, b"not a layout\n"])
def test_notch_finder_refuses_a_bad_gds(tmp_path, content):
    path = tmp_path / "case.gds"
    if content is not None:
        path.write_bytes(content)
    with pytest.raises(RuntimeError):
        metal1_notches(path)


@pytest.fixture(scope="module")
def narrow(tmp_path_factory, alops):
    out = tmp_path_factory.mktemp("narrow")
    run = alops("build", "prims", "--examples", CASES / "ring_narrow_pmos.toml", "--out", out, "--check")
    assert run.returncode == 0, run.stdout + run.stderr
    assert run.stdout.splitlines() == ["pair_narrow_pmos: self-check passed",
                                       "ring_narrow_pmos: self-check passed"]
    return out


def test_narrow_case_is_signed_off_as_an_example():
    case = tomllib.loads((CASES / "ring_narrow_pmos.toml").read_text())
    examples = tomllib.loads((ROOT / "design" / "prim" / "examples.toml").read_text())
    assert list(case) == ["pair_narrow_pmos", "ring_narrow_pmos"]
    assert {name: examples[name] for name in case} == case


def test_narrow_pmos_ring_keeps_metal1_space(narrow):
    assert metal1_notches(narrow / "pair_narrow_pmos.gds") == []
    notches = metal1_notches(narrow / "ring_narrow_pmos.gds")
    assert notches == [], [str(pair) for pair in notches]


def test_narrow_pmos_ring_passes_alops_check(alops, narrow):
    run = alops("check", narrow / "ring_narrow_pmos.gds", "-v")
    assert run.returncode == 0, run.stdout
    assert run.stdout.splitlines()[0] == "ring_narrow_pmos: self-check passed"
    assert "  ring: pass 780" in run.stdout.splitlines()


def test_ring_without_a_clear_strap_stops(alops, pairs, tmp_path):
    walled = tmp_path / "walled"
    walled.mkdir()
    for suffix in (".gds", ".spice"):
        shutil.copy(pairs / f"pmos{suffix}", walled / f"pmos{suffix}")
    # metal1 of no port beside the cell on either side, in the way of every strap
    layout = db.Layout()
    layout.read(str(walled / "pmos.gds"))
    top = layout.top_cell()
    box = top.bbox()
    shapes = top.shapes(layout.layer(*kit.layer("Metal1")))
    shapes.insert(db.Box(box.left - 600, box.bottom, box.left - 400, box.top))
    shapes.insert(db.Box(box.right + 400, box.bottom, box.right + 600, box.top))
    layout.write(str(walled / "pmos.gds"))
    out = tmp_path / "out"
    run = alops("prim", "ring", "--type", "nwell", "--around", walled / "pmos.gds", "--out", out)
    assert run.returncode == 1
    assert "ERROR: no clear Metal1 path joins the ring to B" in run.stderr
    assert not out.exists() or not list(out.glob("*.gds"))


@pytest.fixture(scope="module")
def cut(pairs, tmp_path_factory):
    """An nwell ring around the pmos pair, cut through its left and right sides level with the
    middle of the gates, so that neither half goes round them."""
    out = tmp_path_factory.mktemp("cut")
    cell = ring.Ring(type="nwell", around=pairs / "pmos.gds", name="cut", out=out)
    gds, _ = cell.build()
    found = cell.geometry()
    outer, inner = db.Box(*found["outer"]), db.Box(*found["inner"])
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    activ, poly = (db.Region(top.begin_shapes_rec(layout.layer(*kit.layer(name)))) for name in ("Activ", "GatPoly"))
    middle = (activ & poly).bbox().center().y
    cuts = (db.Region(db.Box(outer.left, middle - 680, inner.left, middle + 680))
            + db.Region(db.Box(inner.right, middle - 680, outer.right, middle + 680)))
    for name in ("Activ", "Metal1", "Cont"):
        shapes = top.shapes(layout.layer(*kit.layer(name)))
        region = db.Region(shapes)
        kept = region.not_interacting(cuts) if name == "Cont" else region - cuts
        shapes.clear()
        shapes.insert(kept)
    layout.write(str(gds))
    return out


def cut_copy(cut, folder, first=None):
    """The cut ring in a folder of its own, the first line of its netlist replaced by first."""
    folder.mkdir()
    shutil.copy(cut / "cut.gds", folder / "cut.gds")
    lines = (cut / "cut.spice").read_bytes().split(b"\n")
    if first is not None:
        lines[0] = first
    (folder / "cut.spice").write_bytes(b"\n".join(lines))
    return folder / "cut.gds"


def test_check_judges_a_ring_cell_cut_in_two(alops, cut, tmp_path):
    # only the netlist's record of a ring has the halves judged
    run = alops("check", cut_copy(cut, tmp_path / "kept"))
    assert run.returncode == 1
    assert run.stdout == f"cut: {selfcheck.RING_ABSENT}\n"


@pytest.mark.parametrize("first", [
    b"* cut: wr1tten by alops, an nwell ring around pmos",
    b"* cut: written by alops, an nwell r\xffng around pmos",
    b"",
])
def test_check_refuses_a_ring_netlist_it_cannot_read(alops, cut, tmp_path, first):
    dummies = recorded_dummies(cut / "cut.gds")
    run = alops("check", cut_copy(cut, tmp_path / "garbled", first), "--dummies", dummies)
    assert run.returncode == 1
    assert run.stdout.startswith("cut: the first line of ")
    assert run.stdout.endswith("records no cell written by alops, so whether cut.gds is a ring cell "
                               "is not known\n")
    assert len(run.stdout.splitlines()) == 1 and run.stderr == ""


def test_check_without_dummies_refuses_a_garbled_ring_netlist(alops, cut, tmp_path):
    run = alops("check", cut_copy(cut, tmp_path / "garbled", b"* cut: wr1tten by alops"))
    assert run.returncode == 1
    assert len(run.stdout.splitlines()) == 1 and "give --dummies" in run.stdout


def inner_neck(path, shift):
    """A bite 680 nm long and 400 nm deep from the inside of the left side, with the contacts
    under it, shift nm above the side's middle."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    activ = db.Region(top.shapes(layout.layer(*kit.layer("Activ")))).merged()
    outer = max(activ.each(), key=lambda polygon: polygon.bbox().area()).bbox()
    y = outer.center().y + shift
    bite = db.Region(db.Box(outer.left + 780 - 400, y - 340, outer.left + 780, y + 340))
    for name in ("Activ", "Metal1"):
        shapes = top.shapes(layout.layer(*kit.layer(name)))
        region = db.Region(shapes) - bite
        shapes.clear()
        shapes.insert(region)
    shapes = top.shapes(layout.layer(*kit.layer("Cont")))
    region = db.Region(shapes).not_interacting(bite)
    shapes.clear()
    shapes.insert(region)
    layout.write(str(path))
    return path


@pytest.mark.parametrize("shift", [1500, 0], ids=["off a probe", "on a probe"])
def test_inner_neck_breaks_the_contact_rows(tmp_path, shift):
    # the bite takes the inner row of contacts away over two pitches, wherever it lies; in the
    # middle of a side it falls under one of the width probes, which once made the whole ring
    # 380 nm wide and one contact deep, and passed it
    path = inner_neck(draw(tmp_path / "case.gds", ring={}), shift)
    report = selfcheck.check(path, [PLANS["nmos"]], 1, ring=True)
    assert not report.ok, report.lines()
    assert report.item("ring").message.startswith("ring open: the diffusion has a gap of 400 by 680 nm on the left")
