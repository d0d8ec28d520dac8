import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def make(*args):
    return subprocess.run(["make", "--no-print-directory", "-C", str(ROOT), *args], capture_output=True, text=True)


def test_help_lists_every_target_once():
    phony = re.search(r"^\.PHONY:(.*?)(?<!\\)$", (ROOT / "Makefile").read_text(), re.MULTILINE | re.DOTALL)
    targets = sorted(phony.group(1).replace("\\\n", " ").split())
    run = make("help")
    assert run.returncode == 0, run.stderr
    listed = [line.split()[0] for line in run.stdout.splitlines()]
    assert sorted(listed) == targets
    assert all(len(line.split()) > 2 for line in run.stdout.splitlines())


def test_area_checks_its_input_before_drawing(tmp_path):
    missing = tmp_path / "compare.md"
    run = make("area", f"COMPARE={missing}")
    assert run.returncode == 2
    assert run.stderr.splitlines()[0] == f"make area: {missing} is missing; run make stages first"
    assert run.stdout == ""
