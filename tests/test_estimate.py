import copy
import math

import pytest

from alops import kit
from alops.block import layout, views, writer
from alops.size import estimate
from alops.size.estimate import EstimateError, Part, Row

SIZES = writer.read_sizes("design/rxchain/sizes.toml")
# a 5 um channel
CASE_FLOORPLAN = "tests/cases/estimate_floorplan.toml"
DB = 20 / math.log(10)


@pytest.fixture
def mismatch(monkeypatch):
    """10 mV um for the NMOS and 20 mV um for the PMOS, so that a pair of W L = 2 um2 has a
    threshold sigma of 10 and 20 mV."""
    monkeypatch.setattr(kit, "vt_mismatch", {"nmos": 0.01, "pmos": 0.02}.__getitem__)


def small_sizes():
    sizes = {}
    for key in ("stage1.nmos", "stage1.pmos", "stage1.loop.ota", "stage1.loop.mirror_p", "stage1.loop.mirror_n",
                "stage2.loop.ota", "stage2.loop.mirror_p", "stage2.loop.mirror_n", "bias.nmos", "bias.pmos",
                "bias.nmos_fine", "bandpass.mirror_p", "bandpass.mirror_n"):
        sizes[f"{key}.w"], sizes[f"{key}.l"] = 1.0, 2.0
    # stage 2's input pairs at W L = 8 um2, 5 and 10 mV
    for key in ("stage2.nmos", "stage2.pmos"):
        sizes[f"{key}.w"], sizes[f"{key}.l"] = 4.0, 2.0
    for group in ("tn1", "tp1", "tn2", "tp2", "tb1", "tb4"):
        sizes[f"bias.units.{group}"] = 2
    return sizes


def small_op():
    op = {"s1.n": (3e-6, 1e-7), "s1.p": (1e-6, 1e-7), "s1.ota": (1e-7, 1e-9), "s1.ota_mp": (0.5e-7, 1e-9),
          "s1.ota_mn": (2e-7, 1e-9), "s1.corr": (1e-7, 0.1e-6),
          "s2.n": (1e-6, 1e-7), "s2.p": (3e-6, 1e-7), "s2.ota": (1e-7, 1e-9), "s2.ota_mp": (1e-7, 1e-9),
          "s2.ota_mn": (1e-7, 1e-9), "s2.corr": (1e-7, -0.2e-6),
          "bp.mp": (1e-6, 1e-7), "bp.mn": (3e-6, 1e-7), "load.mp": (1e-6, 1e-7), "load.mn": (4e-6, 1e-7),
          "tail.tp1": (10e-6, 1e-6), "tail.tn1": (10e-6, 1e-6), "tail.tb1": (10e-6, 1e-6), "tail.tb4": (10e-6, 1e-6)}
    return {name: {"gm": gm, "id": current} for name, (gm, current) in op.items()}


def test_offsets_by_hand(mismatch):
    found = estimate.offsets(small_sizes(), small_op())
    one, two = found["stage1"], found["stage2"]
    # 10 and 20 mV pairs weighted 3 : 1 by gm, then 5 and 10 mV pairs weighted 1 : 3
    assert one["input_sigma_mv"] == pytest.approx(math.sqrt(30 ** 2 + 20 ** 2) / 4)
    assert two["input_sigma_mv"] == pytest.approx(math.sqrt(5 ** 2 + 30 ** 2) / 4)
    # the OTA's 10 mV pair, its 20 mV PMOS mirrors at half its gm and its 10 mV NMOS mirror at twice
    assert one["ota_sigma_mv"] == pytest.approx(math.sqrt(100 + 2 * 100 + 400))
    assert two["ota_sigma_mv"] == pytest.approx(math.sqrt(100 + 2 * 400 + 100))
    assert one["residual_mv"] == pytest.approx(3 * math.sqrt(700))
    assert two["residual_mv"] == pytest.approx(3 * math.sqrt(1000))
    assert one["correction_ua"] == pytest.approx(0.2)
    assert two["correction_ua"] == pytest.approx(0.4)
    # 4 uS times mV gives nA
    assert one["needed_ua"] == pytest.approx(1.3 * 4 * 3 * math.sqrt(1300) / 4 * 1e-3)
    # stage 2 cancels its own offset and stage 1's residual sigma, not stage 1's input offset
    cancelled = math.hypot(math.sqrt(925) / 4, math.sqrt(700))
    assert two["needed_ua"] == pytest.approx(1.3 * 4 * 3 * cancelled * 1e-3)


