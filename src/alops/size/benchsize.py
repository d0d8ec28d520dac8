import math
import os
import re
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from alops.size import alter, optimise

TRIALS = 24
SPEEDUP = 5.0
TOLERANCE = 1e-6
# reasons that optimise and run_fresh give to a run that ended early or printed what cannot be read
RUN_FAILURES = ("ngspice exited", "ngspice stopped", "the run's output cannot be read")


class BenchError(ValueError):
    """A benchmark that cannot run or be judged: one line."""


def draw(hand, seed, count=TRIALS, tables="build/gmid"):
    """count trials as (number, .param values), trial 0 the hand sizes and the rest asked of an
    in-memory study, and how many asked trials had no sizes."""
    import optuna

    optuna.logging.set_verbosity(optuna.logging.WARNING)
    study = optuna.create_study(direction="minimize", sampler=optimise.sampler_for(seed, 0))
    study.enqueue_trial(optimise.hand_values(hand))
    trials, refused = [], 0
    while len(trials) < count:
        trial = study.ask()
        try:
            sizes = optimise.trial_sizes(optimise.suggest(trial), hand, tables)
        except ValueError as error:
            if trial.number == 0:
                raise BenchError(f"the hand sizes give no trial ({error})") from None
            refused += 1
            if refused > count:
                raise BenchError(f"{refused} asked trials in a row had no sizes (the last: {error})") from None
            study.tell(trial, state=optuna.trial.TrialState.FAIL)
            continue
        trials.append((trial.number, optimise.param_values(sizes)))
    return trials, refused


