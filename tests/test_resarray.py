import os
import re
import shutil
import subprocess
import sys
import tomllib
from fractions import Fraction
from pathlib import Path

import klayout.db as db
import pytest

from alops import ResArray, Ring, kit
from alops.prim import resarray, selfcheck
from alops.prim.common import BuildError, ParamError
from cases.resarray_layouts import CASES, L, draw
from conftest import SRC, drawn_taps, written_taps


@pytest.mark.parametrize("text, ohms", [("1.05M", 1050000), ("1.05meg", 1050000), ("1.05MEG", 1050000),
                                        ("50k", 50000), ("50000", 50000), ("2.5e3", 2500), (50000, 50000),
                                        ("0.5k", 500)])
def test_resistance_read_exactly(text, ohms):
    assert resarray.resistance("r", text) == Fraction(ohms)


@pytest.mark.parametrize("text", ["1.05m", "50 k", "50kohm", "k", "", "-5k", "0", "0k", "1,05M", "inf", True])
def test_garbled_resistance_refused(text):
    with pytest.raises(ParamError, match="^r: "):
        resarray.resistance("r", text)


# measured with ngspice on the kit's rppd at typ
@pytest.mark.parametrize("w, l, ohms", [(0.5, 45, 22991.6), (0.5, 90, 45843.2), (1, 45, 11631.3)])
def test_formula_against_ngspice_figures(w, l, ohms):
    assert kit.rppd_resistance(w, l) == pytest.approx(ohms, abs=0.1)
    assert kit.rppd_length(kit.rppd_resistance(w, l), w) == pytest.approx(l, abs=1e-9)


def test_formula_terms_from_the_model_files():
    assert kit.rppd_terms() == pytest.approx({"dw": 0.012, "rzspec": 35e-6})
    # each head is rzspec / w, 70 ohm at 0.5 um
    assert kit.rppd_resistance(0.5, 10) - kit.rppd_resistance(0.5, 5) == pytest.approx(260 * 5 / 0.512)
    assert kit.rppd_resistance(0.5, 10, "wcs") > kit.rppd_resistance(0.5, 10) > kit.rppd_resistance(0.5, 10, "bcs")


SUBCIRCUIT = """.subckt rppd 1 2 bn
.param w=0.5e-6 l=0.5e-6 b=0
+weff=w+0.006e-6
+rzspec=35e-6
NR1 1 bn 2 dt res_rppd L=l W=weff
.model res_rppd r3_cmc
+rsh=rsh_rppd
+xw=0.006
.ends rppd
"""


@pytest.mark.parametrize("old, new, words", [
    ("+weff=w+0.006e-6\n", "", "sets no .param weff"),
    ("w+0.006e-6", "w*1.01", "not w+OFFSET"),
    ("+rzspec=35e-6\n", "", "sets no .param rzspec"),
    ("rzspec=35e-6", "rzspec=rz0", "not a number"),
    ("+xw=0.006\n", "", "no number for XW"),
    (".model res_rppd", ".model res_other", "has no .model res_rppd"),
    (".ends rppd\n", "", "no .subckt rppd closed by .ends"),
])
def test_broken_model_file_refused(tmp_path, monkeypatch, old, new, words):
    models = tmp_path / kit.NAME / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    (models / "resistors_mod.lib").write_text(SUBCIRCUIT.replace(old, new))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match=re.escape(words)):
        kit.rppd_terms()


def test_fake_model_file_read(tmp_path, monkeypatch):
    models = tmp_path / kit.NAME / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    (models / "resistors_mod.lib").write_text(SUBCIRCUIT.replace("0.006e-6", "0.01e-6").replace("35e-6", "20e-6"))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert kit.rppd_terms() == pytest.approx({"dw": 0.016, "rzspec": 20e-6})


def test_readme_strings():
    # 1.05 MOhm over 45 um segments of 22991.6 ohm needs 45.7, so 46 of 44.675 um
    assert resarray.string_segments(Fraction(1050000), 0.5, 45, 2) == (46, 44.675)
    cell = ResArray(r="1.05M", count=2, w=0.5, segment=45, dummies=1, out=Path("/tmp"))
    assert cell.segments() == (46, 44.675)
    assert 46 * kit.rppd_resistance(0.5, 44.675) == pytest.approx(1.05e6, rel=2e-5)


@pytest.mark.parametrize("ohms, w, segment", [(1050000, 0.5, 45), (20000, 0.5, 10), (50000, 1.0, 5),
                                              (790, 0.5, 0.5), (100000, 2.35, 30), (12345, 0.755, 7.3)])
