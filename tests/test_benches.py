"""The rxchain benches on stand-ins for the block, whose answers follow from Ohm's law and an RC settling time."""
import math
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FOLDERS = ("design", "benches", "signoff", "spec")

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
# about 1.5 V for good at 2 ms ln(150) = 10.02 ms. The reference device's gate follows the supply
# through 5 MOhm and GATE: 10 pF settles in 50 us, 1 uF (5 s) leaves it dead for the whole run.
TIMED = """* stand-in for rxchain: VOUT on an RC of 2 ms, and a reference device whose gate lags the supply
.subckt rxchain VDD VSS VINP VINN VOUT
rinp VINP VSS 1meg
rinn VINN VSS 1meg
rup VDD VOUT 1meg
rdown VOUT VSS 1meg
cout VOUT VSS 4n
xbias VDD VSS standin_bias
.ends rxchain
.subckt standin_bias VDD VSS
rg1 VDD g 10meg
rg2 g VSS 10meg
cg g VSS GATE
xm1 VDD g VSS VSS sg13_hv_nmos w=1u l=1u
.ends standin_bias
"""


def project(tmp_path, netlist):
    for folder in FOLDERS:
        shutil.copytree(ROOT / folder, tmp_path / folder)
    (tmp_path / "design" / "rxchain" / "rxchain.spice").write_text(netlist)
    return tmp_path


def simulate(root, bench):
    tool = shutil.which("signoff")
    assert tool, "signoff is not on PATH"
    run = subprocess.run([tool, "sim", "signoff/rxchain.toml", bench, "--schematic", "--corner", "tt",
                          "--samples", "0", "--out", str(root / "sim")], cwd=root, capture_output=True,
                         text=True, stdin=subprocess.DEVNULL)
    log = root / "sim" / "spec" / bench / "tt" / "run.log"
    assert log.is_file(), run.stdout + run.stderr
    return log.read_text()


def values(text, name):
    found = []
    for line in text.splitlines():
        key, _, value = line.partition(" = ")
        if key == name:
            found.append(float(value))
    return found


def test_supply_bench_on_three_megohm(tmp_path):
    text = simulate(project(tmp_path, LOAD), "supply")
    found = values(text, "idd_ua")
    # 3.0 V over 3 MOhm, once unloaded and once with 0.1 pF on VOUT
    assert len(found) == 2
    assert found == [pytest.approx(1.0, abs=1e-6)] * 2


def test_startup_bench_times_the_last_entry(tmp_path):
    text = simulate(project(tmp_path, TIMED.replace("GATE", "10p")), "startup")
    assert values(text, "bias_ok") == [1, 1]
    for ready in values(text, "t_ready_ms"):
        assert ready == pytest.approx(2 * math.log(150), abs=0.05)


def test_startup_bench_fails_a_dead_reference(tmp_path):
    # the output settles as before, but the reference current at the end of the 30 ms run is far
    # from the operating point's, so the chain is never ready within the run
    text = simulate(project(tmp_path, TIMED.replace("GATE", "1u")), "startup")
    assert values(text, "bias_ok") == [0, 0]
    assert values(text, "t_ready_ms") == [pytest.approx(30.0)] * 2
    assert all(ready > 20 for ready in values(text, "t_ready_ms"))
