import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from alops import kit
from alops.prim import caparray, selfcheck
from alops.prim.pair import PLANS, Pair
from cases.caparray_layouts import draw_two
from cases.selfcheck_layouts import CASES, draw

ROOT = Path(__file__).resolve().parents[1]
PLAN = [PLANS["nmos"]]
WORDS = ["centroid", "dumm", "contact", "ring open"]


def judged(tmp_path, name="case", dummies=1, **case):
    return selfcheck.check(draw(tmp_path / f"{name}.gds", **case), PLAN, dummies)


def failed(report):
    return {item.name: item.message for item in report.items if not item.ok}


def test_clean_case_passes(tmp_path):
    report = judged(tmp_path)
    assert report.ok
    assert [item.name for item in report.items] == ["centroid", "dummies", "contacts"]
    assert report.lines() == ["case: self-check passed"]


@pytest.mark.parametrize("shift, ok", [(4, True), (6, False)])
def test_centroid_limit(tmp_path, shift, ok):
    report = judged(tmp_path, shift={"B": shift})
    assert report.item("centroid").figure == pytest.approx(shift)
    assert report.ok is ok
    if not ok:
        assert failed(report)["centroid"].startswith("centroid off by 6 nm")


@pytest.mark.parametrize("shift", [{"B": 6}, {"B": -6}, {"A": 6}, {"A": -6}])
def test_centroid_same_either_side(tmp_path, shift):
    assert judged(tmp_path, shift=shift).item("centroid").figure == pytest.approx(6)


def gate(x, y, width=1000, height=2000):
    return selfcheck.Gate(db.Box(x, y, x + width, y + height), 0, None, None, False)


@pytest.mark.parametrize("dx, dy", [(6, 2), (2, 6)])
def test_centroid_takes_the_larger_axis(dx, dy):
    item = selfcheck.centroid_item([("GA", "GB", [gate(0, 0)], [gate(dx, dy)])])
    assert item.figure == pytest.approx(6)
    assert item.message.startswith("centroid off by 6 nm")


@pytest.mark.parametrize("nmos, pmos, worst", [(8, 6, "GNA against GNB"), (6, 8, "GPA against GPB")])
def test_centroid_takes_the_worse_pair(nmos, pmos, worst):
    item = selfcheck.centroid_item([("GNA", "GNB", [gate(0, 0)], [gate(nmos, 0)]),
                                    ("GPA", "GPB", [gate(0, 9000)], [gate(pmos, 9000)])])
    assert item.figure == pytest.approx(8)
    assert worst in item.message


def stacked(nmos, pmos):
    """The centroid item of a stacked pair whose B gates sit nmos and pmos (dx, dy) from their A gates."""
    return selfcheck.centroid_item([("GNA", "GNB", [gate(0, 0)], [gate(*nmos)]),
                                    ("GPA", "GPB", [gate(0, 9000)], [gate(pmos[0], 9000 + pmos[1])])])


@pytest.mark.parametrize("nmos, pmos, worst", [
    ((0, 3), (100, 0), "GPA against GPB"),
    ((100, 0), (0, 3), "GNA against GNB"),
    ((0, 100), (3, 0), "GNA against GNB"),
    ((3, 0), (0, 100), "GPA against GPB"),
])
def test_centroid_takes_the_worse_pair_across_axes(nmos, pmos, worst):
    item = stacked(nmos, pmos)
    assert not item.ok
    assert item.figure == pytest.approx(100)
    assert item.message.startswith(f"centroid off by 100 nm ({worst}:")


@pytest.mark.parametrize("nmos, pmos, figure, worst", [
    ((4, 4), (0, 0), 4, None),   # the larger axis, not the 5.7 nm between the centroids
    ((3, 3), (0, 4), 4, None),
    ((0, 4), (3, 3), 4, None),
    ((5, 5), (5, 0), 5, None),
    ((6, 2), (5, 5), 6, "GNA against GNB"),
    ((5, 5), (2, 6), 6, "GPA against GPB"),
])
def test_centroid_of_pairs_off_in_both_axes(nmos, pmos, figure, worst):
    item = stacked(nmos, pmos)
    assert item.figure == pytest.approx(figure)
    assert item.ok is (worst is None)
    if worst:
        assert item.message.startswith(f"centroid off by {figure} nm ({worst}:")


