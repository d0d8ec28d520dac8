import importlib.util
import math
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from alops.block import writer
from alops.size import bias, gmid

ROOT = Path(__file__).resolve().parents[1]
FOLDERS = ("design", "benches", "src", "signoff", "spec")
TOPOLOGY = Path("design/rxchain/topology/bias_bank.sp")
OUTPUTS = ("tp1", "tn1", "tp2", "tn2", "tc1", "tc2", "to1", "to2")
BIAS = ("iref_na", "gm_us", "r_mohm", "ibank_ua", "vcm1_v", "vcm2_v", *(f"{name}_na" for name in OUTPUTS))
STARTUP = ("held_pct", "running_pct", "kick_ok", "quiet_ok", "settled_ok", "startup_ok")

loader = importlib.util.spec_from_file_location("crossing", ROOT / "benches" / "crossing.py")
crossing = importlib.util.module_from_spec(loader)
loader.loader.exec_module(crossing)


def figures(text, bench, corner, wanted):
    """The figures of one bench at one corner, from signoff sim's line 'BENCH CORNER: a=1, b=2'."""
    lines = [line for line in text.splitlines() if line.startswith(f"{bench} {corner}: ")]
    if len(lines) != 1:
        raise ValueError(f"{bench} {corner}: {len(lines)} lines of figures, not one")
    found = dict(item.partition("=")[::2] for item in lines[0].split(": ", 1)[1].split(", "))
    result = {}
    for name in wanted:
        try:
            result[name] = float(found[name])
        except KeyError:
            raise ValueError(f"{bench} {corner}: no figure {name}") from None
        except ValueError:
            raise ValueError(f"{bench} {corner}: {name} is {found[name]!r}, not a number") from None
        if not math.isfinite(result[name]):
            raise ValueError(f"{bench} {corner}: {name} is {found[name]!r}, not a number")
    return result