def test_gain_sigma_by_hand(mismatch):
    terms = estimate.gain_terms(small_sizes(), small_op())
    # two units of W L = 2 um2: 5 mV NMOS and 10 mV PMOS, times gm/ID 10
    assert terms["gm1_tail"] == pytest.approx(0.05)
    assert terms["g2_tail"] == pytest.approx(0.05)
    assert terms["stage1"] == pytest.approx(math.hypot(3 * 0.05, 1 * 0.1) / 4)
    assert terms["stage2"] == pytest.approx(math.hypot(1 * 0.05, 3 * 0.1) / 4)
    # 20 mV PMOS mirrors at gm/ID 10, a 10 mV NMOS mirror at 30 and 40, halved by (k_p2 + k_n k_p1) / 2
    assert terms["gm1_mirrors"] == pytest.approx(math.sqrt(2 * 0.2 ** 2 + 0.3 ** 2) / 2)
    assert terms["g2_mirrors"] == pytest.approx(math.sqrt(2 * 0.2 ** 2 + 0.4 ** 2) / 2)
    total = math.sqrt(0.0325 / 16 + 0.0925 / 16 + 2 * 0.05 ** 2 + 0.17 / 4 + 0.24 / 4)
    assert estimate.gain_sigma(small_sizes(), small_op()) == pytest.approx(DB * total)
    assert DB * total == pytest.approx(2.9496, abs=0.001)


def test_stage_gain_weights_each_tail_by_its_pair(mismatch):
    sizes = small_sizes()
    sizes["bias.units.tn1"] = 8
    op = small_op()
    # stage 1's NMOS carries 3 of 4 parts of its gm, so its quieter tail lowers the sigma most
    assert estimate.gain_terms(sizes, op)["stage1"] == pytest.approx(math.hypot(3 * 0.025, 1 * 0.1) / 4)
    op["s1.n"], op["s1.p"] = op["s1.p"], op["s1.n"]
    assert estimate.gain_terms(sizes, op)["stage1"] == pytest.approx(math.hypot(1 * 0.025, 3 * 0.1) / 4)


def test_mirror_share_at_ratio_one_is_the_pair(mismatch):
    op = small_op()
    pmos = estimate.gm_id(op, "bp.mp") * estimate.pair_spread("pmos", 1.0, 2.0)
    nmos = estimate.gm_id(op, "bp.mn") * estimate.pair_spread("nmos", 1.0, 2.0)
    pair = math.sqrt(2 * pmos ** 2 + nmos ** 2) / 2
    assert estimate.mirror_share(small_sizes(), op, "bandpass", "bp.mp", "bp.mn", 1) == pair
    sizes = small_sizes()
    sizes["bandpass.mirror_p.ratio"] = 1
    assert estimate.gain_terms(sizes, op)["gm1_mirrors"] == pair
    assert estimate.gain_terms(small_sizes(), op)["gm1_mirrors"] == pair


def test_mirror_share_at_ratio_four(mismatch):
    sizes = small_sizes()
    sizes["bandpass.mirror_p.ratio"] = 4
    terms = estimate.gain_terms(sizes, small_op())
    # a 14.1 mV unit against four: 14.1 sqrt(1.25) mV, so 0.2 sqrt(5 / 8) at gm/ID 10
    assert terms["gm1_mirrors"] == pytest.approx(math.sqrt(2 * 0.04 * 5 / 8 + 0.3 ** 2) / 2)
    assert terms["g2_mirrors"] == pytest.approx(math.sqrt(2 * 0.04 * 5 / 8 + 0.4 ** 2) / 2)
    # the stages' loop OTAs have no ratio
    assert estimate.offsets(sizes, small_op()) == estimate.offsets(small_sizes(), small_op())


