import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# each refused command line, the option named and words of its range
REFUSED = [
    (["prim", "pair", "--l", "0.2"], "--l", "outside 0.45 to 10 um for nmos"),
    (["prim", "pair", "--l", "10.005"], "--l", "outside 0.45 to 10 um for nmos"),
    (["prim", "pair", "--fingers", "3"], "--fingers", "an even number from 2 to 50"),
    (["prim", "pair", "--fingers", "52"], "--fingers", "outside 2 to 50"),
    (["prim", "pair", "--dummies", "11"], "--dummies", "outside 0 to 10"),
    (["prim", "pair", "--dummies", "-1"], "--dummies", "outside 0 to 10"),
    (["prim", "pair", "--kind", "stacked", "--gap", "1.495"], "--gap", "outside 1.5 to 20 um"),
    (["prim", "pair", "--l"], "--l", "needs a value (L in um, 0.45 to 10 um"),
    (["prim", "pair", "--fingers"], "--fingers", "needs a value (fingers per device, even, 2 to 50)"),
    (["prim", "mirror", "--l", "20"], "--l", "outside 0.45 to 10 um for nmos"),
    (["prim", "mirror", "--w", "0.295"], "--w", "outside 0.3 to 10 um per finger"),
    (["prim", "mirror", "--dummies", "11"], "--dummies", "outside 0 to 10"),
    (["prim", "resarray", "--dummies", "11"], "--dummies", "outside 0 to 10"),
    (["prim", "resarray", "--count", "9"], "--count", "outside 1 to 8 strings"),
    (["prim", "resarray", "--w", "10.005"], "--w", "outside 0.5 to 10 um"),
    (["prim", "caparray", "--c", "5.1p"], "--c", "not a whole number"),
    (["prim", "ring"], "--around", "missing (the GDS file of a cell drawn"),
    (["prim", "ring", "--around"], "--around", "needs a value (the GDS file of a cell drawn"),
    (["prim", "ring", "--around", "nothere.gds"], "--around", "does not exist"),
]


def listing(folder):
    return sorted(str(path.relative_to(folder)) for path in folder.rglob("*"))


def one_line(run, option, words):
    assert run.returncode == 2, run.stdout + run.stderr
    assert run.stdout == ""
    lines = run.stderr.splitlines()
    assert len(lines) == 1, run.stderr
    assert lines[0].startswith(f"alops: {option}: ") and words in lines[0], lines[0]


@pytest.mark.parametrize("args, option, words", REFUSED, ids=[" ".join(args) for args, _, _ in REFUSED])
def test_refused_with_one_line_and_nothing_written(alops, tmp_path, args, option, words):
    out = tmp_path / "deep" / "out"
    before = listing(tmp_path)
    one_line(alops(*args[:2], "--out", out, *args[2:]), option, words)
    assert listing(tmp_path) == before


def test_around_a_folder_is_named_a_folder(alops, tmp_path):
    out = tmp_path / "out"
    one_line(alops("prim", "ring", "--around", tmp_path, "--out", out), "--around", "is a folder")
    assert not out.exists()


def test_ring_refused_around_the_wrong_devices_writes_nothing(alops, tmp_path):
    drawn = tmp_path / "drawn"
    run = alops("prim", "pair", "--kind", "nmos", "--name", "inner", "--out", drawn)
    assert run.returncode == 0, run.stderr
    before = listing(tmp_path)
    one_line(alops("prim", "ring", "--type", "nwell", "--around", drawn / "inner.gds", "--out", tmp_path / "ringed"),
             "--type", "cannot enclose inner")
    assert listing(tmp_path) == before


def test_unreachable_target_leaves_no_tables(alops, tmp_path):
    spec = tmp_path / "rx.toml"
    text = (ROOT / "spec" / "rx.toml").read_text()
    spec.write_text(re.sub(r"(?m)^gain_db = [0-9.]+", "gain_db = 400.0", text, count=1))
    tables = tmp_path / "gmid"
    run = alops("size", "rxchain", "--spec", spec, "--tables", tables, "--folder", tmp_path / "size",
                "--fits", ROOT / "design" / "rxchain" / "area.toml")
    one_line(run, "--spec", "400 dB")
    assert listing(tmp_path) == ["rx.toml"]
