import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from alops import kit

PREFIX = "alops:kitlvs:"
MATCH = "INFO : Congratulations! Netlists match."
STATUS = re.compile(r"\|\s*Status\s*\|\s*(\S*)\s*\|\s*$")
OUTCOME = re.compile(r"\|\s*Outcome\s*\|\s*(.*?)\s*\|\s*$")
KLAYOUT_ERROR = re.compile(r"\bERROR : (.*\S)")
SCRIPT_ERROR = re.compile(r"\|\s*ERROR\s*\|\s*(.*\S)")


class PendingError(Exception):
    pass


@dataclass(frozen=True)
class Result:
    cell: str
    ok: bool
    reason: str
    run_dir: Path


def first_error(lines):
    for line in lines:
        found = KLAYOUT_ERROR.search(line) or SCRIPT_ERROR.search(line)
        # the summary repeats earlier errors under its own heading
        if found and found.group(1) != "Key errors:" and not found.group(1).startswith("- "):
            return found.group(1)
    return None


def judge(returncode, text):
    """The deck's verdict as (ok, reason). The deck exits 0 on a mismatch too, and its output decides."""
    lines = text.splitlines()
    matched = any(MATCH in line for line in lines)
    statuses = sorted({found.group(1) for line in lines if (found := STATUS.search(line))})
    outcome = next((found.group(1) for line in lines if (found := OUTCOME.search(line))), None)
    error = first_error(lines)

    if returncode != 0:
        cause = f"killed by signal {-returncode}" if returncode < 0 else f"exit {returncode}"
        return False, f"{cause}: {error}" if error else cause
    if len(statuses) > 1:
        return False, f"contradictory verdict: the summary gives Status {' and '.join(statuses)}"
    status = statuses[0] if statuses else None
    if matched and status == "PASS":
        return True, "netlists match"
    if matched and status is not None:
        return False, f"contradictory verdict: the deck reports a match but its summary Status is {status}"
    if status == "PASS":
        return False, "contradictory verdict: the summary Status is PASS but the deck never reports a match"
    if status is None:
        return False, error or "no verdict in the deck's output"
    return False, outcome or error or f"Status {status}"


def fresh(folder):
    if folder.is_symlink() or folder.is_file():
        folder.unlink()
    elif folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)


def run(cell, gds, netlist, run_dir):
    gds, netlist, run_dir = Path(gds).resolve(), Path(netlist).resolve(), Path(os.path.abspath(run_dir))

    def failed(reason):
        return Result(cell, False, reason, run_dir)

    # run_dir is emptied below and must not hold the inputs
    for path in (gds, netlist):
        if run_dir.resolve() in path.parents:
            return failed(f"run folder {run_dir} holds the input {path}")

    # run_dir is emptied first because the deck reads its verdict back from CELL.log there,
    # and a log left from an earlier run would pass a run that never compared
    try:
        fresh(run_dir)
    except OSError as error:
        return failed(f"run folder {run_dir} cannot be made afresh ({error.strerror})")

    if not gds.is_file():
        return failed(f"layout {gds} is missing")
    if not netlist.is_file():
        return failed(f"netlist {netlist} is missing")
    try:
        deck = kit.Kit().lvs_deck
    except kit.KitError as error:
        return failed(str(error))
    if not deck.is_file():
        return failed(f"kit LVS deck {deck} is missing")

    command = [sys.executable, str(deck), f"--layout={gds}", f"--netlist={netlist}",
               "--run_mode=deep", f"--run_dir={run_dir}"]
    output = run_dir / "deck.out"
    with open(output, "wb") as log:
        try:
            returncode = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT,
                                        stdin=subprocess.DEVNULL, cwd=run_dir).returncode
        except OSError as error:
            return failed(f"deck cannot be started ({error.strerror})")

    ok, reason = judge(returncode, output.read_bytes().decode("utf-8", "replace"))
    return Result(cell, ok, reason, run_dir)


def pending_rows(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PendingError(f"pending file {path} cannot be read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise PendingError(f"pending file {path} is not text") from None
    rows = set()
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith(PREFIX):
            rows.add(fields[0].removeprefix(PREFIX))
    return rows


def covers(row, cell):
    """Only * is special in a row, as in the signoff tool's own pending rows."""
    return re.fullmatch(".*".join(map(re.escape, row.split("*"))), cell) is not None


def run_all(cells, out, runs, pending, jobs=2, echo=print):
    cells, out, runs = list(cells), Path(out), Path(runs)
    rows = pending_rows(pending)
    twice = sorted({name for name in cells if cells.count(name) > 1})
    if twice:
        raise ValueError(f"cells named twice would share a run folder: {', '.join(twice)}")
    if jobs < 1:
        raise ValueError(f"jobs must be 1 or more, not {jobs}")
    if not cells:
        echo("no cells to check")
        return 1

    status = 0
    failing = []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(run, name, out / f"{name}.gds", out / f"{name}.spice", runs / name)
                   for name in cells]
        for name, future in zip(cells, futures):
            try:
                result = future.result()
            except Exception as error:
                result = Result(name, False, f"crashed ({type(error).__name__}: {error})", runs / name)
            reason = " ".join(result.reason.split())
            listed = any(covers(row, name) for row in rows)
            if result.ok and name in rows:
                echo(f"{name}: kit LVS passed, and its row {PREFIX}{name} must be removed from {pending}")
                status = 1
            elif result.ok:
                echo(f"{name}: kit LVS passed")
            elif listed:
                echo(f"{name}: kit LVS failed ({reason}), listed in {pending}")
                failing.append(name)
            else:
                echo(f"{name}: kit LVS failed ({reason})")
                failing.append(name)
                status = 1

    # rows with * stand for a group of cells and stay while any cell of it fails
    for row in sorted(rows):
        if not any(covers(row, name) for name in cells):
            echo(f"{pending}: {PREFIX}{row} names no cell of this run")
            status = 1
        elif "*" in row and not any(covers(row, name) for name in failing):
            echo(f"{pending}: {PREFIX}{row} covers no failing cell and must be removed")
            status = 1
    return status
