import time
from pathlib import Path

import pytest

from alops.prim import kitlvs

FIXTURES = Path(__file__).parent / "fixtures" / "kitlvs"
MATCH = (FIXTURES / "match.out").read_text()
MISMATCH = (FIXTURES / "mismatch.out").read_text()


def test_match_passes():
    assert kitlvs.judge(0, MATCH) == (True, "netlists match")


def test_mismatch_fails():
    ok, reason = kitlvs.judge(0, MISMATCH)
    assert not ok
    assert "netlists do not match" in reason


@pytest.mark.parametrize("returncode, text, expected", [
    (0, "", "no verdict"),
    (0, "\x00\x1b[2J garbage \ufffd\n", "no verdict"),
    (0, MATCH.split("INFO : Congratulations")[0], "no verdict"),
    (1, MATCH, "exit 1"),
    (-9, MATCH, "signal 9"),
    (0, MATCH.replace("| PASS ", "| FAIL "), "contradictory"),
    (0, MISMATCH.replace("| FAIL ", "| PASS "), "contradictory"),
    (0, MATCH + MISMATCH, "contradictory"),
])
def test_no_clean_verdict_fails(returncode, text, expected):
    ok, reason = kitlvs.judge(returncode, text)
    assert not ok
    assert expected in reason
    assert "\n" not in reason


def test_pending_rows(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("alops:prim:ring        the guard-ring generator is not built yet\n"
                       "alops:kitlvs:pair_nmos the deck flags its taps\n"
                       "\n"
                       "# alops:kitlvs:pair_fine a comment\n"
                       "alops:kitlvs:tap_*     the tap cases are not signed off yet\n")
    assert kitlvs.pending_rows(pending) == {"pair_nmos", "tap_*"}


def test_missing_pending_refused(tmp_path):
    with pytest.raises(kitlvs.PendingError, match="cannot be read"):
        kitlvs.pending_rows(tmp_path / "pending")


def stub(monkeypatch, verdicts):
    """The deck run replaced by a verdict per cell, with earlier cells finishing later."""

    def run(cell, gds, netlist, run_dir):
        time.sleep(0.02 * (len(verdicts) - list(verdicts).index(cell)))
        assert gds == Path("out") / f"{cell}.gds" and netlist == Path("out") / f"{cell}.spice"
        assert run_dir == Path("runs") / cell
        ok = verdicts[cell]
        return kitlvs.Result(cell, ok, "netlists match" if ok else "Comparison mode: FAIL", run_dir)

    monkeypatch.setattr(kitlvs, "run", run)


def run_all(tmp_path, verdicts, rows):
    pending = tmp_path / "pending"
    pending.write_text("".join(f"alops:kitlvs:{row}  the deck has not passed yet\n" for row in rows))
    lines = []
    status = kitlvs.run_all(list(verdicts), "out", "runs", pending, jobs=2, echo=lines.append)
    return status, lines


def test_failure_without_row(tmp_path, monkeypatch):
    verdicts = {"pair_nmos": True, "pair_pmos": False, "tap_round": True}
    stub(monkeypatch, verdicts)
    status, lines = run_all(tmp_path, verdicts, [])
    assert status == 1
    assert [line.split(":")[0] for line in lines] == list(verdicts)
    assert lines[0] == "pair_nmos: kit LVS passed"
    assert lines[1] == "pair_pmos: kit LVS failed (Comparison mode: FAIL)"


def test_failure_with_row(tmp_path, monkeypatch):
    verdicts = {"pair_nmos": True, "pair_pmos": False}
    stub(monkeypatch, verdicts)
    status, lines = run_all(tmp_path, verdicts, ["pair_pmos"])
    assert status == 0
    assert len(lines) == 2
    assert lines[1].startswith("pair_pmos: kit LVS failed (Comparison mode: FAIL), listed in ")


def test_stale_row(tmp_path, monkeypatch):
    verdicts = {"pair_nmos": True, "pair_pmos": False}
    stub(monkeypatch, verdicts)
    status, lines = run_all(tmp_path, verdicts, ["pair_nmos", "pair_pmos"])
    assert status == 1
    assert len(lines) == 2
    assert lines[0].startswith("pair_nmos: kit LVS passed") and "removed" in lines[0]


def test_row_of_unknown_cell(tmp_path, monkeypatch):
    verdicts = {"pair_nmos": True}
    stub(monkeypatch, verdicts)
    status, lines = run_all(tmp_path, verdicts, ["pair_gone"])
    assert status == 1
    assert lines[0] == "pair_nmos: kit LVS passed"
    assert "alops:kitlvs:pair_gone" in lines[1]


def test_wildcard_row(tmp_path, monkeypatch):
    verdicts = {"pair_nmos": True, "tap_round": False, "tap_slit": False}
    stub(monkeypatch, verdicts)
    assert run_all(tmp_path, verdicts, ["tap_*"])[0] == 0
    verdicts = {"pair_nmos": True, "tap_round": True}
    stub(monkeypatch, verdicts)
    status, lines = run_all(tmp_path, verdicts, ["*"])
    assert status == 1
    assert "alops:kitlvs:* covers no failing cell" in lines[-1]


def test_crash_is_a_failure(tmp_path, monkeypatch):
    def run(cell, gds, netlist, run_dir):
        raise RuntimeError("no deck")

    monkeypatch.setattr(kitlvs, "run", run)
    status, lines = run_all(tmp_path, {"pair_nmos": None}, [])
    assert status == 1
    assert lines == ["pair_nmos: kit LVS failed (crashed (RuntimeError: no deck))"]


def test_missing_layout_runs_no_deck(tmp_path):
    run_dir = tmp_path / "runs" / "pair"
    run_dir.mkdir(parents=True)
    (run_dir / "pair.log").write_text("INFO : Congratulations! Netlists match.\n")
    (tmp_path / "pair.spice").write_text(".SUBCKT pair\n.ENDS\n")
    result = kitlvs.run("pair", tmp_path / "pair.gds", tmp_path / "pair.spice", run_dir)
    assert not result.ok
    assert "pair.gds is missing" in result.reason
    assert list(run_dir.iterdir()) == []


def test_kit_deck(tmp_path, alops):
    built = alops("prim", "pair", "--kind", "nmos", "--w", 2, "--l", 1, "--fingers", 2,
                  "--out", tmp_path / "out")
    assert built.returncode == 0, built.stderr
    gds, netlist = tmp_path / "out" / "pair.gds", tmp_path / "out" / "pair.spice"

    result = kitlvs.run("pair", gds, netlist, tmp_path / "runs" / "match")
    assert result.ok, result.reason
    assert (result.run_dir / "deck.out").stat().st_size > 0

    lines = netlist.read_text().splitlines(keepends=True)
    dummy = [line for line in lines if line.startswith("MX1 ")]
    assert len(dummy) == 1
    broken = tmp_path / "broken" / "pair.spice"
    broken.parent.mkdir()
    broken.write_text("".join(line for line in lines if line not in dummy))
    result = kitlvs.run("pair", gds, broken, tmp_path / "runs" / "mismatch")
    assert not result.ok
    assert "not match" in result.reason
