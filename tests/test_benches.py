import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FOLDERS = ("design", "benches", "signoff", "spec")
CORNERS = ("tt", "ss_hot", "ff_cold")
CASES = ROOT / "tests" / "cases"

# 3 MOhm from VDD to VSS, and a DC path to VSS for each pin that the bench holds with a capacitor
LOAD = """* stand-in for rxchain: 3 MOhm across the supply
.subckt rxchain VDD VSS VINP VINN VOUT
rload VDD VSS 3meg
rinp VINP VSS 1meg
rinn VINN VSS 1meg
rout VOUT VSS 1meg
.ends rxchain
"""

# VOUT settles as 1.5 V (1 - exp(-t / 2 ms)) from 0.5 MOhm and 4 nF, so it enters the 10 mV band
# about 1.5 V for good at 2 ms ln(150) = 10.02 ms. VBN follows half the supply through 5 MOhm and
# its capacitor, and a branch of 1 MOhm and a capacitor draws supply current until that has
# charged. 10 pF settles either within 50 us, 1 uF (5 s and 1 s) leaves it off its operating point
# for the whole run.
TIMED = """* stand-in for rxchain: VOUT on an RC of 2 ms, and VBN and a supply branch that lag the supply
.subckt rxchain VDD VSS VINP VINN VOUT
rinp VINP VSS 1meg
rinn VINN VSS 1meg
rup VDD VOUT 1meg
rdown VOUT VSS 1meg
cout VOUT VSS 4n
ehalf half VSS VDD VSS 0.5
rbias half vbn 5meg
cbias vbn VSS {bias}
rdrain VDD drain 1meg
cdrain drain VSS {drain}
.ends rxchain
"""


def copied(tmp_path, source=ROOT):
    for folder in FOLDERS:
        shutil.copytree(source / folder, tmp_path / folder)
    return tmp_path


def project(tmp_path, netlist):
    copied(tmp_path)
    (tmp_path / "design" / "rxchain" / "rxchain.spice").write_text(netlist)
    return tmp_path