def test_fewest_even_segments_within_the_limit(ohms, w, segment):
    n, length = resarray.string_segments(Fraction(ohms), w, segment, 2)
    assert n % 2 == 0 and length <= segment
    assert kit.on_grid(length)
    assert n == 2 or resarray.body_length(ohms, w, n - 2) > segment
    assert n * kit.rppd_resistance(w, length) == pytest.approx(ohms, abs=n * 260 * 0.0025 / w)


@pytest.mark.parametrize("count", [0, 9, "2", True])
def test_string_count_refused(count):
    with pytest.raises(ParamError, match="^count: "):
        resarray.string_segments(Fraction(50000), 0.5, 20, count)


def test_single_string_is_even_too():
    # 50 kOhm in 20 um segments of 10.3 kOhm would fit in 5; the ends stay at the bottom with 6
    assert resarray.string_segments(Fraction(50000), 0.5, 20, 1) == (6, 16.135)


@pytest.mark.parametrize("count, n, expected", [
    (1, 4, [0, 0, 0, 0]),
    (2, 4, [0, 1, 1, 0, 0, 1, 1, 0]),
    (3, 2, [0, 1, 2, 2, 1, 0]),
])
def test_mirrored_order(count, n, expected):
    assert resarray.order(count, n) == expected


def test_joins_nest_in_levels():
    found = resarray.joins(["X", 0, 1, 1, 0, 0, 1, 1, 0, "X"])
    assert sorted(found) == sorted([("top", 1, 4, 2), ("top", 2, 3, 1), ("top", 5, 8, 2), ("top", 6, 7, 1),
                                    ("bottom", 4, 5, 1), ("bottom", 3, 6, 2)])
    assert max(level for *_, level in resarray.joins(resarray.order(8, 4))) == 8


def test_crossing_joins_stop_the_build():
    with pytest.raises(BuildError, match="cross on the top side"):
        resarray.joins([0, 1, 0, 1])
    with pytest.raises(BuildError, match="segments 1 to 3 crosses the port at segment 2"):
        resarray.joins([0, 0, 1, 0, 0, 1])


REFUSED = [
    (["--r", "abc"], "--r", "not a resistance"),
    (["--r", "1.05m"], "--r", "not a resistance"),
    (["--r", "0"], "--r", "not above zero"),
    (["--r", "-50k"], "--r", "not a resistance"),
    (["--r", "780", "--segment", "0.5"], "--r", "under the 785.3 ohm of two segments"),
    (["--r", "100"], "--r", "under the 785.3 ohm of two segments"),
    (["--r", "100M", "--segment", "10"], "--r", "at most 400"),
    (["--count", "0"], "--count", "outside 1 to 8"),
    (["--count", "9"], "--count", "outside 1 to 8"),
    (["--count", "two"], "--count", "not a whole number"),
    (["--w", "0.495"], "--w", "outside 0.5 to 10 um"),
    (["--w", "0.502"], "--w", "on the 0.005 um grid"),
    (["--w", "10.005"], "--w", "outside 0.5 to 10 um"),
    (["--segment", "0.495"], "--segment", "outside 0.5 to 200 um"),
    (["--segment", "200.005"], "--segment", "to 200 um"),
    (["--segment", "long"], "--segment", "not a number"),
    (["--dummies", "-1"], "--dummies", "outside 0 to 10"),
    (["--dummies", "11"], "--dummies", "outside 0 to 10"),
    (["--name", "9res"], "--name", "not a cell name"),
]


@pytest.mark.parametrize("args, option, words", REFUSED, ids=[" ".join(args) for args, _, _ in REFUSED])
def test_cli_refuses_bad_parameter(alops, tmp_path, args, option, words):
    out = tmp_path / "out"
    run = alops("prim", "resarray", *args, "--out", out)
    assert run.returncode == 2, run.stdout + run.stderr
    lines = run.stderr.splitlines()
    assert len(lines) == 1, run.stderr
    assert lines[0].startswith(f"alops: {option}: ") and words in lines[0], lines[0]
    assert not out.exists()


def test_out_not_writable_refused(alops, tmp_path):
    blocker = tmp_path / "file"
    blocker.write_text("")
    run = alops("prim", "resarray", "--out", blocker / "out")
    assert run.returncode == 2 and run.stderr.startswith("alops: --out: ")


@pytest.fixture(scope="module")
def readme(tmp_path_factory):
    """The README's call as typed, and what it wrote."""
    out = tmp_path_factory.mktemp("readme")
    run = subprocess.run([sys.executable, "-m", "alops", "prim", "resarray", "--r", "1.05M", "--count", "2",
                          "--w", "0.5", "--segment", "45", "--dummies", "1", "--name", "res_load", "--out", str(out)],
                         env=dict(os.environ, PYTHONPATH=str(SRC)), capture_output=True, text=True)
    return run, out / "res_load.gds", out / "res_load.spice"