@pytest.mark.parametrize("ratio", [0, 1.5, -2, "2"])
def test_mirror_ratio_refused(mismatch, fits, ratio):
    sizes = small_sizes()
    sizes["bandpass.mirror_p.ratio"] = ratio
    with pytest.raises(EstimateError, match=r"bandpass\.mirror_p\.ratio"):
        estimate.gain_terms(sizes, small_op())
    sizes = dict(SIZES, **{"bandpass.mirror_p.ratio": ratio})
    with pytest.raises(EstimateError, match=r"bandpass\.mirror_p\.ratio"):
        estimate.area(sizes, fits)


def test_pelgrom_by_kind():
    assert estimate.pair_spread("nmos", 1.0, 2.0) == pytest.approx(kit.vt_mismatch("nmos"))
    assert estimate.pair_spread("pmos", 1.0, 2.0) == pytest.approx(kit.vt_mismatch("pmos"))
    assert estimate.group_spread("nmos", 1.0, 2.0, 2) == pytest.approx(kit.vt_mismatch("nmos") / 2)
    assert kit.vt_mismatch("nmos") > kit.vt_mismatch("pmos")


def test_compression():
    assert estimate.compression_db(0.1, 20.0) == pytest.approx(40 * math.log10(math.cosh(1.0)))
    assert estimate.compression_db(-0.1, 20.0) == estimate.compression_db(0.1, 20.0)
    assert estimate.compression_db(0.0, 20.0) == 0.0
    # DR11: 30 mV on a linear range 2 n UT of 67 mV costs about 1.7 dB
    assert estimate.compression_db(0.030, 2 / 0.067) == pytest.approx(1.7, abs=0.05)
    with pytest.raises(EstimateError):
        estimate.compression_db(0.01, 0.0)
    with pytest.raises(EstimateError):
        estimate.compression_db(float("nan"), 20.0)


@pytest.mark.parametrize("name", ["s1.n", "s2.ota_mn", "s1.corr", "bp.mn", "load.mp", "tail.tb4"])
def test_missing_operating_point(mismatch, name):
    op = small_op()
    del op[name]
    with pytest.raises(EstimateError, match=name.replace(".", r"\.")):
        estimate.offsets(small_sizes(), op)
        estimate.gain_sigma(small_sizes(), op)


@pytest.mark.parametrize("entry", [{"gm": 1e-6}, {"gm": "x", "id": 1e-7}, {"gm": 0.0, "id": 1e-7},
                                   {"gm": 1e-6, "id": float("inf")}])
def test_garbled_operating_point(mismatch, entry):
    op = small_op()
    op["s1.p"] = entry
    with pytest.raises(EstimateError, match=r"s1\.p"):
        estimate.offsets(small_sizes(), op)


@pytest.mark.parametrize("key", ["stage2.pmos.l", "bias.units.tb4", "stage1.loop.mirror_n.w"])
def test_missing_size(mismatch, key):
    sizes = small_sizes()
    del sizes[key]
    with pytest.raises(EstimateError, match=key.replace(".", r"\.")):
        estimate.offsets(sizes, small_op())
        estimate.gain_sigma(sizes, small_op())


def test_error_is_a_value_error():
    assert issubclass(EstimateError, ValueError)


# area

def test_row_and_ring_by_hand():
    pitch = views.finger_pitch(1.0)
    assert pitch == pytest.approx(1.38)
    part = Part("stacked", [Row("nmos", 2.0, 1.0, 6), Row("pmos", 3.0, 1.0, 6)], 5.0)
    assert estimate.part_area(part, 4.0, 6.0) == pytest.approx((6 * 1.38 + 4) * (8 + 9 + 5))
    assert estimate.pmos_area(part, 4.0, 6.0) == pytest.approx((6 * 1.38 + 4) * 9)
    assert estimate.ring_area(2.0, 100.0) == pytest.approx(2 * 40 + 16)
    assert estimate.ring_area(2.0, 0.0) == 0.0