def patched(tmp_path, patch):
    """A copy of the project with a patch applied and the chain's netlists written again by alops build rxchain."""
    for folder in (*FOLDERS, "src"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    run = subprocess.run(["patch", "-p1", "-i", str(ROOT / patch)], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    run = subprocess.run([sys.executable, "-m", "alops", "build", "rxchain", "--netlists-only"], cwd=tmp_path,
                         capture_output=True, text=True, env=dict(os.environ, PYTHONPATH=str(tmp_path / "src")))
    assert run.returncode == 0, run.stdout + run.stderr
    return tmp_path


def run_bench(root, bench, corners=("tt",), out=None, at=()):
    """signoff sim of one bench on the schematic, and each corner's ngspice log."""
    tool = shutil.which("signoff")
    assert tool, "signoff is not on PATH"
    out = out or root / "sim"
    extra = [word for setting in at for word in ("--at", setting)]
    run = subprocess.run([tool, "sim", "signoff/rxchain.toml", bench, "--schematic", "--corner", ",".join(corners),
                          "--samples", "0", "-j", "2", "--out", str(out), *extra], cwd=root, capture_output=True,
                         text=True, stdin=subprocess.DEVNULL)
    suffix = "".join(f"_{setting.replace('=', '_')}" for setting in at)
    logs = {corner: out / "spec" / bench / f"{corner}{suffix}" / "run.log" for corner in corners}
    for log in logs.values():
        assert log.is_file(), run.stdout + run.stderr
    return logs


def simulate(root, bench):
    return run_bench(root, bench)["tt"].read_text()


def values(text, name):
    found = []
    for line in text.splitlines():
        key, _, value = line.partition(" = ")
        if key == name:
            found.append(float(value))
    return found


def fallback_used(log):
    """Whether ngspice reached an operating point only by its transient fallback (optran), from a run's log."""
    if not log.is_file():
        raise ValueError(f"{log}: no ngspice log")
    text = log.read_text()
    if "Doing analysis at TEMP" not in text:
        raise ValueError(f"{log}: ngspice ran no analysis")
    return "Note: Transient op started" in text


def test_supply_bench_on_three_megohm(tmp_path):
    text = simulate(project(tmp_path, LOAD), "supply")
    found = values(text, "idd_ua")
    # 3.0 V over 3 MOhm, once unloaded and once with 0.1 pF on VOUT
    assert len(found) == 2
    assert found == [pytest.approx(1.0, abs=1e-6)] * 2


def test_startup_bench_times_the_last_entry(tmp_path):
    # the supply-step case under each load, then the held case, from whose release VOUT, which does
    # not follow VBN here, never leaves its band
    text = simulate(project(tmp_path, TIMED.format(bias="10p", drain="10p")), "startup")
    assert values(text, "bias_ok") == [1, 1, 1]
    assert values(text, "idd_end_pct") == [pytest.approx(0, abs=0.01)] * 3
    assert values(text, "vbn_end_mv") == [pytest.approx(0, abs=0.01)] * 3
    ready = values(text, "t_ready_ms")
    assert ready == [pytest.approx(2 * math.log(150), abs=0.05)] * 2 + [pytest.approx(0, abs=1e-9)]


# at 30 ms VBN is 1.5 V (1 - exp(-30 ms / 5 s)) = 9.0 mV, 1491 mV under its operating point, and the
# branch draws (3 V - 3 V (1 - exp(-30 ms / 1 s))) / 1 MOhm = 2.91 uA beside the 1.5 uA of the
# operating point, 194 % more. In the held case the supply is on from the start, so the branch is
# charged, and VBN rises from 0.35 V for 30 ms after its release: 0.35 V + 1.15 V (1 - exp(-30 ms
# / 5 s)) = 0.3569 V, 1143.1 mV under, with the 1 uF, and it settles within 50 us with 10 pF.
@pytest.mark.parametrize("bias, drain, dead, end, live, held", [
    ("1u", "10p", "vbn_end_mv", -1491.0, "idd_end_pct", (-1143.1, 0, 30.0)),
    ("10p", "1u", "idd_end_pct", 194.1, "vbn_end_mv", (0, 1, 0)),
], ids=["vbn", "supply"])
def test_startup_bench_fails_a_dead_reference(tmp_path, bias, drain, dead, end, live, held):
    # the output settles as before, but VBN or the supply current at the end of the 30 ms run is far
    # from the operating point's, so the chain is never ready within the run
    text = simulate(project(tmp_path, TIMED.format(bias=bias, drain=drain)), "startup")
    vbn_end, held_ok, held_ready = held
    assert values(text, dead)[:2] == [pytest.approx(end, rel=1e-3)] * 2
    assert values(text, live) == [pytest.approx(0, abs=0.01)] * 3
    assert values(text, "bias_ok") == [0, 0, held_ok]
    assert values(text, "vbn_end_mv")[2] == pytest.approx(vbn_end, rel=1e-3, abs=0.01)
    assert values(text, "t_ready_ms") == [pytest.approx(30.0)] * 2 + [pytest.approx(held_ready, abs=1e-9)]


def test_chain_without_its_start_up_device_is_caught(tmp_path):
    root = patched(tmp_path, "tests/faults/bias_no_startup.patch")
    for tree, count in ((ROOT, 1), (root, 0)):
        lines = (tree / "design/rxchain/rxchain.spice").read_text().splitlines()
        assert sum(line.startswith("xstart ") for line in lines) == count
    # at ss_hot, where leakage is largest and a bank without start-up is likeliest to start on its own.
    # The supply-step cases catch it; the held case does not, because VBN held at 0.35 V already
    # carries the core out of its zero state (0.113 ms to ready in a run of this patch).
    text = run_bench(root, "startup", ("ss_hot",))["ss_hot"].read_text()
    ready = values(text, "t_ready_ms")
    end = {name: values(text, name) for name in ("idd_end_pct", "vbn_end_mv", "bias_ok")}
    assert len(ready) == 3 and all(time > 20 for time in ready[:2]), f"t_ready_ms {ready}, {end}"


def test_fallback_found_in_a_2v5_run():
    # the supply deck at tt, run on the chain before each stage had its own common-mode reference:
    # on 2.5 V Newton's iterations, gmin and source stepping all failed, on 3.0 V gmin stepping converged
    assert fallback_used(CASES / "supply_2v5_tt.txt")
    assert not fallback_used(CASES / "supply_tt.txt")


@pytest.mark.parametrize("text", [None, "", "Note: No compatibility mode selected!\n"],
                         ids=["missing", "empty", "no analysis"])
def test_fallback_check_fails_without_a_log(tmp_path, text):
    log = tmp_path / "run.log"
    if text is not None:
        log.write_text(text)
    with pytest.raises(ValueError):
        fallback_used(log)


def edit_line(deck, old, new):
    """Replace the one line of a deck that reads old with new; an empty new drops it."""
    lines = deck.read_text().splitlines(keepends=True)
    found = [k for k, line in enumerate(lines) if line.strip() == old]
    assert len(found) == 1, f"{deck}: {len(found)} lines read {old!r}"
    lines[found[0]] = f"{new}\n" if new else ""
    deck.write_text("".join(lines))


@pytest.fixture(scope="module")
def chain_supply(tmp_path_factory):
    """A copy of this tree, and the supply bench's logs on it at the three corners for each supply."""
    root = copied(tmp_path_factory.mktemp("chain"))
    runs = {3.0: run_bench(root, "supply", CORNERS, root / "sim"),
            2.5: run_bench(root, "supply", CORNERS, root / "low", at=("vdd=2.5",))}
    return root, runs


def test_chain_operating_point_needs_no_fallback(chain_supply):
    _, runs = chain_supply
    for supply, logs in runs.items():
        for corner, log in logs.items():
            text = log.read_text()
            assert f", {supply:g} v," in text, f"{log} is not a run on {supply} V"
            assert len(values(text, "idd_ua")) == 2, f"{corner} on {supply} V"
            assert not fallback_used(log), f"{corner} on {supply} V: the operating point came from the fallback"


def test_chain_as_drawn_needs_no_fallback(tmp_path):
    root = copied(tmp_path / "tree")
    netlist = root / "design" / "rxchain" / "rxchain.spice"
    schematic = netlist.read_text()
    # --as-drawn takes the fingers and segments from the floorplan's parts, which are worked out before
    # anything is drawn, so --netlists-only writes the same netlists in under a second instead of 50 s
    run = subprocess.run([sys.executable, "-m", "alops", "build", "rxchain", "--as-drawn", "--netlists-only",
                          "--out", "design/rxchain", "--layout", str(tmp_path / "layout")], cwd=root,
                         capture_output=True, text=True, env=dict(os.environ, PYTHONPATH=str(ROOT / "src")))
    assert run.returncode == 0, run.stdout + run.stderr
    assert netlist.read_text() != schematic, "the chain as drawn is written as its schematic"
    logs = run_bench(root, "supply", CORNERS, tmp_path / "sim")
    for corner, log in logs.items():
        assert len(values(log.read_text(), "idd_ua")) == 2, corner
        assert not fallback_used(log), f"{corner}: the operating point came from the transient fallback"


def test_forced_fallback_keeps_the_supply_current(chain_supply, tmp_path):
    source, runs = chain_supply
    newton = values(runs[3.0]["tt"].read_text(), "idd_ua")
    assert len(newton) == 2 and not fallback_used(runs[3.0]["tt"])
    root = copied(tmp_path / "tree", source)
    deck = root / "benches" / "supply.sp"

    # with Newton's iterations, gmin and source stepping off, ngspice goes straight to its 5 ms settle
    edit_line(deck, "optran 1 1 1 1u 5m 0", "optran 0 0 0 1u 5m 0")
    gear = run_bench(root, "supply", out=tmp_path / "gear")["tt"]
    assert fallback_used(gear)
    assert values(gear.read_text(), "idd_ua") == [pytest.approx(current, rel=0.005) for current in newton]

    # trapezoidal integration leaves capacitor current in the supply current after the settle
    edit_line(deck, "option method=gear", "")
    trapezoidal = run_bench(root, "supply", out=tmp_path / "trapezoidal")["tt"]
    assert fallback_used(trapezoidal)
    found = values(trapezoidal.read_text(), "idd_ua")
    assert len(found) == 2, found
    assert all(abs(value / current - 1) > 0.005 for value, current in zip(found, newton)), (found, newton)