def test_readme_command_as_typed(readme, alops):
    run, gds, netlist = readme
    assert run.returncode == 0, run.stderr
    assert run.stdout.splitlines() == [str(gds), str(netlist), "res_load: self-check passed"]
    run = alops("check", "-v", gds)
    assert run.returncode == 0, run.stdout
    assert run.stdout.splitlines() == ["res_load: self-check passed", "  dummies: pass 2", "  strings: pass 2",
                                       "  segments: pass 46", "  centroid: pass 0"]


def test_readme_python_call(tmp_path):
    call = (f"from alops import ResArray; cell = ResArray(r='1.05M', count=2, w=0.5, segment=45, dummies=1, "
            f"out={str(tmp_path)!r}); print(cell.segments(), cell.spice().name)")
    run = subprocess.run([sys.executable, "-c", call], env=dict(os.environ, PYTHONPATH=str(SRC)),
                         capture_output=True, text=True)
    assert (run.returncode, run.stdout) == (0, "(46, 44.675) resarray.spice\n"), run.stderr


def test_examples_are_signed_off():
    examples = tomllib.loads((SRC.parent / "design" / "prim" / "examples.toml").read_text())
    config = tomllib.loads((SRC.parent / "signoff" / "rxchain.toml").read_text())
    drawn = {name for name, params in examples.items() if params.get("primitive") == "resarray"}
    assert {"res_load", "res_three", "res_single"} <= drawn
    assert examples["res_load"] == {"primitive": "resarray", "r": "1.05M", "count": 2, "w": 0.5, "segment": 45,
                                    "dummies": 1}
    assert drawn <= set(config["library"]["cells"])


def read(gds):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()

    def region(name):
        return db.Region(top.begin_shapes_rec(layout.layer(*kit.layer(name)))).merged()

    def texts(name):
        return {shape.text.string: (shape.text.trans.disp.x, shape.text.trans.disp.y)
                for shape in top.shapes(layout.layer(*kit.layer(name))).each() if shape.is_text()}

    return top, region, texts


def test_netlist_is_what_is_drawn(readme):
    _, gds, netlist = readme
    lines = netlist.read_text().splitlines()
    assert lines[0] == ("* res_load: written by alops from its parameters (r 1.05M, count 2, w 0.5, segment 45, "
                        "dummies 1)")
    assert ".SUBCKT res_load P1 N1 P2 N2 SUB" in lines
    devices = [line.split() for line in lines if line.startswith("R") and " rppd " in line]
    assert len(devices) == 2 * 46 + 2
    assert {tuple(fields[4:]) for fields in devices} == {("rppd", "w=0.5u", "l=44.675u")}
    assert all(fields[3] == "sub!" for fields in devices)
    assert [fields[1:3] for fields in devices if fields[0].startswith("RX")] == [["SUB", "SUB"]] * 2

    top, region, _ = read(gds)
    bodies = [polygon.bbox() for polygon in region("PolyRes").each()]
    assert len(bodies) == len(devices)
    assert {(box.width(), box.height()) for box in bodies} == {(500, 44675)}
    lefts = sorted(box.left for box in bodies)
    assert {b - a for a, b in zip(lefts, lefts[1:])} == {680}
    assert drawn_taps(gds) == {tap: [(round(float(a[2:-1]) * 1e6), round(float(p[2:-1]) * 1e3)) for a, p in found]
                               for tap, found in written_taps(netlist).items()}


def test_interface_for_the_stage(readme):
    _, gds, _ = readme
    top, region, texts = read(gds)
    edge = top.bbox().right
    for layer in ("Metal3", "Via2", "Metal4", "TopMetal1", "TopMetal2"):
        assert region(layer).is_empty(), layer
    ports = texts("Metal2.text")
    assert sorted(ports) == ["N1", "N2", "P1", "P2"]
    metal2 = region("Metal2")
    heights = set()
    for port, (x, y) in ports.items():
        track, = [polygon.bbox() for polygon in metal2.each() if polygon.bbox().contains(db.Point(x, y))]
        assert track.right == edge, port
        heights.add(y)
    assert len(heights) == 4
    assert metal2.bbox().right == edge
    sub = texts("Metal1.text")
    assert list(sub) == ["SUB"]
    x, y = sub["SUB"]
    assert y < min(heights)
    reach = region("Metal1") & db.Region(db.Box(x, y - 10, edge, y + 10))
    assert reach.merged().count() == 1 and reach.bbox() == db.Box(x, y - 10, edge, y + 10)
    assert not region("Activ").is_empty() and region("Activ").bbox().top < min(heights)


