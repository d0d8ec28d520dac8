import math
from pathlib import Path

import pytest

from alops.size import benchsize, optimise
from alops.size.benchsize import BenchError
from alops.size.optimise import Outcome

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "ac.sp"
CORNER = {"name": "tt", "process": "tt", "res": "typ", "cap": "typ", "temp": 27}
VALUES = {"stage1_nmos_w": 30.18, "bias_units_tp1": 16, "stage2_load_l": 1634.57}
NODESETS = [".nodeset v(xdut.vbn)=0.4555"]


def control(text):
    lines = text.splitlines()
    return lines[lines.index(".control") + 1:]


def test_fresh_deck_sets_the_trial_by_param_lines():
    text = benchsize.fresh_deck(CORNER, 3.0, "build/size/rxchain_param.spice", BENCH, 7, VALUES, NODESETS)
    lines = text.splitlines()
    assert lines[0].startswith("* rxchain sizing at tt, trial 7")
    assert not [line for line in lines if line.lower().startswith(("alterparam", "reset"))]
    for name, value in VALUES.items():
        assert f".param {name}={optimise.number_text(value)}" in lines
    assert NODESETS[0] in lines
    assert lines.index(NODESETS[0]) < lines.index(".control")
    assert lines[-2:] == [".endc", ".end"]


def test_fresh_deck_runs_the_analyses_of_the_batch():
    fresh = benchsize.fresh_deck(CORNER, 3.0, "rxchain_param.spice", BENCH, 7, VALUES, NODESETS)
    batched = optimise.deck(CORNER, 3.0, "rxchain_param.spice", BENCH, [(7, VALUES)], NODESETS)
    kept = [line for line in control(batched) if not line.lower().startswith(("alterparam", "reset"))]
    assert control(fresh) == kept
    assert fresh.splitlines()[1:fresh.splitlines().index(".control")] == \
        batched.splitlines()[1:batched.splitlines().index(".control")]


def test_timing_gives_the_ratio_at_the_limit():
    text, ratio = benchsize.timing(2.0, 10.0, 24)
    assert ratio == pytest.approx(5.0)
    assert "at least the 5 required" in text
    text, ratio = benchsize.timing(2.0, 9.99, 24)
    assert ratio < 5
    assert "only 4.99 times faster" in text and "under the 5 required" in text


@pytest.mark.parametrize("batched, fresh", [(None, 10.0), (2.0, None), (0.0, 10.0), (2.0, 0), (-1.0, 10.0),
                                            (math.nan, 10.0), (2.0, math.inf), ("2", 10.0), (True, 10.0)])
def test_timing_refuses_a_missing_or_zero_time(batched, fresh):
    with pytest.raises(BenchError):
        benchsize.timing(batched, fresh, 24)


@pytest.mark.parametrize("trials", [0, None, 2.5])
def test_timing_refuses_a_count_of_no_trials(trials):
    with pytest.raises(BenchError):
        benchsize.timing(2.0, 10.0, trials)


def outcomes(figures=None, reason=""):
    return {"tt": Outcome(1, dict(figures or {}), reason)}


def test_compare_holds_figures_within_the_tolerance():
    near = benchsize.compare({1: outcomes({"gain0": 60.0})}, {1: outcomes({"gain0": 60.0 * (1 + 0.9e-6)})}, [1], ["tt"])
    assert near.agree and near.converged == [1]
    far = benchsize.compare({1: outcomes({"gain0": 60.0})}, {1: outcomes({"gain0": 60.0 * (1 + 1.1e-6)})}, [1], ["tt"])
    assert not far.agree and far.converged == []
    assert "gain0" in far.disagreements[0]


def test_compare_finds_a_trial_converged_one_way_only_in_both_orders():
    good, bad = outcomes({"gain0": 60.0}), outcomes(reason="no plot_op")
    for batched, fresh, lone in ((good, bad, "batched"), (bad, good, "fresh")):
        result = benchsize.compare({1: batched}, {1: fresh}, [1], ["tt"])
        assert not result.agree
        assert f"converged {lone} only" in result.disagreements[0]


def test_compare_counts_a_trial_failed_both_ways():
    result = benchsize.compare({1: outcomes(reason="no plot_op")}, {1: outcomes(reason="no plot_op")}, [1], ["tt"])
    assert result.agree and result.converged == [] and list(result.failed) == [1]


def test_compare_refuses_a_missing_outcome():
    result = benchsize.compare({1: outcomes({"gain0": 60.0})}, {}, [1], ["tt"])
    assert not result.agree and "no outcome fresh" in result.disagreements[0]
