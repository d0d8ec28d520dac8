import math

import numpy as np
import pytest

from alops.size import gmid
from alops.size.gmid import GmidError, Table, worst

NMOS = "sg13_hv_nmos"
SWEPT = (0.45, 1.0, 4.0)

# the fixture table follows the EKV model, with a slope factor that grows at short L
FIXTURE = (0.45, 1.0, 4.0)
UT = gmid.thermal_voltage(27)
I_SPEC = 2e-7


def slope_of(length):
    return 1.3 + 0.05 / length


@pytest.fixture(scope="module")
def swept(tmp_path_factory):
    out = tmp_path_factory.mktemp("gmid")
    gmid.sweep(out=out, corners=["tt"], lengths=SWEPT, devices=[NMOS], jobs=1)
    return out


@pytest.fixture
def fixture_table(tmp_path):
    inversion = np.logspace(-4, 2, 301)
    curves = {}
    for length in FIXTURE:
        n = slope_of(length)
        current = I_SPEC * gmid.WIDTH / length * inversion
        gm = current / (n * UT) * (np.sqrt(1 + 4 * inversion) - 1) / (2 * inversion)
        vgs = 0.6 + 2 * n * UT * np.log(np.expm1(np.sqrt(inversion)))
        curves[length] = {"vgs": vgs - vgs[0], "id": current, "gm": gm, "gds": current / (10 * length),
                          "cgg": np.full_like(current, 4e-15 * gmid.WIDTH * length)}
    path = tmp_path / f"{NMOS}_tt.csv"
    gmid.write_table(path, NMOS, "tt", 27, curves, slope_of(FIXTURE[-1]), UT, I_SPEC)
    return path


def test_sweep_writes_a_table_per_device(swept):
    lines = (swept / f"{NMOS}_tt.csv").read_text().splitlines()
    assert lines[0].startswith(gmid.HEADER) and f"device={NMOS}" in lines[0] and "corner=tt" in lines[0]
    assert lines[1] == ",".join(gmid.COLUMNS)
    assert len(lines) == 2 + len(SWEPT) * gmid.points()
    assert not (swept / "sg13_hv_pmos_tt.csv").exists()
    table = Table.load(NMOS, "tt", swept)
    assert table.lengths == list(SWEPT)
    assert (swept / "runs" / "tt" / ".spiceinit").read_text().startswith("set num_threads=1\n")


def test_peak_matches_slope_factor(swept):
    table = Table.load(NMOS, "tt", swept)
    n, ut = table.slope()
    assert math.isclose(ut, 8.617333262e-5 * 300.15, rel_tol=1e-4)
    assert 1 < n < 2
    assert table.peak_gm_id(SWEPT[-1]) * n * ut == pytest.approx(1, rel=0.05)


def test_swept_lookup(swept):
    table = Table.load(NMOS, "tt", swept)
    short, middle, long = (table.at(length, 15) for length in (1, 2, 4))
    for name in ("id_per_w", "gm_gds", "ft_hz", "ic", "vgs"):
        assert min(short[name], long[name]) <= middle[name] <= max(short[name], long[name])
    assert short["id_per_w"] > long["id_per_w"]
    assert table.at(0.45, 15)["ft_hz"] > short["ft_hz"]


def test_failed_run_stops_the_sweep(tmp_path, monkeypatch):
    monkeypatch.setattr(gmid.Spice, "spice_exe", ["false"])
    with pytest.raises(GmidError, match=r"ngspice run .*sweep.cir failed \(exit 1\)") as error:
        gmid.sweep(out=tmp_path, corners=["tt"], lengths=(1.0,), devices=[NMOS])
    assert "\n" not in str(error.value)
    assert not (tmp_path / f"{NMOS}_tt.csv").exists()