def test_readme_array_signs_off(readme, tmp_path):
    _, gds, _ = readme
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    config = tmp_path / "check.toml"
    config.write_text(f'kind = "analog"\nkit = "ihp-sg13g2"\n\n[library]\ncells = ["res_load"]\n'
                      f'layout = "{gds.parent}/{{cell}}.gds"\nschematic = "{gds.parent}/{{cell}}.spice"\n')
    run = subprocess.run(["signoff", "run", str(config), "--only", "drc,lvs"], cwd=tmp_path, capture_output=True,
                         text=True, stdin=subprocess.DEVNULL)
    assert "PASS  drc" in run.stdout and "PASS  lvs" in run.stdout, run.stdout + run.stderr


BENCH = """* resistance of one string at 0.1 V
xdut P1 0 0 rstring
vp P1 0 dc 0.1
.control
op
let r = 0.1 / -i(vp)
print r
.endc
.end
"""


def test_string_against_the_simulator(tmp_path):
    # 18 segments of 1.91 um: the heads are 2.5 kOhm of the 20 kOhm, so one left out of the
    # formula would miss by 0.7 %
    cell = ResArray(r="20k", count=1, w=0.5, segment=2, dummies=1, name="rstring", out=tmp_path / "cells")
    assert cell.segments() == (18, 1.91)
    cell.spice()
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "ohms.sp").write_text(BENCH)
    (tmp_path / "sim.toml").write_text('kind = "analog"\nkit = "ihp-sg13g2"\n\n[[corner]]\nname = "tt"\n'
                                       'process = "tt"\nvdd = 3.0\ntemp = 27\n\n[[cell]]\nname = "rstring"\n'
                                       'layout = ""\nschematic = "cells/rstring.spice"\n\n[[bench]]\n'
                                       'name = "ohms"\ndeck = "benches/ohms.sp"\n')
    tool = shutil.which("signoff")
    assert tool, "signoff is not on PATH"
    run = subprocess.run([tool, "sim", "sim.toml", "ohms", "--schematic", "--corner", "tt", "-j", "1",
                          "--out", str(tmp_path / "out")], cwd=tmp_path, capture_output=True, text=True,
                         stdin=subprocess.DEVNULL, timeout=120)
    log = tmp_path / "out" / "spec" / "ohms" / "tt" / "run.log"
    assert log.is_file(), run.stdout + run.stderr
    found = re.findall(r"^r = (\S+)$", log.read_text(), re.MULTILINE)
    assert len(found) == 1, log.read_text()
    expected = 18 * kit.rppd_resistance(0.5, 1.91)
    assert float(found[0]) == pytest.approx(expected, rel=1e-4)
    assert abs(float(found[0]) - (expected - 2 * 70)) > 100


PLAN = [resarray.plan(2)]


def test_case_passes(tmp_path):
    report = selfcheck.check(draw(tmp_path / "res.gds"), PLAN, 1)
    assert report.ok, report.lines()
    assert [item.name for item in report.items] == ["dummies", "strings", "segments", "centroid"]


@pytest.mark.parametrize("shift, ok", [(5, True), (6, False)])
def test_centroid_at_the_limit(tmp_path, shift, ok):
    report = selfcheck.check(draw(tmp_path / "res.gds", shift={"B": shift}), PLAN, 1)
    assert report.item("centroid").figure == pytest.approx(shift)
    assert report.ok is ok
    if not ok:
        assert report.lines() == ["res: centroid off by 6 nm (P1 to N1 against P2 to N2: x 6 nm, y 0 nm, "
                                  "at most 5 nm)"]


@pytest.mark.parametrize("case, end", [("left_missing", "left"), ("right_missing", "right")])
def test_missing_dummy_fails(tmp_path, case, end):
    report = selfcheck.check(draw(tmp_path / "res.gds", CASES[case]), PLAN, 1)
    assert report.lines() == [f"res: dummy missing at the {end} end of the row: 0 tied to SUB, 1 requested"]


def test_extra_dummies_fail(tmp_path):
    report = selfcheck.check(draw(tmp_path / "res.gds"), PLAN, 0)
    assert report.lines() == ["res: dummy segments at the left end of the row: 1 tied to SUB, 0 requested"]


