import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from alops.prim.units import area_text, length_text
from conftest import drawn_taps, written_taps

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
EXAMPLES = ROOT / "design" / "prim" / "examples.toml"


@pytest.fixture(scope="module")
def built(tmp_path_factory, alops):
    def build(name):
        out = tmp_path_factory.mktemp(name)
        run = alops("build", "prims", "--examples", CASES / f"{name}.toml", "--out", out)
        assert run.returncode == 0, run.stderr
        return out

    return {name: build(name) for name in ("tap_round", "tap_slit")}


@pytest.mark.parametrize("name", ["tap_round", "tap_slit"])
def test_case_is_signed_off_as_an_example(name):
    case = tomllib.loads((CASES / f"{name}.toml").read_text())
    examples = tomllib.loads(EXAMPLES.read_text())
    assert list(case) == [name]
    assert examples[name] == case[name]


def test_tap_written_with_every_digit(built):
    # 0.30 um of end activ and 16 gates at 0.38 + 9.735 um make 162.14 um, under a 0.78 um ptap1
    written = written_taps(built["tap_round"] / "tap_round.spice")
    assert written == {"ptap1": [("A=126.4692p", "P=325.84u")], "ntap1": []}


def test_tap_equal_to_the_layout(built):
    drawn = drawn_taps(built["tap_round"] / "tap_round.gds")
    assert drawn == {"ptap1": [(126469200, 325840)], "ntap1": []}
    written = written_taps(built["tap_round"] / "tap_round.spice")
    assert written["ptap1"] == [(f"A={area_text(area)}", f"P={length_text(perimeter)}")
                                for area, perimeter in drawn["ptap1"]]


def test_rail_strips_run_into_tap_metal(built):
    # along each tap's centre line, metal1 is one piece from the first end rail strip to the last
    layout = db.Layout()
    layout.read(str(built["tap_slit"] / "tap_slit.gds"))
    top = layout.top_cell()
    metal = db.Region(top.begin_shapes_rec(layout.layer(8, 0))).merged()
    activ = layout.layer(1, 0)
    taps = [instance for instance in top.each_inst() if instance.cell.basic_name() in ("ptap1", "ntap1")]
    assert len(taps) == 4
    for instance in taps:
        body = instance.cell.bbox_per_layer(activ).transformed(instance.trans)
        # the end rail strips are 160 nm wide, centred 150 nm inside the row ends
        line = db.Region(db.Box(body.left + 70, body.center().y, body.right - 70, body.center().y + 1))
        assert (line & metal).merged().count() == 1, f"tap at {body} has a metal1 gap"
        assert (line - metal).is_empty()
