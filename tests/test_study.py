from pathlib import Path

import pytest

from alops.size import gmid, hand, stagecheck
from alops.study import noise

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "spec" / "rx.toml"


@pytest.fixture(scope="module")
def inputs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gmid")
    gmid.sweep(out=folder, corners=("tt",), jobs=1)
    spec = hand.read_spec(SPEC)
    spec["corner"] = spec["corner"][:1]
    return spec, hand.inputs(spec, folder), folder


@pytest.fixture(scope="module")
def row(inputs, tmp_path_factory):
    spec, found, _ = inputs
    rows = noise.study(spec, found, spec["corner"], [1e-6], tmp_path_factory.mktemp("runs"), jobs=2)
    assert len(rows) == 1
    return rows[0]


def test_equations_ratio_against_hand_calculation():
    # gm/ID 25 at the inputs, 5 at the mirror, gamma n 0.7 at the inputs and 1.0 at the mirror:
    # (4.5) is 16 k T (0.7 + 1.0 * 5 / 25) / (25 I), (4.8) is 16 k T (0.7 * 50) / (50^2 I)
    classic = hand.classic_noise(25, 5, 1e-6, 27, 0.7, 1.0)
    double = hand.double_noise(25, 25, 1e-6, 27, 0.7, 0.7)
    assert classic / double == pytest.approx((0.9 / 25) / (35 / 2500))


def thermal_from(gm, factors, inputs_gm, temp=27.0, load=None):
    """Input-referred thermal noise in nV/rtHz: each device's 4 k T gamma n gm over the squared
    input transconductance, and the loads' 4 k T / R."""
    kt = hand.thermal(temp)
    power = sum(4 * kt * factors[name] * value for name, value in gm.items())
    if load:
        power += 2 * 4 * kt / load
    return (power / inputs_gm ** 2) ** 0.5 * 1e9


def factors(table_n, table_p, devices):
    result = {}
    for name, (table, w, l, current) in devices.items():
        part = hand.device(table, "nmos" if name[0] == "n" else "pmos", w, l, current)
        result[name] = part.n * hand.gamma(part.ic)
    return result


def test_simulated_densities_against_operating_point(inputs, row):
    spec, (tables, rsh, carea), _ = inputs
    sized = hand.hand(spec, tables, rsh, carea)
    nmos, pmos = sized["stage1"]
    table_n, table_p = tables[("nmos", "tt")], tables[("pmos", "tt")]
    half = 0.5e-6

    gm = row["double_gm"]
    found = factors(table_n, table_p, {"n1": (table_n, nmos.w, nmos.l, half), "n2": (table_n, nmos.w, nmos.l, half),
                                       "p1": (table_p, pmos.w, pmos.l, half), "p2": (table_p, pmos.w, pmos.l, half)})
    expected = thermal_from(gm, found, gm["n1"] + gm["p1"], load=sized["loads"]["stage1"])
    assert row["double_nv"] == pytest.approx(expected, rel=0.2)

    gm = row["classic_gm"]
    mirror = (table_p, noise.MIRROR["w"], noise.MIRROR["l"], half)
    found = factors(table_n, table_p, {"n1": (table_n, nmos.w, nmos.l, half), "n2": (table_n, nmos.w, nmos.l, half),
                                       "p1": mirror, "p2": mirror})
    assert row["classic_nv"] == pytest.approx(thermal_from(gm, found, gm["n1"]), rel=0.2)


def test_ratio_is_the_power_ratio(row):
    assert row["ratio"] == pytest.approx((row["classic_nv"] / row["double_nv"]) ** 2)


def test_failing_deck_fails_the_study(inputs, tmp_path, monkeypatch):
    spec, found, _ = inputs
    monkeypatch.setattr(noise, "classic_deck", lambda *args: "* broken\n.control\necho nothing\n.endc\n.end\n")
    with pytest.raises(stagecheck.CheckError):
        noise.study(spec, found, spec["corner"], [1e-6], tmp_path, jobs=1)


@pytest.mark.parametrize("args, words", [
    (["--currents", "0"], "0 uA is not above zero"),
    (["--currents", "-1"], "-1 uA is not above zero"),
    (["--currents", "one"], "'one' is not a number"),
    (["--corners", "nokit"], "'nokit' is not one of"),
    (["--currents", "500"], "out of the model's range"),
])
def test_bad_input_refused(alops, inputs, tmp_path, args, words):
    _, _, tables = inputs
    run = alops("study", "noise-ratio", "--corners", "tt", *args, "--tables", tables, "--runs", tmp_path)
    assert run.returncode == 2
    assert words in run.stderr
    assert len(run.stderr.strip().splitlines()) == 1
    assert run.stdout == ""
