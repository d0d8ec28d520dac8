import math

import pytest

from alops import kit
from alops.block import chain
from alops.block.stages import StagesError

LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
gain                =  6.609318e+01
load = 0
gain_db = 66.0932
peak_db = 66.3207
load = 0.1p
gain_db = 66.1498
"""
STAGE = """| bench | figure | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| bias | ibank_ua | 0.1526 | 0.1677 | 0.1312 |
| stage1 | gain_db | 25.42 | 25.54 | 25.22 |
| stage1 | vn_nv | 38.31 | 43.85 | 32.28 |
| stage1 | idd_ua | 0.8717 | 0.9575 | 0.7492 |
| stage2 | gain_db | 20.39 | 20.52 | 20.2 |
| stage2 | idd_ua | 0.8223 | 0.9031 | 0.7069 |
| bandpass | gain_db_u | 18.98 | 18.94 | 18.9 |
| bandpass | gain_db_l | 19.09 | 18.77 | 19.25 |
| bandpass | idd_ua | 1.516 | 1.665 | 1.304 |
"""


def test_figures_by_load():
    found = chain.by_load(LOG, ("gain_db",), "ac")
    assert found == {"0": {"gain_db": 66.0932}, "0.1p": {"gain_db": 66.1498}}


@pytest.mark.parametrize("text, words", [
    (LOG.replace("load = 0.1p\ngain_db = 66.1498\n", ""), "no gain_db under load 0.1p"),
    (LOG.replace("gain_db = 66.1498", "gain_db = "), "no gain_db under load 0.1p"),
    (LOG.replace("gain_db = 66.1498", "gain_db = nan"), "not a number"),
    (LOG.replace("gain_db = 66.0932", "gain_db = 66.0932\ngain_db = 66.1"), "printed twice"),
    (LOG + "load = 0\n", "printed twice"),
    ("", "no gain_db under load 0"),
])
def test_figures_by_load_refuse_missing_or_garbled(text, words):
    with pytest.raises(StagesError, match=words):
        chain.by_load(text, ("gain_db",), "ac")


def test_stage_table_reads_tt():
    found = chain.stage_table(STAGE)
    assert found["stage1"]["vn_nv"] == 38.31 and found["bandpass"]["gain_db_l"] == 19.09


def test_stage_table_finds_tt_by_its_header():
    # the same figures with the corners in another order: tt is still the third-listed value here
    moved = "\n".join("|".join([*line.split("|")[:3], line.split("|")[4], line.split("|")[3], *line.split("|")[5:]])
                      for line in STAGE.strip().splitlines()) + "\n"
    assert "| bench | figure | ss_hot | tt | ff_cold |" in moved
    assert chain.stage_table(moved) == chain.stage_table(STAGE)


@pytest.mark.parametrize("text, words", [
    (STAGE.replace("| bias | ibank_ua | 0.1526 | 0.1677 | 0.1312 |\n", ""), "no bias ibank_ua"),
    (STAGE.replace("| 38.31 |", "| x |"), "stage1 vn_nv as 'x'"),
    (STAGE.replace("| 38.31 |", "| nan |"), "stage1 vn_nv as 'nan'"),
    (STAGE.replace("| tt |", "| typical |"), "no tt column"),
    (STAGE.split("\n", 2)[2], "no header line"),
    (STAGE + "| stage1 | vn_nv | 40.0 | 1 | 1 |\n", "stage1 vn_nv twice"),
])
def test_stage_table_refuses_missing_or_garbled(text, words):
    with pytest.raises(StagesError, match=words):
        chain.stage_table(text)


def test_pelgrom_by_hand():
    # A_VT of 7 mV um (nmos) and 4.5 mV um (pmos): an OTA pair of 4.355 x 10 um gives
    # sqrt(2) 7 / sqrt(43.55) = 1.500 mV, each PMOS mirror of 7.2 x 10 um 0.750 mV and the NMOS
    # mirror of 9.8 x 10 um 1.000 mV; together sqrt(1.5^2 + 2 * 0.75^2 + 1^2) = 2.092 mV
    assert kit.vt_mismatch("nmos") == pytest.approx(7e-3) and kit.vt_mismatch("pmos") == pytest.approx(4.5e-3)
    sizes = {"stage2.loop.ota.w": 4.355, "stage2.loop.ota.l": 10.0, "stage2.loop.mirror_p.w": 7.2,
             "stage2.loop.mirror_p.l": 10.0, "stage2.loop.mirror_n.w": 9.8, "stage2.loop.mirror_n.l": 10.0}
    assert chain.pelgrom_sigma_mv(sizes) == pytest.approx(2.0917, abs=1e-3)
    # four times the area halves it
    wider = {key: value * (2 if key.endswith(".w") else 1) for key, value in sizes.items()}
    longer = {key: value * (2 if key.endswith(".l") else 1) for key, value in wider.items()}
    assert chain.pelgrom_sigma_mv(longer) == pytest.approx(chain.pelgrom_sigma_mv(sizes) / 2)


def test_sigma_ignores_order():
    assert chain.sigma([1.0, 3.0, 2.0]) == chain.sigma([3.0, 1.0, 2.0]) == pytest.approx(1.0)
    with pytest.raises(StagesError):
        chain.sigma([1.0])


def figures(gain=66.16, loaded=66.20, noise=38.42, current=3.402):
    return {"ac": {"0": {"gain_db": gain}, "0.1p": {"gain_db": loaded}},
            "noise": {"0": {"vn_in_nv": noise}, "0.1p": {"vn_in_nv": noise}},
            "supply": {"0": {"idd_ua": current}, "0.1p": {"idd_ua": current}}}


def met(rows):
    return [row[-1] for row in rows]


STAGES = chain.stage_table(STAGE)
OFFSETS = [-1.0, 1.0] * 20
ESTIMATE = chain.sigma(OFFSETS)


def test_recorded_run_meets_every_check():
    # the figures of `alops chain` at tt on this design (doc/rxchain.rst, section Cross-checks): a
    # 40-sample sigma of 1.816 mV against 2.092 mV by Pelgrom
    spread = [value * 1.816 / ESTIMATE for value in OFFSETS]
    assert chain.sigma(spread) == pytest.approx(1.816)
    assert all(met(chain.checks(figures(), STAGES, spread, 2.092)))


# the stage sum is 25.42 + 20.39 + 18.98 = 64.79 dB unloaded and 64.90 dB loaded
@pytest.mark.parametrize("gain, ok", [(64.79 + 1.49, True), (64.79 + 1.51, False), (64.79 - 1.49, True),
                                      (64.79 - 1.51, False)])
def test_gain_check_edges(gain, ok):
    assert met(chain.checks(figures(gain=gain), STAGES, OFFSETS, ESTIMATE))[0] is ok


@pytest.mark.parametrize("noise, ok", [(38.31 * 1.19, True), (38.31 * 1.21, False), (38.31 * 0.81, True),
                                       (38.31 * 0.79, False)])
def test_noise_check_edges(noise, ok):
    assert met(chain.checks(figures(noise=noise), STAGES, OFFSETS, ESTIMATE))[2] is ok


# the parts add up to 0.8717 + 0.8223 + 1.516 + 0.1526 = 3.3626 uA
@pytest.mark.parametrize("current, ok", [(3.3626 * 1.049, True), (3.3626 * 1.051, False), (3.3626 * 0.951, True),
                                         (3.3626 * 0.949, False)])
def test_current_check_edges(current, ok):
    assert met(chain.checks(figures(current=current), STAGES, OFFSETS, ESTIMATE))[3] is ok


@pytest.mark.parametrize("estimate, ok", [(ESTIMATE * 1.49, True), (ESTIMATE * 1.51, False),
                                          (ESTIMATE / 1.49, True), (ESTIMATE / 1.51, False)])
def test_offset_check_edges(estimate, ok):
    assert met(chain.checks(figures(), STAGES, OFFSETS, estimate))[4] is ok


def test_table_marks_a_miss():
    rows = chain.checks(figures(gain=70.0), STAGES, OFFSETS, ESTIMATE)
    text = chain.table(rows)
    assert text.count("MISS") == 1 and math.isfinite(rows[0][1])