def fresh_deck(corner, vdd, netlist, bench, number, values, supply=False):
    """One trial alone at one corner: its sizes as .param lines and the analyses of a batched
    trial, without alter, alterparam or reset, and ngspice's analysis time at the end."""
    lines = [f"* rxchain sizing at {corner['name']}, trial {number} alone",
             *optimise.corner_header(corner, vdd),
             *(f".param {name}={optimise.number_text(value)}" for name, value in values.items()),
             f".include {Path(netlist).resolve()}",
             *optimise.bench_lines(bench),
             ".control",
             *(line for line in optimise.trial_lines(number, {}, supply) if line.strip().lower() != "reset"),
             "rusage time",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = (\S+)\s*$", re.MULTILINE)


def analysis_seconds(folder):
    """The analysis time that ngspice printed last in a run's output, or None."""
    text = ""
    for name in ("batch.log", "batch.exe.log"):
        try:
            text += (Path(folder) / name).read_text(errors="replace")
        except OSError:
            pass
    try:
        seconds = float(ANALYSIS.findall(text)[-1])
    except (IndexError, ValueError):
        return None
    return seconds if math.isfinite(seconds) and seconds >= 0 else None


def total(seconds):
    return None if any(value is None for value in seconds) else sum(seconds)


def run_batched(setup, trials, jobs=1):
    """Each trial's Outcome at every case by alter, one ngspice run a case, and the analysis
    time of all those runs (None when a run printed none)."""
    result = alter.run_batch(setup, trials, "batched", jobs)
    return result, total(batch_seconds(setup))


def batch_seconds(setup, label="batched"):
    """The analysis time of each run of a batch: every case's runs, folders LABEL_CASE_INDEX, a
    case without a run counted as a run that printed none."""
    seconds = []
    for corner, _, _ in setup.cases():
        folders = sorted((Path(setup.folder) / "runs").glob(f"{label}_{corner['name']}_*"))
        seconds += [analysis_seconds(folder) for folder in folders] or [None]
    return seconds


def run_fresh(setup, trials, jobs=1):
    """Each trial's Outcome at every case, {number: {case: Outcome}}, one ngspice run a trial
    and case, at most jobs at once, and the analysis time of all those runs."""

    def one(item):
        (corner, vdd, supply), (number, values) = item
        text = fresh_deck(corner, vdd, setup.netlist, setup.bench, number, values, supply)
        folder = Path(setup.folder) / "runs" / f"fresh_{corner['name']}_{number:02d}"
        status, output = optimise.run_deck(text, folder)
        try:
            outcome = optimise.parse(output, [number], supply)[0]
        except optimise.TrialParseError as error:
            outcome = optimise.Outcome(number, reason=f"the run's output cannot be read ({error})")
        if status != 0 and outcome.feasible:
            outcome.reason = f"ngspice exited {status}"
        return corner["name"], outcome, analysis_seconds(folder)

    work = [(case, trial) for case in setup.cases() for trial in trials]
    result = {number: {} for number, _ in trials}
    seconds = []
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        for name, outcome, spent in pool.map(one, work):
            result[outcome.number][name] = outcome
            seconds.append(spent)
    return result, total(seconds)


def relative_difference(first, second):
    if first == second:
        return 0.0
    return abs(first - second) / max(abs(first), abs(second))


def run_failed(outcome):
    return outcome.reason.startswith(RUN_FAILURES)


@dataclass
class Comparison:
    """The trials that converged both ways at every corner, those that converged neither way,
    every disagreement between the ways, and every run that failed where neither way converged."""

    converged: list = field(default_factory=list)
    failed: dict = field(default_factory=dict)
    disagreements: list = field(default_factory=list)
    broken: list = field(default_factory=list)
    largest: float = 0.0

    @property
    def agree(self):
        return not self.disagreements

    @property
    def passed(self):
        return bool(self.converged) and self.agree and not self.broken


def compare(batched, fresh, numbers, corners, tolerance=TOLERANCE):
    """Hold the figures of both ways to each other, trial by trial and corner by corner."""
    comparison = Comparison()
    for number in numbers:
        reasons, agreed = [], True
        for corner in corners:
            first = batched.get(number, {}).get(corner)
            second = fresh.get(number, {}).get(corner)
            if first is None or second is None:
                comparison.disagreements.append(f"trial {number} at {corner}: "
                                                f"no outcome {'batched' if first is None else 'fresh'}")
                agreed = False
                continue
            if first.feasible != second.feasible:
                lone, other = ("batched", second) if first.feasible else ("fresh", first)
                comparison.disagreements.append(f"trial {number} at {corner}: converged {lone} only "
                                                f"(the other way: {other.reason})")
                agreed = False
                continue
            if not first.feasible:
                reasons.append(f"{corner}: {first.reason}")
                comparison.broken += [f"trial {number} at {corner}, {way}: {outcome.reason}"
                                      for way, outcome in (("batched", first), ("fresh", second))
                                      if run_failed(outcome)]
                continue
            if set(first.figures) != set(second.figures):
                comparison.disagreements.append(f"trial {number} at {corner}: the ways give different figures")
                agreed = False
                continue
            for key, value in first.figures.items():
                difference = relative_difference(value, second.figures[key])
                comparison.largest = max(comparison.largest, difference)
                if difference > tolerance:
                    comparison.disagreements.append(f"trial {number} at {corner}: {key} is {value:.7g} batched "
                                                    f"and {second.figures[key]:.7g} fresh")
                    agreed = False
        if not agreed:
            continue
        if reasons:
            comparison.failed[number] = "; ".join(reasons)
        else:
            comparison.converged.append(number)
    return comparison


def seconds_of(name, value, allow_zero=False):
    if value is None:
        raise BenchError(f"the {name} runs have no time")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BenchError(f"the {name} time {value!r} is not a number of seconds")
    if value < 0 or (value == 0 and not allow_zero):
        raise BenchError(f"the {name} time is {value:g} s; a run takes some time")
    return value


def timing(batched, fresh, trials, analysis=(None, None), jobs=1):
    """The timing table, ngspice's analysis time (None where a run printed none) beside the
    wall time, and the ratio of fresh to batched wall time. The analysis time is summed over
    the runs, so it is split from the wall time only when one run went at a time."""
    for name, value in (("batched", batched), ("fresh", fresh)):
        seconds_of(name, value)
    for name, value in zip(("batched analysis", "fresh analysis"), analysis):
        if value is not None:
            seconds_of(name, value, allow_zero=True)
    if isinstance(trials, bool) or not isinstance(trials, int) or trials < 1:
        raise BenchError(f"{trials!r} trials cannot be timed")
    ratio = fresh / batched
    # cut, not rounded, so that a ratio just under the limit never reads as the limit
    shown = f"{math.floor(ratio * 100) / 100:.2f}"

    def row(way, wall, spent):
        inside = f"{spent:11.2f} {spent / trials:12.3f}" if spent is not None else f"{'-':>11s} {'-':>12s}"
        return f"{way:8s} {wall:9.2f} {wall / trials:12.3f} {inside}"

    lines = [f"{'way':8s} {'wall s':>9s} {'per trial s':>12s} {'analysis s':>11s} {'per trial s':>12s}",
             row("batched", batched, analysis[0]), row("fresh", fresh, analysis[1]),
             f"ratio {shown}"]
    if ratio >= SPEEDUP:
        lines.append(f"the batch is {shown} times faster than a fresh ngspice a trial, "
                     f"so the {SPEEDUP:g} sought is reached")
    else:
        lines.append(f"the batch is only {shown} times faster than a fresh ngspice a trial, "
                     f"so the {SPEEDUP:g} sought is not reached")
    if None not in analysis and jobs > 1:
        lines.append(f"{jobs} runs went at once, so the analysis time, summed over the runs, is not split "
                     "from the wall time")
    elif None not in analysis:
        inside, outside = analysis[0] / trials, (batched - analysis[0]) / trials
        lines.append(f"a batched trial spends {inside:.3f} s in ngspice's analyses and {outside:.3f} s outside them; "
                     f"a fresh one {analysis[1] / trials:.3f} s and {(fresh - analysis[1]) / trials:.3f} s")
        if analysis[0] > 0:
            ceiling = math.floor(fresh / analysis[0] * 100) / 100
            lines.append(f"with no time outside the analyses the batch would be at most {ceiling:.2f} times faster")
    else:
        lines.append("ngspice printed no analysis time for some runs")
    return "\n".join(lines), ratio


def machine():
    cores = len(os.sched_getaffinity(0))
    load = " ".join(f"{value:.2f}" for value in os.getloadavg())
    return f"{cores} cores, load average {load}"


def bench(spec, hand, seed, jobs, folder, command, topology="design/rxchain/topology", bench_path="benches/ac.sp",
          tables="build/gmid", count=TRIALS, echo=print):
    """Draw the trials, run them both ways, compare and time them: the report and whether every
    run finished, printed its analysis time, and the ways agree. The ratio is reported against
    SPEEDUP but decides nothing."""
    trials, refused = draw(hand, seed, count, tables)
    numbers = [number for number, _ in trials]
    echo(f"{len(trials)} trials, numbers {numbers[0]} to {numbers[-1]}"
         + (f" ({refused} asked trials had no sizes and were asked again)" if refused else ""))

    setup = optimise.prepare(spec, hand, topology, bench_path, folder, command, jobs)
    cases = setup.cases()
    names = [corner["name"] for corner, _, _ in cases]
    supply = [corner["name"] for corner, _, alone in cases if alone]
    host = machine()
    echo(f"cases {', '.join(names)}" + (f" ({', '.join(supply)} the supply current alone)" if supply else "")
         + f", {jobs} run{'s' if jobs > 1 else ''} at once, {host}")

    start = time.perf_counter()
    batched, batched_analysis = run_batched(setup, trials, jobs)
    batched_time = time.perf_counter() - start
    echo(f"batched by alter, each operating point cold: {len(names)} runs in {batched_time:.2f} s")

    start = time.perf_counter()
    fresh, fresh_analysis = run_fresh(setup, trials, jobs)
    fresh_time = time.perf_counter() - start
    echo(f"fresh: {len(names) * len(trials)} runs in {fresh_time:.2f} s")

    comparison = compare(batched, fresh, numbers, names)
    lines = [f"converged at every case both ways: {len(comparison.converged)} of {len(trials)} trials, "
             f"largest relative difference {comparison.largest:.2e} (allowed {TOLERANCE:g})",
             f"without figures both ways: {len(comparison.failed)} trials"]
    lines += [f"  trial {number}: {reason}" for number, reason in comparison.failed.items()]
    if not comparison.converged:
        lines.append("no trial converged both ways, so no figures could be compared")
    if comparison.broken:
        lines.append(f"runs that failed: {len(comparison.broken)}")
        lines += [f"  {line}" for line in comparison.broken]
    if comparison.disagreements:
        lines.append(f"the ways disagree in {len(comparison.disagreements)} places:")
        lines += [f"  {line}" for line in comparison.disagreements]
    else:
        lines.append("the ways agree on every trial")
    analysis = (batched_analysis, fresh_analysis)
    table, _ = timing(batched_time, fresh_time, len(trials), analysis, jobs)
    reasons = [reason for reason, found in (("a run failed", comparison.broken),
                                            ("the ways disagree", comparison.disagreements),
                                            ("no trial converged both ways", not comparison.converged),
                                            ("a run printed no analysis time", None in analysis)) if found]
    if reasons:
        verdict = "the benchmark fails: " + ", ".join(reasons)
    else:
        verdict = "the benchmark passes: the runs finished and the ways agree"
    text = "\n".join(lines) + "\n\n" + table + "\n" + verdict + "\n"
    (Path(folder) / "report.txt").write_text(f"{command}\n{host}\n\n{text}")
    return text, not reasons
