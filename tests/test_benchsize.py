import math
from pathlib import Path
from types import SimpleNamespace

import pytest
from click.testing import CliRunner

from alops.block import writer
from alops.cli import main
from alops.size import alter, benchsize, optimise
from alops.size.benchsize import BenchError
from alops.size.optimise import Outcome

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "ac.sp"
CORNER = {"name": "tt", "process": "tt", "res": "typ", "cap": "typ", "temp": 27}
HAND = writer.read_sizes(ROOT / "design" / "rxchain" / "sizes_hand.toml")
VALUES = optimise.param_values(HAND)


def control(text):
    lines = text.splitlines()
    return lines[lines.index(".control") + 1:]


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "rxchain_param.spice"
    path.write_text(optimise.param_text(ROOT / "design" / "rxchain" / "topology", HAND, "test"))
    return path


def test_fresh_deck_sets_the_trial_by_param_lines():
    text = benchsize.fresh_deck(CORNER, 3.0, "build/size/rxchain_param.spice", BENCH, 7, VALUES)
    lines = text.splitlines()
    assert lines[0].startswith("* rxchain sizing at tt, trial 7")
    assert not [line for line in lines
                if line.lower().startswith((".nodeset", "alter @", "altermod", "alterparam", "reset"))]
    for name, value in VALUES.items():
        assert f".param {name}={optimise.number_text(value)}" in lines
    assert lines[-4:] == ['echo "trial 7 end"', "rusage time", ".endc", ".end"]


@pytest.mark.parametrize("supply", [False, True])
def test_fresh_deck_runs_the_analyses_of_the_alter_batch(netlist, supply):
    moved = {**VALUES, "stage1_nmos_w": 35.0}
    fresh = benchsize.fresh_deck(CORNER, 3.0, netlist, BENCH, 7, moved, supply)
    batched = alter.deck(CORNER, 3.0, netlist, BENCH, [(6, VALUES), (7, moved)], supply=supply)
    kept = [line for line in control(batched) if not line.startswith(("alter @", "altermod @"))]
    sixth = [line for line in optimise.trial_lines(6, {}, supply) if line != "reset"]
    assert kept[:len(sixth)] == sixth
    assert control(fresh) == kept[len(sixth):]
    assert [line for line in control(batched) if line.startswith("alter @n.xdut.xs1.xn1")]

    def head(text):
        lines = text.splitlines()
        return [line for line in lines[1:lines.index(".control")] if not line.startswith(".param stage1_nmos_w=")]

    assert head(fresh) == head(batched)
    assert ".param stage1_nmos_w=35" in fresh.splitlines()


def test_analysis_time_is_read_from_the_run(tmp_path):
    (tmp_path / "batch.exe.log").write_text("Total analysis time (seconds) = 1.5\ntrial 1 end\n"
                                            "Total analysis time (seconds) = 2.75\n")
    assert benchsize.analysis_seconds(tmp_path) == 2.75
    assert benchsize.analysis_seconds(tmp_path / "none") is None
    assert benchsize.total([1.0, 2.0]) == 3.0 and benchsize.total([1.0, None]) is None


def test_timing_gives_the_ratio_at_the_limit():
    text, ratio = benchsize.timing(2.0, 10.0, 24, (1.5, 6.0))
    assert ratio == pytest.approx(5.0)
    assert ("ratio 5.00\nthe batch is 5.00 times faster than a fresh ngspice a trial, "
            "so the 5 sought is reached") in text
    text, ratio = benchsize.timing(2.0, 9.99, 24, (1.5, 6.0))
    assert ratio < 5
    assert "only 4.99 times faster" in text and "so the 5 sought is not reached" in text


def test_timing_gives_the_analysis_time_a_trial():
    text, _ = benchsize.timing(10.0, 12.0, 4, (8.0, 8.4))
    assert text.splitlines()[0].split() == ["way", "wall", "s", "per", "trial", "s", "analysis", "s", "per",
                                            "trial", "s"]
    assert text.splitlines()[1].split() == ["batched", "10.00", "2.500", "8.00", "2.000"]
    assert text.splitlines()[2].split() == ["fresh", "12.00", "3.000", "8.40", "2.100"]
    assert ("a batched trial spends 2.000 s in ngspice's analyses and 0.500 s outside them; "
            "a fresh one 2.100 s and 0.900 s") in text
    assert text.endswith("with no time outside the analyses the batch would be at most 1.50 times faster")


def test_timing_without_an_analysis_time_says_so():
    text, _ = benchsize.timing(10.0, 12.0, 4, (None, 8.4))
    assert text.splitlines()[1].split() == ["batched", "10.00", "2.500", "-", "-"]
    assert text.endswith("ngspice printed no analysis time for some runs")


