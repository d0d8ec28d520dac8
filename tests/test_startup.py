import math

import pytest

from test_benches import project, run_bench, values

# VBN relaxes toward a fifth of the supply (0.6 V) through 1 MOhm and its capacitor, and VOUT
# follows twice VBN through 1 MOhm and 2 nF, so its operating point is 1.2 V
HELD = """* stand-in for rxchain: VBN on an RC toward 0.6 V, and VOUT twice VBN behind an RC of 2 ms
.subckt rxchain VDD VSS VINP VINN VOUT
rinp VINP VSS 1meg
rinn VINN VSS 1meg
rload VDD VSS 3meg
elevel level VSS VDD VSS 0.2
rbias level vbn 1meg
cbias vbn VSS {bias}
edrive drive VSS vbn VSS 2
rout drive VOUT 1meg
cout VOUT VSS 2n
.ends rxchain
"""


def held(text, name):
    """The values printed under a name after the held case's line."""
    _, _, case = text.partition("hold = vbn\n")
    return values(case, name)


@pytest.fixture(scope="module")
def settled(tmp_path_factory):
    root = project(tmp_path_factory.mktemp("settled"), HELD.format(bias="10p"))
    return run_bench(root, "startup")["tt"].read_text()


def test_held_case_times_the_last_entry(settled):
    # released at 20 us from 0.35 V, VBN is 0.6 V - 0.25 V exp(-t / 10 us) and VOUT, twice that
    # behind 2 ms, is 1.2 V - 0.5 V (2 ms exp(-t / 2 ms) - 10 us exp(-t / 10 us)) / 1.99 ms.
    # It enters the 10 mV band for good at 2 ms ln(50 * 2 / 1.99) = 7.834 ms after the release.
    # The bench times the last sample outside the band, with steps of 100 us there, so the figure
    # can come out up to 0.1 ms early.
    assert held(settled, "bias_ok") == [1]
    assert held(settled, "idd_end_pct") == [pytest.approx(0, abs=0.01)]
    assert held(settled, "vbn_end_mv") == [pytest.approx(0, abs=0.01)]
    ready, = held(settled, "t_ready_ms")
    expected = 2 * math.log(50 * 2 / 1.99)
    assert expected - 0.11 <= ready <= expected + 0.01


def test_held_vbn_starts_at_0v35(settled):
    # the operating point sees the switch open, the transient's first point sees it closed
    assert values(settled, "vbn_op_v") == [pytest.approx(0.6, abs=1e-4)]
    assert held(settled, "vbn_held_v") == [pytest.approx(0.35, abs=1e-4)]


def test_held_case_fails_a_vbn_that_stays_low(tmp_path):
    # with 1 uF, VBN is 0.6 V - 0.25 V exp(-30 ms / 1 s), 242.6 mV under its operating point, at the
    # end of the run, so the case counts the whole 30 ms from the release
    text = run_bench(project(tmp_path, HELD.format(bias="1u")), "startup")["tt"].read_text()
    assert held(text, "vbn_end_mv") == [pytest.approx(-250 * math.exp(-0.03), rel=1e-3)]
    assert held(text, "bias_ok") == [0]
    assert held(text, "t_ready_ms") == [pytest.approx(30.0)]
