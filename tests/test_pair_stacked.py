import re

import klayout.db as db
import pytest

from alops import kit
from alops.prim import pair as pair_module
from alops.prim.common import ParamError
from alops.prim.pair import Pair, recorded_dummies
from alops.prim.units import area_text, length_text
from conftest import drawn_taps, written_taps

REFUSED = [
    (["--kind", "stacked", "--wp", "0.295"], "--wp"),
    (["--kind", "stacked", "--wp", "10.005"], "--wp"),
    (["--kind", "stacked", "--wp", "7.912"], "--wp"),
    (["--kind", "stacked", "--wp", "abc"], "--wp"),
    (["--kind", "stacked", "--wp", ""], "--wp"),
    (["--kind", "nmos", "--wp", "2"], "--wp"),
    (["--kind", "pmos", "--wp", "2"], "--wp"),
    (["--kind", "stacked", "--w", "0.295", "--wp", "2"], "--w"),
    (["--kind", "stacked", "--w", "10.005", "--wp", "2"], "--w"),
    (["--kind", "stacked", "--gap", "1.495"], "--gap"),
    (["--kind", "stacked", "--gap", "20.005"], "--gap"),
    (["--kind", "stacked", "--gap", "5.002"], "--gap"),
    (["--kind", "stacked", "--gap", "nan"], "--gap"),
    (["--kind", "stacked", "--gap", "5um"], "--gap"),
    (["--kind", "nmos", "--gap", "5"], "--gap"),
    (["--kind", "pmos", "--gap", "1.5"], "--gap"),
]

# a finger above the PCell limit names the way out
TOO_WIDE = [
    ["--kind", "nmos", "--w", "10.005"],
    ["--kind", "stacked", "--w", "12"],
    ["--kind", "stacked", "--w", "2", "--wp", "10.005"],
]

# parameters and the wp and gap they give
ACCEPTED = [
    ({"wp": 0.3}, 0.3, 1.5),
    ({"wp": 10}, 10.0, 1.5),
    ({"gap": 1.5}, 2.0, 1.5),
    ({"gap": 20}, 2.0, 20.0),
    ({"w": 10, "wp": 0.3, "gap": "5u"}, 0.3, 5.0),
]

CELLS = {
    # the stage pair of design/prim/examples.toml
    "stage": ["--w", "3.775", "--wp", "7.91", "--l", "4", "--fingers", "8", "--centroid", "ABBA", "--gap", "5"],
    "stage_near": ["--w", "3.775", "--wp", "7.91", "--l", "4", "--fingers", "8", "--centroid", "ABBA"],
    "abab": ["--w", "1", "--wp", "2.5", "--l", "0.5", "--fingers", "2", "--centroid", "ABAB", "--gap", "5"],
    "abab_near": ["--w", "1", "--wp", "2.5", "--l", "0.5", "--fingers", "2", "--centroid", "ABAB"],
}
WIDTHS = {"stage": (3775, 7910), "stage_near": (3775, 7910), "abab": (1000, 2500), "abab_near": (1000, 2500)}
GAPS = {"stage": 5000, "stage_near": 1500, "abab": 5000, "abab_near": 1500}


@pytest.mark.parametrize("args, option", REFUSED, ids=[" ".join(args) for args, _ in REFUSED])
def test_cli_refuses(alops, tmp_path, args, option):
    out = tmp_path / "out"
    run = alops("prim", "pair", *args, "--out", out)
    assert run.returncode == 2, run.stdout + run.stderr
    lines = run.stderr.splitlines()
    assert len(lines) == 1, run.stderr
    assert re.search(rf"{re.escape(option)}\b", lines[0]), lines[0]
    assert sorted(tmp_path.rglob("*")) == []


@pytest.mark.parametrize("args", TOO_WIDE, ids=[" ".join(args) for args in TOO_WIDE])
def test_too_wide_finger_asks_for_more_fingers(alops, tmp_path, args):
    run = alops("prim", "pair", *args, "--out", tmp_path / "out")
    assert run.returncode == 2, run.stdout + run.stderr
    assert re.search(r"0\.3 to 10 um per finger", run.stderr), run.stderr
    assert "more fingers" in run.stderr


@pytest.mark.parametrize("params, wp, gap", ACCEPTED, ids=[str(params) for params, *_ in ACCEPTED])
def test_api_accepts_edges(tmp_path, params, wp, gap):
    pair = Pair(kind="stacked", out=tmp_path, **params)
    assert (pair.wp, pair.gap) == (wp, gap)


def test_defaults_follow_w_and_row_gap(tmp_path):
    pair = Pair(kind="stacked", w=3.5, out=tmp_path)
    assert (pair.wp, pair.gap) == (3.5, kit.place("row_gap"))
    assert pair.params["wp"] == 3.5 and pair.params["gap"] == kit.place("row_gap")


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
@pytest.mark.parametrize("param, value", [("wp", 2.0), ("gap", 1.5)])
def test_api_refuses_stacked_options_for_one_device(tmp_path, kind, param, value):
    with pytest.raises(ParamError) as error:
        Pair(kind=kind, out=tmp_path, **{param: value})
    assert error.value.param == param