@pytest.fixture(scope="module")
def tables(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gmid")
    gmid.sweep(out=folder, corners=("tt", "ss"), jobs=2)
    return folder


def project(tmp_path_factory, tables, patch=None):
    """A copy of the project with the bank's netlist written from its topology and bias.py's sizes."""
    root = tmp_path_factory.mktemp("project")
    for folder in FOLDERS:
        shutil.copytree(ROOT / folder, root / folder)
    if patch:
        run = subprocess.run(["patch", "-p1", "-i", str(ROOT / patch)], cwd=root, capture_output=True, text=True)
        assert run.returncode == 0, run.stdout + run.stderr
    sizes = {key: value for key, value in writer.read_sizes(root / "design/rxchain/sizes.toml").items()
             if not key.startswith("bias.")}
    sizes.update(writer.flatten(tomllib.loads("\n".join(bias.toml_lines(None, sizes, folder=tables)))))
    netlist = writer.write_text(root / TOPOLOGY, sizes, "alops build rxchain")
    (root / "design/rxchain/bias_bank.spice").write_text(netlist)
    return root, sizes


def simulate(root, *benches):
    tool = shutil.which("signoff")
    assert tool, "signoff is not on PATH"
    run = subprocess.run([tool, "sim", "signoff/rxchain.toml", *benches, "--schematic", "--corner", "tt",
                          "--out", str(root / "sim"), "-j", "2"], cwd=root, capture_output=True, text=True,
                         stdin=subprocess.DEVNULL)
    assert run.returncode == 0, run.stdout + run.stderr
    return run.stdout


@pytest.fixture(scope="module")
def clean(tmp_path_factory, tables):
    root, sizes = project(tmp_path_factory, tables)
    text = simulate(root, "bias", "bias_startup")
    return root, sizes, figures(text, "bias", "tt", BIAS), figures(text, "bias_startup", "tt", STARTUP)


def test_reference_against_n_ut_ln_k_over_r(clean, tables):
    _, sizes, found, _ = clean
    n, ut = gmid.Table.load("sg13_hv_nmos", "tt", tables).slope()
    k = sizes["bias.k"]
    resistance = found["r_mohm"] * 1e6
    assert found["iref_na"] * 1e-9 == pytest.approx(n * ut * math.log(k) / resistance, rel=0.15)
    assert found["gm_us"] * 1e-6 == pytest.approx(math.log(k) / resistance, rel=0.15)


@pytest.mark.parametrize("name", OUTPUTS)
def test_output_current_as_built(clean, name):
    _, sizes, found, _ = clean
    assert found[f"{name}_na"] == pytest.approx(1e3 * sizes[f"bias.outputs.{name}_ua"], rel=0.2)


def test_clean_bank_starts(clean):
    *_, found = clean
    assert found["held_pct"] >= 20 and found["running_pct"] < 1
    assert found["kick_ok"] == found["quiet_ok"] == found["settled_ok"] == found["startup_ok"] == 1


def test_bank_without_its_start_up_device_is_caught(tmp_path_factory, tables):
    root, _ = project(tmp_path_factory, tables, "tests/faults/bias_no_startup.patch")
    lines = (root / "design/rxchain/bias_bank.spice").read_text().splitlines()
    assert not any(line.startswith("xstart ") for line in lines)
    found = figures(simulate(root, "bias_startup"), "bias_startup", "tt", STARTUP)
    assert found["held_pct"] < 20
    assert found["kick_ok"] == found["startup_ok"] == 0


def test_crossing_at_85_c_with_bcs_resistors(clean, tmp_path):
    # I_ref = n UT ln K / R: up by the absolute temperature and by the rppd's fall from tt
    root, _, found, _ = clean
    hot = crossing.run(root / "benches/bias.sp", [root / "design/rxchain/bias_bank.spice"], "tt", "bcs", "bcs",
                       85, 3.0, tmp_path)
    scale = (85 + 273.15) / (27 + 273.15) * found["r_mohm"] / hot["r_mohm"]
    assert hot["r_mohm"] < 0.95 * found["r_mohm"]
    assert hot["iref_na"] == pytest.approx(found["iref_na"] * scale, rel=0.05)


@pytest.mark.parametrize("control, words", [
    ("", "printed no figure"),
    ('echo "vcm_v = 1..5"', "vcm_v is '1..5', not a number"),
    ("let x = nothing(1)", "ngspice failed"),
])
def test_crossing_fails_on_a_bad_run(tmp_path, control, words):
    bench = tmp_path / "bad.sp"
    bench.write_text(f"bad bench\nvdd vdd 0 {{vdd}}\nr1 vdd 0 1k\n.control\nop\n{control}\n.endc\n.end\n")
    with pytest.raises(RuntimeError, match=words):
        crossing.run(bench, [], "tt", "typ", "typ", 27, 3.0, tmp_path / "run")


@pytest.mark.parametrize("text, words", [
    ("", "0 lines of figures"),
    ("bias tt: iref_na=49.2\nbias tt: iref_na=49.3\n", "2 lines of figures"),
    ("bias ff_cold: iref_na=49.2, gm_us=1.3\n", "0 lines of figures"),
    ("bias tt: iref_na=49.2\n", "no figure gm_us"),
    ("bias tt: iref_na=49.2, gm_us=1..3\n", "gm_us is '1..3', not a number"),
    ("bias tt: iref_na=49.2, gm_us\n", "gm_us is '', not a number"),
    ("bias tt: iref_na=nan, gm_us=1.3\n", "iref_na is 'nan', not a number"),
])
def test_missing_or_garbled_figures_fail(text, words):
    with pytest.raises(ValueError, match=words):
        figures(text, "bias", "tt", ("iref_na", "gm_us"))


def test_figures_read():
    text = "noise\nbias tt: iref_na=49.217, gm_us=1.313e0, vcm_v=1.5\nNot a sign-off.\n"
    assert figures(text, "bias", "tt", ("iref_na", "gm_us")) == {"iref_na": 49.217, "gm_us": 1.313}
