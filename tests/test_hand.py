import cmath
import math
import tomllib
from pathlib import Path

import pytest

from alops.size import gmid, hand, stagecheck

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "spec" / "rx.toml"


@pytest.fixture(scope="module")
def tables(tmp_path_factory):
    """A fresh sweep of both devices at the three corners, as make gmid runs it."""
    folder = tmp_path_factory.mktemp("gmid")
    gmid.sweep(out=folder, jobs=2)
    return folder


@pytest.fixture(scope="module")
def sized(tables):
    spec = hand.read_spec(SPEC)
    return spec, hand.hand(spec, *hand.inputs(spec, tables))


def spec_variant(tmp_path, old, new):
    text = SPEC.read_text()
    assert old in text
    path = tmp_path / "rx.toml"
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("old, new, words", [
    ("gain_db = 63.0 ", "gain_db = 63.0\nspare = 1\n", "unknown key target.spare"),
    ("carrier_khz = 134.2", "carrier_khz = 134.2\nlimit = 4", "unknown key 'limit'"),
    ("noise_nv = 48.0 ", "noise_nv = \"forty\" ", "target.noise_nv is 'forty', not a number"),
    ("noise_nv = 40.0\n", "", "hand has no noise_nv"),
    ("area_um2 = 64000.0 ", "", "target has no area_um2"),
    ("temp = 85\nvdd = 2.5", "temp = 85", "every crossing needs"),
    ("name = \"ff_bcs_85c\"\nprocess = \"ff\"", "name = \"ff_bcs_85c\"\nprocess = \"xx\"",
     "crossing ff_bcs_85c names no known process"),
    ("name = \"ff_bcs_85c_2v5\"", "name = \"ff_bcs_85c\"", "share the name ff_bcs_85c"),
    ("loop_fu_khz = 5.0 ", "", "target has no loop_fu_khz"),
    ("name = \"bandpass\"", "name = \"filter\"", "the stages must be"),
    ("[[corner]]\nname = \"tt\"", "[[corner]]\nname = \"tt\"\nvdd = 3", "unknown key corner.vdd"),
    ("vdd = 3.0", "vdd = [3.0", "is not TOML"),
])
def test_bad_spec_refused(alops, tmp_path, old, new, words):
    run = alops("size", "rxchain", "--spec", spec_variant(tmp_path, old, new), "--hand",
                "--out", tmp_path / "sizes.toml")
    assert run.returncode == 2
    assert run.stderr.startswith("alops: --spec:") and words in run.stderr
    assert len(run.stderr.strip().splitlines()) == 1
    assert not (tmp_path / "sizes.toml").exists()


def test_missing_spec_refused(alops, tmp_path):
    run = alops("size", "rxchain", "--spec", tmp_path / "none.toml", "--hand")
    assert run.returncode == 2
    assert "cannot be read" in run.stderr


@pytest.mark.parametrize("old, new, words", [
    ("gain_db = 63.0 ", "gain_db = 200.0 ", "short of the 200 dB target"),
    ("current_ua = 1.15\ngain_db = 25.3", "current_ua = 1.15\ngain_db = 95.0", "stage1 cannot reach 95 dB"),
    ("noise_nv = 40.0\n", "noise_nv = 5.0\n", "over its budget"),
])
def test_unreachable_target_refused(tables, tmp_path, old, new, words):
    spec = hand.read_spec(spec_variant(tmp_path, old, new))
    with pytest.raises(hand.SpecError, match=words):
        hand.hand(spec, *hand.inputs(spec, tables))


def test_unreachable_target_exits_2(alops, tables, tmp_path):
    run = alops("size", "rxchain", "--spec", spec_variant(tmp_path, "gain_db = 63.0 ", "gain_db = 200.0 "),
                "--hand", "--tables", tables, "--out", tmp_path / "sizes.toml")
    assert run.returncode == 2
    assert "short of the 200 dB target" in run.stderr
    assert not (tmp_path / "sizes.toml").exists()