CAPS = [caparray.plan(2)]


@pytest.mark.parametrize("offsets, worst", [
    ({"PLUS": (0, 3), "PLUS2": (100, 0)}, "PLUS2"),
    ({"PLUS": (100, 0), "PLUS2": (0, 3)}, "PLUS"),
    ({"PLUS": (0, 100), "PLUS2": (3, 0)}, "PLUS"),
    ({"PLUS": (3, 0), "PLUS2": (0, 100)}, "PLUS2"),
])
def test_array_centroid_takes_the_worst_capacitor(tmp_path, offsets, worst):
    report = selfcheck.check(draw_two(tmp_path / "caps.gds", offsets), CAPS, 1)
    item = report.item("centroid")
    assert not report.ok
    assert item.figure == pytest.approx(100)
    assert item.message.startswith(f"centroid off by 100 nm ({worst} against the array centre:")


@pytest.mark.parametrize("offsets, figure, worst", [
    ({}, 0, None),
    ({"PLUS": (4, 4)}, 4, None),
    ({"PLUS": (3, 3), "PLUS2": (0, 4)}, 4, None),
    ({"PLUS": (0, 4), "PLUS2": (3, 3)}, 4, None),
    ({"PLUS": (5, 5), "PLUS2": (5, 0)}, 5, None),
    ({"PLUS": (6, 2), "PLUS2": (5, 5)}, 6, "PLUS"),
    ({"PLUS": (5, 5), "PLUS2": (2, 6)}, 6, "PLUS2"),
])
def test_array_centroid_off_in_both_axes(tmp_path, offsets, figure, worst):
    report = selfcheck.check(draw_two(tmp_path / "caps.gds", offsets), CAPS, 1)
    item = report.item("centroid")
    assert item.figure == pytest.approx(figure)
    assert report.ok is (worst is None), report.lines()
    if worst:
        assert item.message.startswith(f"centroid off by {figure} nm ({worst} against the array centre:")


def test_centroid_weighs_gate_area():
    # A: a 2000 nm wide gate centred at x 1000 and a 1000 nm one at x 4000 weigh in at x 2000,
    # where B sits; the plain mean of the two centres would be 500 nm off
    item = selfcheck.centroid_item([("GA", "GB", [gate(0, 0, width=2000), gate(3500, 0)],
                                     [gate(1500, 0)])])
    assert item.ok
    assert item.figure == pytest.approx(0)


def test_centroid_of_an_undriven_port_fails():
    item = selfcheck.centroid_item([("GA", "GB", [gate(0, 0)], [])])
    assert not item.ok
    assert "GB" in item.message


@pytest.mark.parametrize("case, end", [("left_missing", "left"), ("right_missing", "right")])
def test_dummy_missing_names_the_end(tmp_path, case, end):
    report = judged(tmp_path, islands=CASES[case])
    assert not report.ok
    assert failed(report)["dummies"].startswith(f"dummy missing at the {end} end of row 1")


def test_more_dummies_than_requested_fail(tmp_path):
    report = judged(tmp_path, dummies=0)
    assert "1 tied to its rail, 0 requested" in failed(report)["dummies"]


@pytest.mark.parametrize("pitch, ok", [(340, True), (335, False)])
def test_contact_spacing_rule(tmp_path, pitch, ok):
    # contacts of 160 nm at a pitch of 340 nm sit 180 nm apart, exactly the rule
    rule = round(kit.rule("Cnt_b") * 1000)
    report = judged(tmp_path, pitch=pitch)
    assert report.item("contacts").figure == pitch - 160
    assert report.ok is ok
    if not ok:
        assert failed(report)["contacts"].startswith("contact pitch: 175 nm")
        assert f"Cnt_b {rule} nm" in failed(report)["contacts"]


@pytest.mark.parametrize("pitches", [[335, 330, 345], [345, 330, 335]])
def test_contacts_report_the_closest(tmp_path, pitches):
    report = judged(tmp_path, pitch=pitches)
    assert report.item("contacts").figure == 170
    assert failed(report)["contacts"].startswith("contact pitch: 170 nm")