@pytest.mark.parametrize("longer, shorter", [("A", "B"), ("B", "A")])
def test_unequal_lengths_fail_either_way(tmp_path, longer, shorter):
    report = selfcheck.check(draw(tmp_path / "res.gds", lengths={longer: L + 100}), PLAN, 1)
    ports = {"A": "P1 to N1", "B": "P2 to N2"}
    assert report.lines() == [f"res: strings unequal: {ports[longer]} 4 segments of 0.500 by 10.100 um against "
                              f"{ports[shorter]} 4 segments of 0.500 by 10.000 um"]


def test_unequal_counts_fail(tmp_path):
    report = selfcheck.check(draw(tmp_path / "res.gds", CASES["a_more"]), PLAN, 1)
    assert report.lines() == ["res: strings unequal: P1 to N1 4 segments of 0.500 by 10.000 um against "
                              "P2 to N2 2 segments of 0.500 by 10.000 um"]


def test_missing_layout_fails(tmp_path):
    report = selfcheck.check(tmp_path / "res.gds", PLAN, 1)
    assert not report.ok
    assert report.lines() == [f"res: {tmp_path / 'res.gds'} does not exist"]


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "res.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    report = selfcheck.check(path, PLAN, 1)
    assert not report.ok
    assert report.lines()[0].startswith("res: ") and "cannot be read as a layout" in report.lines()[0]


def test_unlabelled_layout_fails(tmp_path):
    report = selfcheck.check(draw(tmp_path / "res.gds", labels=False), PLAN, 1)
    assert not report.ok and "has no port labels" in report.lines()[0]


def test_built_cell_checks_itself(tmp_path):
    cell = ResArray(r="20k", count=3, w=0.5, segment=10, dummies=2, name="res_three", out=tmp_path)
    cell.build()
    report = cell.check()
    assert report.ok, report.lines()
    assert report.item("segments").figure == 4
    assert report.item("dummies").figure == 4


def test_ring_around_an_array_is_judged(tmp_path):
    cell = ResArray(r="20k", count=3, w=0.5, segment=10, dummies=2, name="res_three", out=tmp_path)
    cell.build()
    ring = Ring(type="psub", around=cell, name="ring_res", out=tmp_path)
    ring.build()
    report = ring.check(resarray.PLANS)
    assert report.ok, report.lines()
    assert report.item("ring").figure == 780 and report.item("strings").figure == 3
    bare = selfcheck.check(tmp_path / "res_three.gds", resarray.PLANS, 2, ring=True)
    assert bare.lines() == ["res_three: ring open: no tap diffusion goes around the gates"]


# at w 0.5 and segments of at most 0.6 um, two segments draw 785.3 to 891.9 ohm and four draw
# from 1570.5 ohm, so 1k ohm lies in the gap between them
BOUNDS = [
    ("786", 45, (2, 0.5)),
    ("785", 45, "under the 785.3 ohm of two segments"),
    ("891", 0.6, (2, 0.6)),
    ("892", 0.6, "between the 891.9 ohm of 2 segments of at most 0.6 um and the 1570.5 ohm of 4"),
    ("1571", 0.6, (4, 0.5)),
    ("1570", 0.6, "between the 891.9 ohm of 2 segments"),
    ("1k", 0.6, "a segment of 0.71 um draws it"),
]


@pytest.mark.parametrize("r, segment, expected", BOUNDS, ids=[f"{r}-{segment}" for r, segment, _ in BOUNDS])
def test_bounds_named_in_the_message(alops, tmp_path, r, segment, expected):
    out = tmp_path / "out"
    if isinstance(expected, tuple):
        array = ResArray(r=r, count=1, w=0.5, segment=segment, dummies=1, out=out)
        assert (array.n, array.length) == expected
        assert not out.exists()
        return
    run = alops("prim", "resarray", "--r", r, "--count", 1, "--w", 0.5, "--segment", segment, "--dummies", 1,
                "--out", out)
    assert run.returncode == 2 and run.stdout == ""
    assert run.stderr.count("\n") == 1 and run.stderr.startswith("alops: --r: ") and expected in run.stderr
    assert not out.exists()


def test_gap_bounds_are_what_is_drawn():
    least, _ = resarray.reach(0.5, 0.6, 2)
    _, most = resarray.reach(0.5, 0.6, 2)
    above, _ = resarray.reach(0.5, 0.6, 4)
    for ohms, fits in ((least + 0.01, True), (least - 0.01, False), (most - 0.01, True), (most + 0.01, False),
                       (above + 0.01, True), (above - 0.01, False)):
        try:
            resarray.string_segments(Fraction(ohms), 0.5, 0.6, 1)
            drawn = True
        except ParamError:
            drawn = False
        assert drawn == fits, ohms