def test_gamma_between_the_regions():
    assert hand.gamma(0) == pytest.approx(0.5)
    assert hand.gamma(1e6) == pytest.approx(2 / 3, rel=1e-5)


def test_double_pair_against_classic_pair():
    # equal input devices at gm/ID 25, a mirror at gm/ID 5 and gamma n of 0.7 everywhere:
    # (4.5) over (4.8) is 2 (1 + 5 / 25) = 2.4
    classic = hand.classic_noise(25, 5, 1e-6, 27, 0.7)
    double = hand.double_noise(25, 25, 1e-6, 27, 0.7, 0.7)
    assert classic / double == pytest.approx(2.4)
    # (4.8) written out: 8 k T gamma n / ((gm/ID) I) = 8 * 1.380649e-23 * 300.15 * 0.7 / 25e-6
    assert double == pytest.approx(8 * 1.380649e-23 * 300.15 * 0.7 / 25e-6)


def bandpass(s, g):
    return g["gm1"] * s * 5e-12 / (s * s * 5e-12 * 0.25e-12 + s * 5e-12 * g["g2"] + g["gm2"] * g["g1"])


def test_bandpass_equations_against_the_transfer_function(sized):
    spec, result = sized
    g = result["transconductances"]
    row = result["rows"]["tt"]["bandpass"]
    peak = abs(bandpass(2j * math.pi * row["f0_khz"] * 1e3, g))
    assert 20 * math.log10(peak) == pytest.approx(spec["stages"]["bandpass"]["gain_db"], abs=1e-6)
    # the tt row re-reads each gm on the table, so f0 comes back within its interpolation
    assert row["f0_khz"] == pytest.approx(spec["stages"]["bandpass"]["f0_khz"], rel=1e-4)
    for edge in ("f_lo_khz", "f_hi_khz"):
        assert abs(bandpass(2j * math.pi * row[edge] * 1e3, g)) == pytest.approx(peak / math.sqrt(2), rel=1e-4)
    assert cmath.phase(bandpass(2j * math.pi * row["f0_khz"] * 1e3, g)) == pytest.approx(0, abs=1e-4)


def test_gains_add_to_the_stage_budgets_at_tt(sized):
    spec, result = sized
    budgets = sum(spec["stages"][name]["gain_db"] for name in ("stage1", "stage2", "bandpass"))
    assert result["rows"]["tt"]["total"]["gain_db"] == pytest.approx(budgets, abs=0.01)
    assert budgets >= spec["target"]["gain_db"]


@pytest.mark.parametrize("stage", ["stage1", "stage2"])
def test_stage_simulated_against_hand(sized, tmp_path, stage):
    _, result = sized
    figures = stagecheck.simulate(stagecheck.deck(result, stage), tmp_path / stage)
    predicted = result["rows"]["tt"][stage]
    assert figures["gain_db"] == pytest.approx(predicted["gain_db"], abs=1.5)
    assert figures["vn_nv"] == pytest.approx(predicted["noise_nv"], rel=0.25)


def test_failing_deck_is_no_figure(tmp_path):
    with pytest.raises(stagecheck.CheckError, match="failed"):
        stagecheck.simulate("* no circuit\n.control\necho nothing\n.endc\n.end\n", tmp_path)


def test_committed_sizes_are_regenerated(alops, tables, tmp_path):
    out = tmp_path / "sizes.toml"
    run = alops("size", "rxchain", "--spec", SPEC, "--hand", "--tables", tables, "--out", out)
    assert run.returncode == 0, run.stderr
    committed = (ROOT / "design" / "rxchain" / "sizes_hand.toml").read_text()
    assert out.read_text() == committed.replace("--spec spec/rx.toml", f"--spec {SPEC}")
    assert committed.startswith("# generated by alops size rxchain --spec spec/rx.toml --hand")
    tomllib.loads(committed)
