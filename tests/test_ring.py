import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from alops.prim import ring, selfcheck
from alops.prim.common import ParamError
from alops.prim.pair import PLANS, Pair
from cases.selfcheck_layouts import draw

ROOT = Path(__file__).resolve().parents[1]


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