@pytest.mark.parametrize("order", [("nmos", "pmos"), ("pmos", "nmos")])
def test_width_takes_the_tighter_limits(monkeypatch, order):
    limits = {"nmos": {"minW": 0.3, "maxW": 10.0}, "pmos": {"minW": 0.5, "maxW": 8.0}}
    monkeypatch.setattr(pair_module.kit, "limits", lambda device: limits[device])
    assert pair_module.finger_width("w", 0.5, list(order)) == 0.5
    assert pair_module.finger_width("w", 8, list(order)) == 8.0
    for value in (0.495, 8.005):
        with pytest.raises(ParamError):
            pair_module.finger_width("w", value, list(order))


def test_netlist_writes_pmos_fingers_of_wp(tmp_path):
    pair = Pair(kind="stacked", w=3.775, wp=7.91, l=4, fingers=8, dummies=1, gap=5, name="stage", out=tmp_path)
    lines = pair.netlist().splitlines()
    widths = {}
    for line in lines:
        fields = line.split()
        if line.startswith("M"):
            widths.setdefault(fields[5], set()).add(fields[6])
    assert widths == {"sg13_hv_nmos": {"w=3.775u"}, "sg13_hv_pmos": {"w=7.91u"}}
    assert lines[0].endswith("(kind stacked, w 3.775, wp 7.91, l 4, fingers 8, ABBA, gap 5, dummies 1)")

    pair.spice()
    assert recorded_dummies(tmp_path / "stage.gds") == 1


def test_one_device_record_is_unchanged(tmp_path):
    first = Pair(kind="nmos", w=2, l=1, fingers=2, out=tmp_path).netlist().splitlines()[0]
    assert first.endswith("(kind nmos, w 2, l 1, fingers 2, ABBA, dummies 1)")


@pytest.fixture(scope="module")
def built(tmp_path_factory, alops):
    out = tmp_path_factory.mktemp("stacked")
    for name, args in CELLS.items():
        run = alops("prim", "pair", "--kind", "stacked", "--dummies", "1", *args, "--name", name, "--out", out)
        assert run.returncode == 0, run.stderr
        assert run.stdout.splitlines()[-1] == f"{name}: self-check passed"
    return out


def shapes(name, built):
    layout = db.Layout()
    layout.read(str(built / f"{name}.gds"))
    top = layout.top_cell()
    return layout, top, lambda layer: db.Region(top.begin_shapes_rec(layout.layer(*kit.layer(layer))))


def rows_apart(name, built):
    """The empty band between the NMOS and the PMOS rows, and the bottom of the well, in nm.

    The band is sought in every layer but the well, the p implant and the Metal3 joins, between
    the top of the NMOS gates and the bottom of the PMOS gates."""
    layout, top, region = shapes(name, built)
    well = region("NWell").merged()
    gates = (region("GatPoly") & region("Activ")).merged()
    low = max(gate.bbox().top for gate in (gates - well).each())
    high = min(gate.bbox().bottom for gate in (gates & well).each())
    skipped = {kit.layer(layer) for layer in ("NWell", "pSD", "Via2", "Metal3")}
    spans = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) in skipped:
            continue
        for polygon in db.Region(top.begin_shapes_rec(index)).each():
            box = polygon.bbox()
            if box.top > low and box.bottom < high:
                spans.append((max(box.bottom, low), min(box.top, high)))
    holes = []
    reach = low
    for bottom, top_edge in sorted(spans):
        if bottom > reach:
            holes.append((reach, bottom))
        reach = max(reach, top_edge)
    if reach < high:
        holes.append((reach, high))
    assert holes, f"{name}: no space between the NMOS and the PMOS rows"
    return max(holes, key=lambda hole: hole[1] - hole[0]), well.bbox().bottom


@pytest.mark.parametrize("name", CELLS)
def test_gate_widths(built, name):
    _, _, region = shapes(name, built)
    well = region("NWell").merged()
    gates = (region("GatPoly") & region("Activ")).merged()
    nmos = {gate.bbox().height() for gate in (gates - well).each()}
    pmos = {gate.bbox().height() for gate in (gates & well).each()}
    assert (nmos, pmos) == ({WIDTHS[name][0]}, {WIDTHS[name][1]})


@pytest.mark.parametrize("name", CELLS)
def test_gap_between_row_outlines(built, name):
    (bottom, top), well = rows_apart(name, built)
    margin = round(kit.place("well_margin") * 1000)
    assert well - bottom >= GAPS[name]
    if name.startswith("abab"):
        # the PMOS row turns its tap, and with it its well edge, to the NMOS row
        assert well - bottom == GAPS[name]
    else:
        # the PMOS row turns its gate buses to the NMOS row, and its outline counts its well
        # margin beyond them
        assert top - bottom == GAPS[name] + margin


@pytest.mark.parametrize("name", CELLS)
def test_tap_area_matches_netlist(built, name):
    drawn = drawn_taps(built / f"{name}.gds")
    written = written_taps(built / f"{name}.spice")
    assert all(drawn.values())
    for tap, values in drawn.items():
        assert written[tap] == sorted((f"A={area_text(area)}", f"P={length_text(perimeter)}")
                                      for area, perimeter in values)


def test_wider_gap_only_moves_the_pmos_rows(built):
    _, _, near = shapes("stage_near", built)
    _, _, far = shapes("stage", built)
    shift = round((5 - kit.place("row_gap")) * 1000)
    assert far("Metal1").bbox().height() - near("Metal1").bbox().height() == shift
    assert ((far("Activ") - far("NWell")) ^ (near("Activ") - near("NWell"))).is_empty()