def test_cell_names():
    part = estimate.cell_part("pair_stacked_w3p775_wp7p91_l4_f8_abba_d1_g5")
    assert part.gap == 5.0 and [(row.kind, row.w, row.l, row.gates) for row in part.rows] == \
        [("nmos", 3.775, 4.0, 18), ("pmos", 7.91, 4.0, 18)]
    assert estimate.cell_part("mirror_nmos_2x2_w4p9_l10_d1").rows == [Row("nmos", 4.9, 10.0, 6)]
    assert estimate.cell_part("row_pmos_w0p3_l10_d1").rows == [Row("pmos", 0.3, 10.0, 4)]
    assert estimate.cell_part("pair_nmos_w2p18_l10_f2_abba_d1").rows == [Row("nmos", 2.18, 10.0, 6)]
    assert estimate.cell_part("res_c2_w0p5_l48p87_s42_d1") is None


def synthetic_fits(end, height):
    cells = ["pair_nmos_w2p18_l10_f2_abba_d1", "mirror_nmos_2x2_w4p9_l10_d1", "row_pmos_w0p3_l10_d1",
             "pair_stacked_w2p5_wp2p5_l1_f2_abba_d1_g5"]
    parts = {f"p{k}": {"cell": cell, "area_um2": estimate.part_area(estimate.cell_part(cell), end, height)}
             for k, cell in enumerate(cells)}
    return {"stage": {stage: {"area_um2": 1.0, "parts": parts} for stage in estimate.DRAWN}}


def test_row_model_recovers_its_own_rows():
    model = estimate.row_model(synthetic_fits(4.0, 6.0))
    assert model.end == pytest.approx(4.0)
    assert model.height == pytest.approx(6.0)
    assert model.worst == pytest.approx(0.0, abs=1e-9)


@pytest.fixture(scope="module")
def fits():
    return estimate.read_fits("design/rxchain/area.toml")


def test_mim_by_hand(fits):
    found = estimate.area(SIZES, fits)
    plate = (57.68 + 2 * 0.6) ** 2
    array = 5.25 * fits["array"]["per_pf_um2"]
    # the loop, bias-line and low-pass plates, the 10 by 10 um kick capacitor, C1 and C2
    assert found["plates_um2"] == pytest.approx(5 * plate + 11.2 ** 2)
    assert found["array_um2"] == pytest.approx(array)
    assert found["mim_um2"] == pytest.approx(found["plates_um2"] + found["array_um2"])
    cells = found["cells"]
    assert cells["dpamp1"]["mim_um2"] == cells["dpamp2"]["mim_um2"] == pytest.approx(plate)
    assert cells["bias_bank"]["mim_um2"] == pytest.approx(2 * plate)
    assert cells["bias_bank"]["beside_um2"] == pytest.approx(11.2 ** 2)
    assert cells["bandpass"]["mim_um2"] == pytest.approx(plate + array)


class Flat(estimate.RowModel):
    """A row model of 100 um2 a transistor part, none of it PMOS."""

    def area(self, part):
        return 100.0

    def pmos(self, part):
        return 0.0


def flat_fits():
    """Plates without margin, 400 um2/pF for C1 and C2, no resistor or ring area and an allowance
    of 2, so that a stage's 6 parts take 1,200 um2, the bias bank's 9 take 1,800 and the
    band-pass's 13 take 2,600."""
    resistors = {"w0p5_s50": {"fixed_um2": 0.0, "per_um_um2": 0.0}}
    return estimate.Fits(rows=Flat(0.0, 0.0, [], 0.0), margin=0.0, array=400.0, arrays=resistors, psub=0.0,
                         nwell=0.0, allowance=2.0, drawn={})


def flat_sizes():
    sizes = dict(SIZES)
    for key, side in (("stage1.loop.capacitor", 40.0), ("stage2.loop.capacitor", 20.0), ("bias.decouple", 10.0),
                      ("bandpass.filter_c", 10.0)):
        sizes[f"{key}.w"] = sizes[f"{key}.l"] = side
    sizes["bias.startup.kick_w"] = sizes["bias.startup.kick_l"] = 5.0
    sizes["bandpass.c1.c_pf"], sizes["bandpass.c2.c_pf"] = 10.0, 0.25
    return sizes