@pytest.mark.parametrize("batched, fresh", [(None, 10.0), (2.0, None), (0.0, 10.0), (2.0, 0), (-1.0, 10.0),
                                            (math.nan, 10.0), (2.0, math.inf), ("2", 10.0), (True, 10.0)])
def test_timing_refuses_a_missing_or_zero_time(batched, fresh):
    with pytest.raises(BenchError):
        benchsize.timing(batched, fresh, 24)


@pytest.mark.parametrize("analysis", [(-1.0, 2.0), (1.0, math.nan), ("1", 2.0)])
def test_timing_refuses_a_bad_analysis_time(analysis):
    with pytest.raises(BenchError):
        benchsize.timing(2.0, 10.0, 24, analysis)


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


def stand_ins(monkeypatch, batched, fresh, seconds, analysis=(8.0, 8.4)):
    """bench with its trials, runs and clock replaced: trials 0 and 1 at tt, with the outcomes
    given as {number: (figures, reason)} each way, seconds the batched and fresh wall times and
    analysis the analysis times the runs printed."""

    def ways(table):
        return {number: {"tt": Outcome(number, dict(figures), reason)} for number, (figures, reason) in table.items()}

    monkeypatch.setattr(benchsize, "draw", lambda hand, seed, count, tables: ([(0, VALUES), (1, VALUES)], 0))

    def prepare(spec, hand, topology, bench_path, folder, command, jobs):
        Path(folder).mkdir(parents=True)
        return SimpleNamespace(corners=[CORNER], cases=lambda: [(CORNER, 3.0, False)])

    monkeypatch.setattr(optimise, "prepare", prepare)
    monkeypatch.setattr(benchsize, "run_batched", lambda setup, trials, jobs: (ways(batched), analysis[0]))
    monkeypatch.setattr(benchsize, "run_fresh", lambda setup, trials, jobs: (ways(fresh), analysis[1]))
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
    assert "so the 5 sought is not reached\na batched trial spends 4.000 s in ngspice's analyses" in run.output
    assert "at most 1.50 times faster\nthe benchmark passes" in run.output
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


def test_a_run_without_an_analysis_time_fails(monkeypatch, tmp_path):
    both = {0: (GOOD, ""), 1: (GOOD, "")}
    stand_ins(monkeypatch, both, both, (10.0, 12.0), (None, 8.4))
    run = run_bench(monkeypatch, tmp_path)
    assert run.exit_code == 1, run.output
    assert run.output.endswith("the benchmark fails: a run printed no analysis time\n")


def test_no_trial_converged_fails(monkeypatch, tmp_path):
    both = {0: ({}, "no plot_op"), 1: ({}, "no plot_op")}
    stand_ins(monkeypatch, both, both, (10.0, 12.0))
    run = run_bench(monkeypatch, tmp_path)
    assert run.exit_code == 1, run.output
    assert run.output.endswith("the benchmark fails: no trial converged both ways\n")


def test_every_run_of_a_batch_is_timed(tmp_path):
    setup = optimise.Setup([{"name": "tt"}, {"name": "ss_hot"}], 3.0, None, BENCH, tmp_path)
    for folder, seconds in (("batched_tt_0", 1.5), ("batched_tt_1", 2.0), ("batched_ss_hot_0", 0.25)):
        (tmp_path / "runs" / folder).mkdir(parents=True)
        (tmp_path / "runs" / folder / "batch.log").write_text(f"Total analysis time (seconds) = {seconds}\n")
    assert benchsize.batch_seconds(setup) == [1.5, 2.0, 0.25]
    assert benchsize.total(benchsize.batch_seconds(setup)) == 3.75
    # a case with no run, or a run that printed no time, gives no total
    (tmp_path / "runs" / "batched_ss_hot_0" / "batch.log").write_text("no time here\n")
    assert benchsize.total(benchsize.batch_seconds(setup)) is None
    other = optimise.Setup([{"name": "ff_cold"}], 3.0, None, BENCH, tmp_path)
    assert benchsize.batch_seconds(other) == [None]


def test_the_analysis_time_is_split_only_for_one_run_at_a_time():
    one, _ = benchsize.timing(10.0, 12.0, 4, (8.0, 8.4))
    assert "spends 2.000 s in ngspice's analyses and 0.500 s outside them" in one
    # six runs at once sum 41.8 s of analysis into 9.2 s of wall time
    many, _ = benchsize.timing(9.22, 7.74, 2, (41.79, 37.28), jobs=6)
    assert "outside them" not in many and "6 runs went at once" in many
