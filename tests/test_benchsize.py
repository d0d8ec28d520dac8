import math
from pathlib import Path
from types import SimpleNamespace

import pytest
from click.testing import CliRunner

from alops.cli import main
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
    assert text.endswith("so the 5 sought is reached")
    text, ratio = benchsize.timing(2.0, 9.99, 24)
    assert ratio < 5
    assert "only 4.99 times faster" in text and text.endswith("so the 5 sought is not reached")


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


def test_compare_finds_a_run_that_failed_both_ways():
    result = benchsize.compare({1: outcomes(reason="no plot_op")}, {1: outcomes(reason="ngspice exited 1")}, [1], ["tt"])
    assert result.agree and not result.passed
    assert result.broken == ["trial 1 at tt, fresh: ngspice exited 1"]


GOOD = {"gain0": 60.0, "idd_ua": 4.2}


def stand_ins(monkeypatch, batched, fresh, seconds):
    """bench with its trials, runs and clock replaced: trials 0 and 1 at tt, with the outcomes
    given as {number: (figures, reason)} each way, and seconds the batched and fresh wall times."""

    def ways(table):
        return {number: {"tt": Outcome(number, dict(figures), reason)} for number, (figures, reason) in table.items()}

    monkeypatch.setattr(benchsize, "draw", lambda hand, seed, count, tables: ([(0, VALUES), (1, VALUES)], 0))
    def prepare(spec, hand, topology, bench_path, folder, command, jobs):
        Path(folder).mkdir(parents=True)
        return SimpleNamespace(corners=[CORNER])

    monkeypatch.setattr(optimise, "prepare", prepare)
    monkeypatch.setattr(optimise, "run_batch", lambda setup, trials, label, jobs: ways(batched))
    monkeypatch.setattr(benchsize, "run_fresh", lambda setup, trials, jobs: ways(fresh))
    ticks = iter([0.0, seconds[0], seconds[0], seconds[0] + seconds[1]])
    monkeypatch.setattr(benchsize, "time", SimpleNamespace(perf_counter=lambda: next(ticks)))


def run_bench(monkeypatch, tmp_path):
    # through the command, for its exit status; the spec and hand sizes are the tree's own
    monkeypatch.chdir(ROOT)
    return CliRunner().invoke(main, ["size", "bench", "--folder", str(tmp_path / "bench")])


def test_slow_batch_that_agrees_passes(monkeypatch, tmp_path):
    both = {0: (GOOD, ""), 1: (GOOD, "")}
    stand_ins(monkeypatch, both, both, (10.0, 12.0))
    run = run_bench(monkeypatch, tmp_path)
    assert run.exit_code == 0, run.output
    assert "ratio 1.20\nthe batch is only 1.20 times faster" in run.output
    assert "so the 5 sought is not reached\nthe benchmark passes" in run.output
    assert (tmp_path / "bench" / "report.txt").read_text().endswith(
        "the benchmark passes: the runs finished and the ways agree\n")


def test_fast_batch_that_agrees_passes(monkeypatch, tmp_path):
    both = {0: (GOOD, ""), 1: (GOOD, "")}
    stand_ins(monkeypatch, both, both, (2.0, 10.0))
    run = run_bench(monkeypatch, tmp_path)
    assert run.exit_code == 0, run.output
    assert "so the 5 sought is reached\n" in run.output


@pytest.mark.parametrize("factor, code", [(1 + 0.9e-6, 0), (1 + 1.1e-6, 1)])
def test_ways_apart_by_more_than_the_tolerance_fail(monkeypatch, tmp_path, factor, code):
    batched = {0: (GOOD, ""), 1: (GOOD, "")}
    fresh = {0: (GOOD, ""), 1: ({**GOOD, "gain0": 60.0 * factor}, "")}
    stand_ins(monkeypatch, batched, fresh, (10.0, 12.0))
    run = run_bench(monkeypatch, tmp_path)
    assert run.exit_code == code, run.output
    if code:
        assert "trial 1 at tt: gain0 is 60 batched and 60.00007 fresh" in run.output
        assert run.output.endswith("the benchmark fails: the ways disagree\n")


@pytest.mark.parametrize("batched, fresh, words", [
    ("no plot_op", "ngspice exited 1", "trial 1 at tt, fresh: ngspice exited 1"),
    ("the run's output cannot be read (trial 1 is printed twice)", "no plot_op",
     "trial 1 at tt, batched: the run's output cannot be read"),
    ("ngspice stopped before the trial", "ngspice stopped within the trial",
     "trial 1 at tt, fresh: ngspice stopped within the trial"),
])
def test_failed_run_fails(monkeypatch, tmp_path, batched, fresh, words):
    stand_ins(monkeypatch, {0: (GOOD, ""), 1: ({}, batched)}, {0: (GOOD, ""), 1: ({}, fresh)}, (10.0, 12.0))
    run = run_bench(monkeypatch, tmp_path)
    assert run.exit_code == 1, run.output
    assert words in run.output
    assert run.output.endswith("the benchmark fails: a run failed\n")


def test_trial_without_figures_both_ways_is_no_failed_run(monkeypatch, tmp_path):
    both = {0: (GOOD, ""), 1: ({}, "no plot_op")}
    stand_ins(monkeypatch, both, both, (10.0, 12.0))
    run = run_bench(monkeypatch, tmp_path)
    assert run.exit_code == 0, run.output
    assert "  trial 1: tt: no plot_op" in run.output


def test_no_trial_converged_fails(monkeypatch, tmp_path):
    both = {0: ({}, "no plot_op"), 1: ({}, "no plot_op")}
    stand_ins(monkeypatch, both, both, (10.0, 12.0))
    run = run_bench(monkeypatch, tmp_path)
    assert run.exit_code == 1, run.output
    assert run.output.endswith("the benchmark fails: no trial converged both ways\n")
