import tomllib
from pathlib import Path
from types import SimpleNamespace

import klayout.db as db
import pytest

from alops import kit
from alops.block import views
from alops.block.views import ViewError

CASES = Path(__file__).resolve().parent / "cases"
NETLIST = CASES / "views_netcap.spice"
COMPARE = CASES / "views_compare.md"


def box(layout, cell, name, *coords):
    cell.shapes(layout.layer(*kit.layer(name))).insert(db.Box(*coords))


def small_cell(path, extra_top=False, layers=True):
    """A cell with every layer the picture draws, a Metal1 frame with a hole, and the rppd body
    and Metal2 only in a child placed twice."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("demo")
    if layers:
        child = layout.create_cell("child")
        box(layout, top, "NWell", 0, 0, 20000, 10000)
        box(layout, top, "Activ", 1000, 1000, 5000, 4000)
        box(layout, top, "GatPoly", 2000, 500, 2500, 4500)
        frame = db.Polygon(db.Box(6000, 1000, 12000, 7000))
        frame.insert_hole(db.Box(7000, 2000, 11000, 6000))
        top.shapes(layout.layer(*kit.layer("Metal1"))).insert(frame)
        box(layout, top, "Metal3", 13000, 0, 13500, 10000)
        box(layout, top, "Metal4", 14000, 0, 14500, 10000)
        box(layout, top, "MIM", 15000, 1000, 19000, 5000)
        box(layout, top, "TopMetal1", 15500, 1500, 18500, 4500)
        box(layout, child, "PolyRes", 0, 0, 500, 3000)
        box(layout, child, "Metal2", 0, 3000, 500, 3500)
        for x in (1000, 3000):
            top.insert(db.CellInstArray(child.cell_index(), db.Trans(x, 5000)))
    else:
        box(layout, top, "Cont", 0, 0, 160, 160)
    if extra_top:
        box(layout, layout.create_cell("other"), "Activ", 0, 0, 1000, 1000)
    layout.write(str(path))
    return path


# picture

def test_picture_is_small_and_repeatable(tmp_path):
    gds = small_cell(tmp_path / "demo.gds")
    first = views.picture(gds, tmp_path / "one.png").read_bytes()
    second = views.picture(gds, tmp_path / "two.png").read_bytes()
    assert first[:8] == b"\x89PNG\r\n\x1a\n"
    assert first == second
    assert len(first) < 150_000
    assert b"Software" not in first and b"tIME" not in first


def test_picture_draws_the_whole_tree(tmp_path):
    from matplotlib.image import imread

    gds = small_cell(tmp_path / "demo.gds")
    pixels = imread(views.picture(gds, tmp_path / "demo.png"))[:, :, :3]
    # the rppd body is drawn opaque, and only the child cell holds it
    body = (abs(pixels - [0xf0 / 255, 0xa0 / 255, 0x20 / 255]).max(axis=2) < 0.02).sum()
    assert body > 20


@pytest.mark.parametrize("case", ["missing", "garbled", "truncated", "empty", "two tops", "no layers"])
def test_picture_refuses(tmp_path, alops, case):
    gds = tmp_path / "bad.gds"
    if case == "garbled":
        gds.write_bytes(bytes(range(256)) * 8)
    elif case == "truncated":
        gds.write_bytes(small_cell(tmp_path / "whole.gds").read_bytes()[:300])
    elif case == "empty":
        gds.write_bytes(b"")
    elif case == "two tops":
        small_cell(gds, extra_top=True)
    elif case == "no layers":
        small_cell(gds, layers=False)
    with pytest.raises(ViewError):
        views.picture(gds, tmp_path / "bad.png")
    run = alops("picture", gds, "--out", tmp_path / "bad.png")
    assert run.returncode == 1
    assert len(run.stderr.strip().splitlines()) == 1 and run.stderr.startswith("alops: ")
    assert not (tmp_path / "bad.png").exists()


# extracted capacitance

def test_net_capacitance_by_hand():
    totals = views.net_capacitance(NETLIST.read_text())
    # OUTP: 10 + 2.5 + 4 + 1.5 + 3 fF, and its 7 fF to itself does not count
    assert totals["OUTP"] == pytest.approx(21.0)
    # vss is VSS, and ota is OTA, as SPICE reads names
    assert totals["OUTN"] == pytest.approx(11.5)
    assert totals["VSS"] == pytest.approx(36.0)
    assert totals["ota"] == pytest.approx(22.0)
    assert "vss" not in totals and "OTA" not in totals


def test_coupling():
    found = views.coupling(NETLIST.read_text(), "outp")
    assert found == pytest.approx({"VSS": 10.0, "VDD": 2.5, "OUTN": 5.5, "net_1": 3.0})
    with pytest.raises(ViewError, match="TX"):
        views.coupling(NETLIST.read_text(), "TX")


def test_largest_other_in_both_orders():
    text = NETLIST.read_text()
    backwards = "\n".join(reversed(text.splitlines()))
    for netlist in (text, backwards):
        rows = {row[0].lower(): row for row in views.netcap_rows(netlist, ["OUTP", "OUTN", "OTA"])}
        assert rows["outp"][1:4] == pytest.approx((21.0, 10.0, 2.5))
        assert rows["outp"][4:] == ("OUTN", pytest.approx(5.5))
        assert rows["outn"][4] == "OUTP"
        # a tie goes to the first name
        assert rows["ota"][4:] == ("b", pytest.approx(1.0))


@pytest.mark.parametrize("line", ["Cw10 OUTP VSS", "Cw10 OUTP VSS ten", "Cw10 OUTP VSS -1f",
                                  "Cw10 OUTP VSS 1f 2f", "Cw10 OUTP VSS nan"])
def test_garbled_capacitor(line):
    text = NETLIST.read_text()
    with pytest.raises(ViewError, match=f"line {len(text.splitlines()) + 1}:"):
        views.net_capacitance(text + line + "\n")


def test_no_capacitors():
    with pytest.raises(ViewError, match="no Cw"):
        views.net_capacitance("* nothing\n.subckt a b\n.ends\n")


def test_netcap_command(alops, tmp_path):
    run = alops("netcap", NETLIST, "OUTP", "ota")
    assert run.returncode == 0, run.stderr
    assert "| OUTP | 21.00 | 10.00 | 2.50 | OUTN | 5.50 |" in run.stdout
    assert "| ota | 22.00 | 20.00 | 0.00 | b | 1.00 |" in run.stdout
    missing = alops("netcap", NETLIST, "OUTP", "TC")
    assert missing.returncode == 1 and "TC" in missing.stderr
    assert len(missing.stderr.strip().splitlines()) == 1
    assert alops("netcap", tmp_path / "none.spice", "OUTP").returncode == 1


# fits

def test_line_fit_and_its_worst_residual():
    offset, slope, worst = views.line_fit([1, 2, 3], [3.0, 5.0, 7.0])
    assert (offset, slope, worst) == pytest.approx((1.0, 2.0, 0.0))
    high = views.line_fit([0, 1, 2, 3], [0.0, 1.5, 2.0, 3.0])[2]
    low = views.line_fit([0, 1, 2, 3], [0.0, 1.0, 2.5, 3.0])[2]
    assert high == pytest.approx(low) and high > 0.3
    with pytest.raises(ViewError):
        views.line_fit([2, 2], [1.0, 2.0])


STAGE_PAIR = {"kind": "stacked", "w": 2.5, "wp": 2.5, "l": 1.0, "centroid": "ABBA", "dummies": 1, "gap": 5.0}


def test_pair_fit_against_hand_and_a_second_drawing(tmp_path):
    from alops.prim.pair import Pair

    fit = views.fit_pair(STAGE_PAIR, tmp_path, "fit", fingers=(2, 4))
    # each finger of each device adds one gate pitch to the ABBA row
    pitch = STAGE_PAIR["l"] + kit.rule("Cnt_a") + 2 * kit.rule("Cnt_f")
    assert fit["per_finger_um2"] == pytest.approx(2 * pitch * fit["height_um"][0], rel=0.02)
    gds, _ = Pair(**STAGE_PAIR, fingers=8, name="check", out=tmp_path).build()
    drawn = views.box_area(views.cell_box(gds))
    assert drawn == pytest.approx(fit["fixed_um2"] + 8 * fit["per_finger_um2"], rel=0.02)


def test_resarray_fit_against_hand_and_a_second_drawing(tmp_path):
    from alops.prim.resarray import ResArray

    params = {"r": 50e3, "count": 2, "w": 0.5, "segment": 10, "dummies": 1}
    fit = views.fit_resarray(params, tmp_path, "fit")
    # a stripe of body and the PCell's space per segment, over the body of a segment
    pitch = 0.5 + kit.quantity("rppd_minPS") * 1e6
    hand = pitch * fit["height_um"][-1] / fit["segment_um"][-1]
    assert fit["per_um_um2"] == pytest.approx(hand, rel=0.1)
    array = ResArray(r=75e3, **{key: params[key] for key in ("count", "w", "segment", "dummies")},
                     name="check", out=tmp_path)
    gds, _ = array.build()
    body = array.count * array.n * array.length
    drawn = views.box_area(views.cell_box(gds))
    assert drawn == pytest.approx(fit["fixed_um2"] + fit["per_um_um2"] * body, rel=0.05)


def test_plate_against_the_plan():
    sized = views.plate_area(5.0, kit.rule("Mim_c"), 0.0)
    assert sized["bbox_um2"] == pytest.approx(3467, rel=0.002)
    assert sized["bbox_um2"] == pytest.approx((sized["side_um"] + 2 * 0.6) ** 2)
    assert views.plate_area(5.0, 0.6, 3.0)["spaced_um2"] == pytest.approx((sized["side_um"] + 4.2) ** 2)


def test_plate_margin_of_a_drawn_cmim(tmp_path):
    from alops.prim.caparray import CapArray

    gds, _ = CapArray(c="0.5p", unit="0.5p", name="plate", out=tmp_path).build()
    margin, width, height = views.plate_margin(gds)
    assert margin == pytest.approx(kit.rule("Mim_c"))
    assert width == pytest.approx(height)


def plate_cell(path, sides, count=1):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("stage")
    for index in range(count):
        cell = layout.create_cell(f"cmim{index}")
        box(layout, cell, "MIM", 0, 0, 10000, 10000)
        left, bottom, right, top_side = sides
        box(layout, cell, "Metal5", -left, -bottom, 10000 + right, 10000 + top_side)
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(index * 20000, 0)))
    layout.write(str(path))
    return path


@pytest.mark.parametrize("sides, count", [((600, 600, 700, 600), 1), ((700, 600, 600, 600), 1),
                                          ((600, 600, 600, 600), 2), ((600, 600, 600, 600), 0)])
def test_plate_margin_refuses(tmp_path, sides, count):
    with pytest.raises(ViewError):
        views.plate_margin(plate_cell(tmp_path / "plate.gds", sides, count))


def array_example(folder, text='[cap_bandpass]\nprimitive = "caparray"\nc = "5p"\nc2 = "0.25p"\nunit = "0.25p"\n'):
    examples = folder / "examples.toml"
    examples.write_text(text)
    layout = db.Layout()
    layout.dbu = 0.001
    box(layout, layout.create_cell("cap_bandpass"), "MIM", 0, 0, 100000, 52500)
    layout.write(str(folder / "cap_bandpass.gds"))
    return examples


def test_array_density_by_hand(tmp_path):
    found = views.fit_array(array_example(tmp_path), tmp_path)
    assert found["c_pf"] == pytest.approx([5.0, 0.25])
    assert found["bbox_um2"] == pytest.approx(5250.0)
    assert found["per_pf_um2"] == pytest.approx(1000.0)
    fits = {"pair": {}, "resarray": {}, "plate": {"bbox_um2": 3466.85}, "array": found, "ring": {}, "stage": {},
            "extraction": views.gain_loss(COMPARE.read_text()), "compare": "build/stages/compare.md"}
    assert tomllib.loads(views.area_text("alops area-fit", fits))["array"]["per_pf_um2"] == pytest.approx(1000.0)


@pytest.mark.parametrize("case", ["no gds", "not an array", "garbled"])
def test_array_density_refuses(tmp_path, case):
    examples = array_example(tmp_path)
    if case == "no gds":
        (tmp_path / "cap_bandpass.gds").unlink()
    elif case == "not an array":
        examples.write_text('[cap_bandpass]\nprimitive = "pair"\n')
    else:
        examples.write_text('[cap_bandpass\nprimitive = "caparray"\n')
    with pytest.raises(ViewError):
        views.fit_array(examples, tmp_path)


def test_ring_bands_by_hand():
    assert views.ring_band("psub") == pytest.approx(1.0 + 0.78 + 0.03)
    assert views.ring_band("nwell") == pytest.approx(1.0 + 0.78 + 0.8)


@pytest.mark.parametrize("kind", ["psub", "nwell"])
def test_judge_ring_limits(kind):
    band, slack = views.ring_band(kind), views.ring_slack()
    core = (0.0, 0.0, 10.0, 10.0)
    views.judge_ring(kind, core, (-band, -band, 10 + band, 10 + band))
    views.judge_ring(kind, core, (-band - slack, -band, 10 + band, 10 + band + slack))
    for drawn in [(-band + 0.005, -band, 10 + band, 10 + band), (-band, -band, 10 + band - 0.005, 10 + band),
                  (-band - slack - 0.005, -band, 10 + band, 10 + band),
                  (-band, -band, 10 + band, 10 + band + slack + 0.005)]:
        with pytest.raises(ViewError):
            views.judge_ring(kind, core, drawn)


@pytest.mark.parametrize("kind, device", [("psub", "nmos"), ("nwell", "pmos")])
def test_drawn_ring_against_hand(tmp_path, kind, device):
    from alops.prim.mirror import Mirror

    core = Mirror(ratio="1:2", kind=device, w=2, l=1, name="core", out=tmp_path)
    fit = views.fit_ring(kind, core, tmp_path)
    band = views.ring_band(kind)
    assert fit["added_um2"] == pytest.approx(band * fit["perimeter_um"] + 4 * band ** 2, rel=0.1)


def stage_cell(path, names):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("dpamp1")
    for index, name in enumerate(names):
        cell = layout.create_cell(name)
        box(layout, cell, "Activ", 0, 0, 4000, 2000 * (index + 1))
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(0, 10000 * index)))
    layout.write(str(path))
    return path


def test_stage_areas(tmp_path):
    parts = [SimpleNamespace(name="loads", cell="res"), SimpleNamespace(name="input", cell="pair")]
    gds = stage_cell(tmp_path / "dpamp1.gds", ["res", "pair"])
    found = views.stage_areas(gds, "dpamp1", parts)
    assert found["area_um2"] == pytest.approx(4 * 14)
    assert found["parts"]["loads"] == {"cell": "res", "area_um2": pytest.approx(8.0)}
    assert found["parts_um2"] == pytest.approx(8 + 16)
    with pytest.raises(ViewError, match="make build"):
        views.stage_areas(gds, "dpamp1", parts + [SimpleNamespace(name="ota", cell="ota")])
    with pytest.raises(ViewError, match="dpamp2"):
        views.stage_areas(gds, "dpamp2", parts)


# the gain lost to extraction

def test_gain_loss():
    found = views.gain_loss(COMPARE.read_text())
    assert list(found) == ["stage1", "stage2"]
    assert list(found["stage1"]) == ["gain_db"]
    assert found["stage1"]["gain_db"][0] == ("tt", 25.44, 25.19, pytest.approx(-0.25), True)


GARBLED = {
    "columns": ("| stage1 | gain_db | tt | 25.44 | 25.19 | -0.250 dB | yes |",
                "| stage1 | gain_db | tt | 25.44 | 25.19 | -0.250 dB |"),
    "number": ("| 25.44 | 25.19 | -0.250 dB |", "| 25.44 | n/a | -0.250 dB |"),
    "unit": ("| 25.44 | 25.19 | -0.250 dB |", "| 25.44 | 25.19 | -0.250 |"),
    "swapped": ("| 25.44 | 25.19 | -0.250 dB |", "| 25.19 | 25.44 | -0.250 dB |"),
    "within": ("-0.250 dB | yes |", "-0.250 dB | maybe |"),
    "twice": ("| stage2 | gain_db | ff_cold |", "| stage2 | gain_db | tt |"),
    "header": ("| bench | figure | corner |", "| bench | figure | case |"),
}


@pytest.mark.parametrize("case", list(GARBLED))
def test_gain_loss_refuses(case):
    old, new = GARBLED[case]
    text = COMPARE.read_text()
    assert old in text
    with pytest.raises(ViewError):
        views.gain_loss(text.replace(old, new, 1))


def test_gain_loss_refuses_a_table_without_gains():
    text = "\n".join(line for line in COMPARE.read_text().splitlines() if "gain" not in line)
    with pytest.raises(ViewError, match="no gain"):
        views.gain_loss(text)
    with pytest.raises(ViewError, match="before the header"):
        views.gain_loss("\n".join(COMPARE.read_text().splitlines()[2:]))


def test_area_fit_needs_the_comparison(alops, tmp_path):
    run = alops("area-fit", "--compare", tmp_path / "compare.md", "--out", tmp_path / "area.toml",
                "--scratch", tmp_path / "scratch")
    assert run.returncode == 1
    assert run.stderr.strip().endswith("run make stages first")
    assert len(run.stderr.strip().splitlines()) == 1
    garbled = tmp_path / "garbled.md"
    garbled.write_text(COMPARE.read_text().replace("25.19", "x"))
    run = alops("area-fit", "--compare", garbled, "--out", tmp_path / "area.toml", "--scratch", tmp_path / "scratch")
    assert run.returncode == 1 and len(run.stderr.strip().splitlines()) == 1
    assert not (tmp_path / "area.toml").exists() and not (tmp_path / "scratch").exists()


def test_area_text_is_toml():
    pair = {"model": "area = fixed + per_finger * fingers", "fingers": [2, 4], "area_um2": [10.0, 20.0]}
    fits = {"pair": {"dpamp1": pair}, "resarray": {"w0p5_s35": {"per_um_um2": 0.81}},
            "plate": {"bbox_um2": 3466.85}, "ring": {"psub": {"band_um": 1.81}},
            "stage": {"dpamp1": {"area_um2": 18829.9, "parts": {"loads": {"cell": "res", "area_um2": 3429.06}}}},
            "extraction": views.gain_loss(COMPARE.read_text()), "compare": "build/stages/compare.md"}
    text = views.area_text("alops area-fit", fits)
    assert text.splitlines()[0] == "# generated by alops area-fit; do not edit"
    table = tomllib.loads(text)
    assert table["pair"]["dpamp1"]["fingers"] == [2, 4]
    assert table["stage"]["dpamp1"]["parts"]["loads"]["area_um2"] == pytest.approx(3429.06)
    assert table["extraction"]["stage1"]["gain_db"]["lost_db"] == pytest.approx([0.25, 0.3, 0.2])
    assert table["extraction"]["source"] == "build/stages/compare.md"
    with pytest.raises(ViewError):
        views.toml_value(float("nan"))


def test_comparison_read_after_its_generated_line():
    text = COMPARE.read_text()
    assert views.gain_loss("Generated by `alops stages --extracted` on 2026-12-24.\n\n" + text) == views.gain_loss(text)
    lines = text.splitlines()
    with pytest.raises(ViewError):
        views.gain_loss("\n".join(lines[:3] + ["Generated by `alops stages --extracted`."] + lines[3:]))