def test_damaged_or_missing_output_refused(tmp_path):
    run = gmid.prepare("tt", tmp_path, {NMOS: (1.0,)})
    gmid.simulate(run)
    assert len(gmid.read_run(run)[NMOS][1.0]["id"]) == gmid.points()

    run.instances.append((NMOS, 2.0, f"@n.xn9.n{NMOS}"))
    with pytest.raises(GmidError, match=r"has no @n\.xn9"):
        gmid.read_run(run)
    run.instances.pop()

    data = run.raw.read_bytes()
    run.raw.write_bytes(data[: len(data) // 2])
    with pytest.raises(GmidError, match="sweep.raw"):
        gmid.read_run(run)

    run.raw.unlink()
    with pytest.raises(GmidError, match="wrote no sweep.raw"):
        gmid.read_run(run)


def test_lengths_outside_the_sweep_refused(fixture_table):
    table = Table.load(NMOS, "tt", fixture_table.parent)
    assert table.at(0.45, 20)["id_per_w"] > 0
    assert table.at(4, 20)["id_per_w"] > 0
    for length in (0.44, 4.1):
        with pytest.raises(ValueError, match="0.45 to 4 um"):
            table.at(length, 20)


def test_gm_id_above_plateau_refused(fixture_table):
    table = Table.load(NMOS, "tt", fixture_table.parent)
    peak = table.peak_gm_id(1)
    assert peak == pytest.approx(1 / (slope_of(1) * UT), rel=1e-3)
    table.at(1, 0.99 * peak)
    with pytest.raises(ValueError, match="above"):
        table.at(1, 1.01 * peak)
    # between swept lengths the lower peak of the two holds
    assert table.peak_gm_id(2) == pytest.approx(peak, rel=1e-6)
    with pytest.raises(ValueError, match="above"):
        table.at(2, 1.005 * peak)


def test_lookup_follows_the_curve(fixture_table):
    table = Table.load(NMOS, "tt", fixture_table.parent)
    for length in FIXTURE:
        for gm_id in (5, 15, 25):
            ratio = gm_id * slope_of(length) * UT
            inversion = (1 - ratio) / ratio**2
            point = table.at(length, gm_id)
            assert point["ic"] == pytest.approx(inversion, rel=5e-3)
            assert point["id_per_w"] == pytest.approx(I_SPEC * inversion / length, rel=5e-3)


def test_lookup_between_lengths_lies_between(fixture_table):
    table = Table.load(NMOS, "tt", fixture_table.parent)
    for gm_id in (5, 15, 25):
        short, middle, long = (table.at(length, gm_id) for length in (1, 2, 4))
        for name in ("id_per_w", "gm_gds", "ft_hz", "ic", "vgs"):
            assert min(short[name], long[name]) < middle[name] < max(short[name], long[name])
        # on a log-L scale, halfway from 1 to 4 um is 2 um
        assert middle["id_per_w"] == pytest.approx(math.sqrt(short["id_per_w"] * long["id_per_w"]))


def test_slope_from_header(fixture_table):
    n, ut = Table.load(NMOS, "tt", fixture_table.parent).slope()
    assert n == pytest.approx(slope_of(FIXTURE[-1]), rel=1e-5)
    assert ut == pytest.approx(UT, rel=1e-5)


def garble(text, how):
    lines = text.splitlines()
    if how == "empty":
        return ""
    if how == "number":
        lines[7] = lines[7].replace(",", ",x", 1)
    if how == "column":
        lines = [",".join(line.split(",")[:-1]) if index else line for index, line in enumerate(lines)]
    if how == "header":
        lines = lines[1:]
    if how == "device":
        lines[0] = lines[0].replace(f"device={NMOS}", "device=sg13_hv_pmos")
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("how, message", [
    ("empty", "is empty"),
    ("number", r"line 8: vgs is 'x0\.\d+', not a number"),
    ("column", "line 2 has no column ic"),
    ("header", "does not begin with"),
    ("device", "is for device"),
])
def test_garbled_table_refused(fixture_table, how, message):
    fixture_table.write_text(garble(fixture_table.read_text(), how))
    with pytest.raises(GmidError, match=message) as error:
        Table.load(NMOS, "tt", fixture_table.parent)
    assert str(fixture_table) in str(error.value)
    assert "\n" not in str(error.value)


def test_missing_table_refused(tmp_path):
    with pytest.raises(GmidError, match="is missing") as error:
        Table.load(NMOS, "ss", tmp_path)
    assert str(tmp_path / f"{NMOS}_ss.csv") in str(error.value)


@pytest.mark.parametrize("values", [{"tt": 1.0, "ss": 2.0}, {"tt": 2.0, "ss": 1.0}])
def test_worst_corner(values):
    low = min(values, key=values.get)
    high = max(values, key=values.get)
    assert worst(values, "min") == (low, 1.0)
    assert worst(values, "max") == (high, 2.0)
    assert worst(dict(reversed(values.items())), "min") == (low, 1.0)
    with pytest.raises(ValueError):
        worst(values, "mean")


def test_command(alops, tmp_path):
    result = alops("size", "gmid", "--lengths", "0.45,4", "--corners", "tt", "--out", tmp_path, "--plot")
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == [str(tmp_path / f"{device}_tt.{kind}")
                                     for device in gmid.DEVICES for kind in ("csv", "png")]
    assert (tmp_path / "sg13_hv_pmos_tt.png").read_bytes().startswith(b"\x89PNG")
    assert Table.load("sg13_hv_pmos", "tt", tmp_path).lengths == [0.45, 4.0]


@pytest.mark.parametrize("args, message", [
    (("--corners", "tt,xx"), "--corners: 'xx'"),
    (("--lengths", "0.3"), "--lengths: L 0.3 um is outside"),
    (("--lengths", "1,a"), "--lengths: 'a'"),
])
def test_command_refuses_bad_options(alops, tmp_path, args, message):
    result = alops("size", "gmid", "--out", tmp_path, *args)
    assert result.returncode == 2
    assert result.stderr.count("\n") == 1 and message in result.stderr
