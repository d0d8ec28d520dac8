import re

import pytest

from alops.prim.common import ParamError
from alops.prim.pair import Pair

GARBLED = ["4u4", "abc", "nan", "inf", "", "10n", "10um", "u"]

REFUSED = [
    (["--kind", "nfet"], "--kind"),
    (["--centroid", "AABB"], "--centroid"),
    (["--kind", "nmos", "--l", "0.44"], "--l"),
    (["--kind", "nmos", "--l", "10.005"], "--l"),
    (["--kind", "nmos", "--l", "0.40"], "--l"),
    (["--kind", "stacked", "--l", "0.40"], "--l"),
    (["--kind", "pmos", "--l", "0.395"], "--l"),
    (["--kind", "pmos", "--l", "10.005"], "--l"),
    (["--w", "0.295"], "--w"),
    (["--w", "10.005"], "--w"),
    (["--w", "0.302"], "--w"),
    (["--fingers", "3"], "--fingers"),
    (["--fingers", "0"], "--fingers"),
    (["--fingers", "52"], "--fingers"),
    (["--dummies", "-1"], "--dummies"),
    (["--name", "9pair"], "--name"),
] + [([option, value], option) for option in ("--w", "--l", "--fingers") for value in GARBLED]

# the allowed range the refusal must state, with the default kind nmos
RANGES = {"--w": r"0\.30? to 10\b", "--l": r"0\.45 to 10\b", "--fingers": r"2 to 50\b", "--dummies": r"0 to 10\b"}
RANGE_CASES = [(option, value) for option in RANGES for value in ("abc", "-1")]

API_REFUSED = [
    ({"kind": "nfet"}, "kind"),
    ({"centroid": "AABB"}, "centroid"),
    ({"kind": "nmos", "l": 0.44}, "l"),
    ({"kind": "stacked", "l": 0.40}, "l"),
    ({"kind": "pmos", "l": 0.395}, "l"),
    ({"w": 10.005}, "w"),
    ({"w": 0.302}, "w"),
    ({"w": "4u4"}, "w"),
    ({"l": float("nan")}, "l"),
    ({"fingers": 3}, "fingers"),
    ({"fingers": "inf"}, "fingers"),
    ({"dummies": -1}, "dummies"),
]

ACCEPTED = [
    {"kind": "nmos", "l": 0.45},
    {"kind": "pmos", "l": 0.40},
    {"kind": "stacked", "l": 0.45},
    {"kind": "nmos", "l": 10},
    {"kind": "pmos", "l": 10},
    {"w": 0.30},
    {"w": 10},
    {"fingers": 2},
    {"fingers": 50},
    {"fingers": 2, "centroid": "ABAB"},
    {"fingers": 50, "centroid": "ABAB"},
    {"dummies": 0},
    {"dummies": 10},
]


def case_id(case):
    args = case if isinstance(case, list) else [f"{key}={value}" for key, value in case.items()]
    return " ".join(arg if arg else "''" for arg in args)


def left_behind(root, out):
    """Every path under root but out itself as an empty folder, hidden files included."""
    return sorted(path for path in root.rglob("*") if path != out or not path.is_dir())


@pytest.mark.parametrize("args, option", REFUSED, ids=[case_id(args) for args, _ in REFUSED])
def test_cli_refuses_bad_parameter(alops, tmp_path, args, option):
    out = tmp_path / "out"
    run = alops("prim", "pair", *args, "--out", out)
    assert run.returncode == 2, run.stdout + run.stderr
    lines = run.stderr.splitlines()
    assert len(lines) == 1, run.stderr
    assert re.search(rf"{re.escape(option)}\b", lines[0]), lines[0]
    assert left_behind(tmp_path, out) == []


@pytest.mark.parametrize("option, value", RANGE_CASES, ids=[f"{option} {value}" for option, value in RANGE_CASES])
def test_cli_refusal_states_range(alops, tmp_path, option, value):
    run = alops("prim", "pair", option, value, "--out", tmp_path / "out")
    assert run.returncode == 2, run.stdout + run.stderr
    assert re.search(RANGES[option], run.stderr), run.stderr


def test_cli_refuses_out_below_a_file(alops, tmp_path):
    blocker = tmp_path / "afile"
    blocker.write_text("")
    run = alops("prim", "pair", "--out", blocker / "sub")
    assert run.returncode == 2, run.stdout + run.stderr
    lines = run.stderr.splitlines()
    assert len(lines) == 1, run.stderr
    assert re.search(r"--out\b", lines[0]), lines[0]
    assert sorted(tmp_path.rglob("*")) == [blocker]
    assert blocker.read_text() == ""


@pytest.mark.parametrize("params, param", API_REFUSED, ids=[case_id(params) for params, _ in API_REFUSED])
def test_api_refuses_bad_parameter(tmp_path, params, param):
    out = tmp_path / "out"
    with pytest.raises(ParamError) as error:
        Pair(out=out, **params)
    assert error.value.param == param
    assert str(error.value).startswith(f"{param}:")
    assert left_behind(tmp_path, out) == []


def test_api_refuses_out_below_a_file(tmp_path):
    blocker = tmp_path / "afile"
    blocker.write_text("")
    with pytest.raises(ParamError) as error:
        Pair(out=blocker / "sub")
    assert error.value.param == "out"
    assert str(error.value).startswith("out:")
    assert sorted(tmp_path.rglob("*")) == [blocker]


@pytest.mark.parametrize("params", ACCEPTED, ids=[case_id(params) for params in ACCEPTED])
def test_api_accepts_range_edges(tmp_path, params):
    out = tmp_path / "out"
    pair = Pair(out=out, **params)
    for key, value in params.items():
        assert getattr(pair, key) == value
    assert left_behind(tmp_path, out) == []


@pytest.mark.parametrize("text, value", [("10u", 10.0), ("0.45u", 0.45), (" 4 ", 4.0)])
def test_api_reads_lengths_in_um(tmp_path, text, value):
    pair = Pair(kind="nmos", w=text, l=text, out=tmp_path / "out")
    assert (pair.w, pair.l) == (value, value)