def test_cells_summed_by_hand():
    found = estimate.area(flat_sizes(), flat_fits(), CASE_FLOORPLAN)
    cells = {name: entry["estimate_um2"] for name, entry in found["cells"].items()}
    # stage 1's plate wins, stage 2's devices, the bias bank's devices with the kick beside
    # them, and the band-pass's low-pass plate with 10.25 pF of C1 and C2
    assert cells == pytest.approx({"dpamp1": 1600.0, "dpamp2": 1200.0, "bias_bank": 1825.0, "bandpass": 4200.0})
    assert found["cells_um2"] == pytest.approx(8825.0)
    assert found["packing_um2"] == pytest.approx(2 * math.sqrt(3 * 2 * 5 * 8825) + 30)
    assert found["total_um2"] == pytest.approx(8825.0 + found["packing_um2"])
    # the whole block's MIM against its devices would have given 6,800
    assert max(found["mim_um2"], found["devices_um2"] * found["allowance"]) == pytest.approx(6800.0)


def test_kick_capacitor_lies_beside_the_bias_bank():
    sizes = flat_sizes()
    sizes["bias.decouple.w"] = sizes["bias.decouple.l"] = 40.0
    found = estimate.area(sizes, flat_fits(), CASE_FLOORPLAN)["cells"]["bias_bank"]
    assert found["estimate_um2"] == pytest.approx(3200.0 + 25.0)
    sizes["bias.startup.kick_w"] = 20.0
    found = estimate.area(sizes, flat_fits(), CASE_FLOORPLAN)["cells"]["bias_bank"]
    assert found["estimate_um2"] == pytest.approx(3200.0 + 100.0)


def test_packing_by_hand():
    # four cells of 16,000 um2 with 5 um along and 3 um between: H = sqrt(16,000 * 5 / 9) = 94.28 um,
    # (16,000 / H + 9) (H + 5) = 17,742.06 um2
    height = math.sqrt(16000 * 5 / 9)
    box = (16000 / height + 9) * (height + 5)
    assert box - 16000 == pytest.approx(1742.06, abs=0.01)
    assert estimate.packing([1000.0, 3000.0, 5000.0, 7000.0], 5.0, 3.0) == pytest.approx(box - 16000)
    # a lone cell has no neighbour, so nothing is added
    assert estimate.packing([16000.0], 5.0, 3.0) == 0.0
    assert estimate.read_top(CASE_FLOORPLAN) == pytest.approx((5.0, 2.0))


def test_band_pass_mirror_rows_follow_the_ratio():
    def rows(sizes, kind):
        return [part.rows[0].gates for part in estimate.bandpass_parts(sizes).parts
                if part.name == "mirror" and part.rows[0].kind == kind]

    sizes = dict(SIZES)
    sizes.pop("bandpass.mirror_p.ratio", None)
    fingers, _ = layout.fingers([sizes["bandpass.mirror_p.w"]], even=True)
    today = estimate.mirror(sizes, "bandpass.mirror_p", "pmos").rows[0].gates
    assert rows(sizes, "pmos") == rows(dict(sizes, **{"bandpass.mirror_p.ratio": 1}), "pmos") == [today] * 6
    assert today == 2 * fingers + 2
    tripled = dict(sizes, **{"bandpass.mirror_p.ratio": 3})
    assert rows(tripled, "pmos") == [4 * fingers + 2] * 6
    assert rows(tripled, "nmos") == rows(sizes, "nmos")
    assert estimate.stage_parts(tripled, "stage1") == estimate.stage_parts(sizes, "stage1")


