import tomllib
from pathlib import Path

import pytest

from alops.prim.units import area_text, length_text
from conftest import drawn_taps, written_taps

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "tap_round.toml"
EXAMPLES = ROOT / "design" / "prim" / "examples.toml"


@pytest.fixture(scope="module")
def built(tmp_path_factory, alops):
    out = tmp_path_factory.mktemp("tap_round")
    run = alops("build", "prims", "--examples", CASE, "--out", out)
    assert run.returncode == 0, run.stderr
    return out


def test_case_is_signed_off_as_an_example():
    case = tomllib.loads(CASE.read_text())
    examples = tomllib.loads(EXAMPLES.read_text())
    assert list(case) == ["tap_round"]
    assert examples["tap_round"] == case["tap_round"]


def test_tap_written_with_every_digit(built):
    # 0.30 um of end activ and 16 gates at 0.38 + 9.735 um make 162.14 um, under a 0.78 um ptap1
    assert written_taps(built / "tap_round.spice") == {"ptap1": [("A=126.4692p", "P=325.84u")], "ntap1": []}


def test_tap_equal_to_the_layout(built):
    drawn = drawn_taps(built / "tap_round.gds")
    assert drawn == {"ptap1": [(126469200, 325840)], "ntap1": []}
    written = written_taps(built / "tap_round.spice")
    assert written["ptap1"] == [(f"A={area_text(area)}", f"P={length_text(perimeter)}")
                                for area, perimeter in drawn["ptap1"]]