@pytest.mark.parametrize("block, ok", [
    ((5, 5, 340, 340), False),  # a 5 by 5 array 180 nm apart both ways
    ((4, 5, 340, 340), True),   # four columns make no large array
    ((5, 4, 340, 340), True),
    ((5, 5, 360, 340), True),   # Cnt_b1 is kept in one direction
    ((5, 5, 340, 360), True),
])
def test_large_contact_array_rule(tmp_path, block, ok):
    report = judged(tmp_path, block=block)
    assert report.ok is ok, report.lines()
    if not ok:
        assert "under Cnt_b1 200 nm" in failed(report)["contacts"]


@pytest.mark.parametrize("steps", [[355, 355, 355, 355, 360], [360, 355, 355, 355, 355]])
def test_large_contact_array_found_at_its_closest_pitch(tmp_path, steps):
    # five columns 355 nm apart hold a 5 by 5 array 195 nm apart both ways, beside one column
    # 360 nm off, which is within the grid step of the pitch
    message = failed(judged(tmp_path, block=(6, 5, steps, 355)))["contacts"]
    assert message.startswith("contact pitch: 195 nm between contacts")
    assert message.endswith("under Cnt_b1 200 nm")


@pytest.mark.parametrize("pitch, distance, rule", [
    (335, 190, "Cnt_b1 200 nm"),  # 10 nm under Cnt_b1 in the array beats 5 nm under Cnt_b
    (325, 165, "Cnt_b 180 nm"),   # 15 nm under Cnt_b beats 10 nm under Cnt_b1
])
def test_contacts_report_the_pair_furthest_under_its_rule(tmp_path, pitch, distance, rule):
    message = failed(judged(tmp_path, pitch=pitch, block=(5, 5, 350, 350)))["contacts"]
    assert message.startswith(f"contact pitch: {distance} nm between contacts")
    assert message.endswith(f"under {rule}")


@pytest.mark.parametrize("gap, ok", [(350, True), (351, False)])
def test_contacts_on_one_pitch(tmp_path, gap, ok):
    report = judged(tmp_path, odd=(1, 0, gap))
    assert report.ok is ok
    if not ok:
        assert failed(report)["contacts"].startswith(f"contact pitch: a gap of {gap} nm")


def test_missing_file_fails(tmp_path):
    report = selfcheck.check(tmp_path / "none.gds", PLAN, 1)
    assert not report.ok
    assert "does not exist" in report.lines()[0]


def test_empty_file_fails(tmp_path):
    (tmp_path / "empty.gds").write_bytes(b"")
    assert "is empty" in selfcheck.check(tmp_path / "empty.gds", PLAN, 1).lines()[0]