@pytest.mark.parametrize("text, words", [
    ("[dpamp]\ngap = 3.0\n", r"no \[top\] section"),
    ("top = 3\n", r"no \[top\] section"),
    ("[top]\nbetween = [\"b\"]\npitch_um = 1.0\n", "tracks .* not a list of net names"),
    ("[top]\ntracks = []\nbetween = [\"b\"]\npitch_um = 1.0\n", "tracks .* not a list of net names"),
    ("[top]\ntracks = [1, 2]\nbetween = [\"b\"]\npitch_um = 1.0\n", "tracks .* not a list of net names"),
    ("[top]\ntracks = [\"a\"]\npitch_um = 1.0\n", "between .* not a list of net names"),
    ("[top]\ntracks = [\"a\"]\nbetween = \"b\"\npitch_um = 1.0\n", "between .* not a list of net names"),
    ("[top]\ntracks = [\"a\"]\nbetween = [\"b\"]\n", "gives no pitch_um"),
    ("[top]\ntracks = [\"a\"]\nbetween = [\"b\"]\npitch_um = \"x\"\n", "pitch_um .* not a finite number"),
    ("[top]\ntracks = [\"a\"]\nbetween = [\"b\"]\npitch_um = 0.0\n", "pitch_um .* not above zero"),
    ("[top\ntracks = 1\n", "not TOML"),
])
def test_top_section_missing_or_garbled(fits, tmp_path, text, words):
    path = tmp_path / "floorplan.toml"
    path.write_text(text)
    with pytest.raises(EstimateError, match=words) as raised:
        estimate.area(SIZES, fits, path)
    assert "\n" not in str(raised.value)


def test_missing_floorplan(fits, tmp_path):
    with pytest.raises(EstimateError, match="cannot be read"):
        estimate.area(SIZES, fits, tmp_path / "none.toml")


def test_a_cell_is_the_larger_of_its_plates_and_its_devices(fits):
    sizes = dict(SIZES)
    found = estimate.area(sizes, fits)["cells"]["dpamp2"]
    assert found["estimate_um2"] > found["plates_um2"]
    sizes["stage2.loop.capacitor.w"] = sizes["stage2.loop.capacitor.l"] = 200.0
    found = estimate.area(sizes, fits)["cells"]["dpamp2"]
    assert found["estimate_um2"] == pytest.approx(201.2 ** 2)


@pytest.mark.parametrize("damage", ["array", "plate", "ring", "resarray", "stage", "cell", "area"])
def test_incomplete_fits(fits, damage):
    broken = copy.deepcopy(fits)
    if damage == "cell":
        broken["stage"]["dpamp1"]["parts"]["ota"]["cell"] = "pair_nmos_wide"
    elif damage == "area":
        broken["stage"]["dpamp2"]["parts"]["ota"]["area_um2"] = "x"
    else:
        del broken[damage]
    with pytest.raises(EstimateError):
        estimate.area(SIZES, broken)


def test_garbled_fits_file(tmp_path):
    path = tmp_path / "area.toml"
    path.write_text("[plate\nmargin_um = 0.6\n")
    with pytest.raises(EstimateError, match="not TOML"):
        estimate.area(SIZES, path)
    with pytest.raises(EstimateError, match="cannot be read"):
        estimate.area(SIZES, tmp_path / "missing.toml")


def test_missing_size_for_the_area(fits):
    sizes = dict(SIZES)
    del sizes["bias.startup.kick_w"]
    with pytest.raises(EstimateError, match=r"bias\.startup\.kick_w"):
        estimate.area(sizes, fits)


def test_resistor_width_without_a_fit(fits):
    sizes = dict(SIZES)
    sizes["stage2.load.w"] = 0.8
    with pytest.raises(EstimateError, match="0.5 and 0.8 um wide"):
        estimate.area(sizes, fits)
    sizes.update({f"{key}.w": 0.8 for key in estimate.RESISTORS})
    with pytest.raises(EstimateError, match=r"resarray\.w0p8_s50"):
        estimate.area(sizes, fits)


@pytest.mark.parametrize("cell", estimate.DRAWN)
def test_drawn_stage_against_its_estimate(fits, cell, drawn_stages):
    """The estimate of a drawn stage alone (its rows, resistors, rings and loop plate) within 20 %
    of its bounding box as this tree draws it. The wiring allowance is fitted on these same two
    stages, so this holds the row and ring models and the spread between the stages, not the
    allowance itself."""
    run, folder = drawn_stages
    assert run.returncode == 0, run.stderr
    drawn = views.box_area(views.cell_box(folder / f"{cell}.gds", cell))
    found = estimate.area(SIZES, fits)["cells"][cell]["estimate_um2"]
    assert found == pytest.approx(drawn, rel=0.2)