def test_truncated_gds_fails(tmp_path):
    whole = draw(tmp_path / "whole.gds").read_bytes()
    (tmp_path / "cut.gds").write_bytes(whole[:len(whole) // 2])
    report = selfcheck.check(tmp_path / "cut.gds", PLAN, 1)
    assert not report.ok
    assert "cannot be read as a layout" in report.lines()[0]


def test_garbled_file_fails(tmp_path):
    (tmp_path / "text.gds").write_text("not a layout\n")
    assert "cannot be read as a layout" in selfcheck.check(tmp_path / "text.gds", PLAN, 1).lines()[0]


def test_gds_without_labels_fails(tmp_path):
    report = judged(tmp_path, labels=False)
    assert not report.ok
    assert "no port labels" in report.lines()[0]


def test_top_cell_without_gates_fails(tmp_path):
    report = judged(tmp_path, gates=False)
    assert not report.ok
    assert "no gate" in report.lines()[0]


def test_shorted_ports_fail(tmp_path):
    path = draw(tmp_path / "case.gds")
    layout = db.Layout()
    layout.read(str(path))
    # a metal2 sheet over every bus joins all ports into one net
    layout.top_cell().shapes(layout.layer(10, 0)).insert(db.Box(-800, 2000, 9000, 7000))
    layout.write(str(path))
    report = selfcheck.check(path, PLAN, 1)
    assert not report.ok
    assert "are one net" in report.lines()[0]


def test_stacked_pair_checked_from_python(tmp_path):
    pair = Pair(kind="stacked", w=10, l=4, fingers=4, centroid="ABBA", dummies=1, out=tmp_path)
    report = pair.check()
    assert report.ok, report.lines()
    assert report.item("centroid").figure == pytest.approx(0)
    # two rows, each with two ends
    assert report.item("dummies").figure == 4


def test_prim_pair_prints_a_passing_check(alops, tmp_path):
    run = alops("prim", "pair", "--kind", "stacked", "--w", "10", "--l", "4", "--fingers", "4",
                "--centroid", "ABBA", "--dummies", "1", "--out", tmp_path)
    assert run.returncode == 0, run.stderr
    assert run.stdout.splitlines()[-1] == "pair: self-check passed"


def test_check_command_fails_on_the_aabb_case(alops, tmp_path):
    path = draw(tmp_path / "aabb.gds", islands=CASES["aabb"])
    run = alops("check", path, "--dummies", "1")
    assert run.returncode == 1
    assert run.stdout.startswith("aabb: centroid off by 3800 nm")


def test_check_command_reads_dummies_beside_the_gds(alops, tmp_path):
    assert alops("prim", "pair", "--dummies", "2", "--out", tmp_path).returncode == 0
    run = alops("check", tmp_path / "pair.gds")
    assert (run.returncode, run.stdout) == (0, "pair: self-check passed\n")
    run = alops("check", tmp_path / "pair.gds", "--dummies", "1")
    assert run.returncode == 1
    assert "2 tied to its rail, 1 requested" in run.stdout


@pytest.mark.parametrize("first", [None, b"* pair: a netlist without its parameters\n", b"\xff\xfe\x00pair\n"],
                         ids=["missing", "garbled", "not text"])
def test_check_command_without_a_dummy_count_fails(alops, tmp_path, first):
    path = draw(tmp_path / "case.gds")
    if first:
        (tmp_path / "case.spice").write_bytes(first)
    run = alops("check", path)
    assert run.returncode == 1
    assert "give --dummies" in run.stdout
    assert len(run.stdout.splitlines()) == 1 and not run.stderr


def test_generated_aabb_against_hand_calculation(alops, tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "src", copy / "src", ignore=shutil.ignore_patterns("__pycache__"))
    patch = ROOT / "tests" / "faults" / "pair_abba_to_aabb.patch"
    subprocess.run(["patch", "-s", "-p1", "-i", str(patch)], cwd=copy, check=True)
    env = dict(os.environ, PYTHONPATH=str(copy / "src"))
    run = subprocess.run([sys.executable, "-m", "alops", "prim", "pair", "--kind", "nmos",
                          "--w", "2", "--l", "1", "--fingers", "2", "--dummies", "1", "--out", tmp_path],
                         env=env, capture_output=True, text=True)
    assert run.returncode == 1, run.stderr

    # AABB over four fingers puts B two finger pitches from A, and A and B in islands of
    # their own, so one island end and one island gap come on top:
    # 2 * (0.16 + 2 * 0.11 + 1.0) + (2 * 0.07 + 0.16) + 0.30 = 3.36 um
    pitch = kit.rule("Cnt_a") + 2 * kit.rule("Cnt_f") + 1.0
    end = 2 * kit.rule("Cnt_c") + kit.rule("Cnt_a")
    expected = (2 * pitch + end + kit.place("island_gap")) * 1000
    assert expected == pytest.approx(3360)
    report = selfcheck.check(tmp_path / "pair.gds", PLAN, 1)
    assert report.item("centroid").figure == pytest.approx(expected, abs=1)


def test_check_prims_output_names_no_item(tmp_path):
    # design review DR7: a pass prints one line a cell, and the recipes echo nothing
    examples = list(tomllib.loads((ROOT / "design" / "prim" / "examples.toml").read_text()))
    run = subprocess.run(["make", "--no-print-directory", "check-prims", f"PRIMS={tmp_path}"], cwd=ROOT,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    assert run.stdout.splitlines() == [f"{name}: self-check passed" for name in examples]
    assert run.stderr == ""
    for word in WORDS:
        assert word not in run.stdout.lower()


def test_signoff_lists_every_example():
    examples = list(tomllib.loads((ROOT / "design" / "prim" / "examples.toml").read_text()))
    config = tomllib.loads((ROOT / "signoff" / "rxchain.toml").read_text())
    assert config["library"]["cells"] == examples
