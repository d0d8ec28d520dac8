import re
import subprocess
from fractions import Fraction
from pathlib import Path

import pytest

from alops import kit
from alops.prim import caparray, selfcheck
from alops.prim.caparray import CapArray
from alops.prim.common import ParamError
from cases.caparray_layouts import draw

ROOT = Path(__file__).resolve().parents[1]

# cap_cmim at tt, from cornerCAP.lib and capacitors_mod.lib: CJ 1.5 fF/um2, CJSW 0.04 fF/um
AREA, PERIMETER = 1.5e-15, 40e-18


def hand(w, l):
    return AREA * w * l + PERIMETER * 2 * (w + l)


@pytest.mark.parametrize("text, farads", [("5p", Fraction(5, 10**12)), ("250f", Fraction(1, 4 * 10**12)),
                                          ("0.25pF", Fraction(1, 4 * 10**12)), ("2.5e-1p", Fraction(1, 4 * 10**12))])
def test_capacitance_read_exactly(text, farads):
    assert caparray.capacitance("c", text) == farads


@pytest.mark.parametrize("text", ["5", "5q", "-5p", "", "0p", "p", "5 p"])
def test_garbled_capacitance_refused(text):
    with pytest.raises(ParamError, match="^c: "):
        caparray.capacitance("c", text)


def test_whole_units_only():
    with pytest.raises(ParamError, match="4.99 units of 1p, not a whole number"):
        CapArray(c="4.99p", unit="1p", out=Path("/tmp"))
    assert CapArray(c="5p", unit="0.25p", out=Path("/tmp")).counts == [20]


@pytest.mark.parametrize("unit, words", [("0.001p", "0.765 um square"), ("100p", "outside the cmim PCell"),
                                         ("8.4p", "outside the cmim PCell")])
def test_unit_outside_the_pcell_refused(unit, words):
    with pytest.raises(ParamError, match=words):
        CapArray(c=unit, unit=unit, out=Path("/tmp"))


@pytest.mark.parametrize("args, option", [
    (["--c", "5p", "--unit", "0.3p"], "--c"),
    (["--c", "5"], "--c"),
    (["--c", "5q"], "--c"),
    (["--c", "-5p"], "--c"),
    (["--unit", "0.001p"], "--unit"),
    (["--c", "500p"], "--c"),
    (["--c", "5.25p", "--c2", "0.25p", "--centroid"], "--c2"),
])
def test_cli_refuses_bad_input(alops, tmp_path, args, option):
    out = tmp_path / "out"
    run = alops("prim", "caparray", *args, "--out", out)
    assert run.returncode == 2
    assert run.stderr.startswith(f"alops: {option}:")
    assert len(run.stderr.strip().splitlines()) == 1
    assert not out.exists() or not any(out.iterdir())


def cards(netlist):
    found = {}
    for line in netlist.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("C"):
            found.setdefault((fields[1], fields[2]), []).append(fields)
    return found


def test_band_pass_pair_counts():
    array = CapArray(c="5p", c2="0.25p", unit="0.25p", centroid=True, out=Path("/tmp"))
    found = cards(array.netlist())
    # 20 C1 units and the C2 unit in a 3 by 7 core, and a ring of 2 * (5 + 9) - 4 dummies
    assert {key: len(value) for key, value in found.items()} == {
        ("PLUS", "MINUS"): 20, ("PLUS2", "MINUS"): 1, ("MINUS", "MINUS"): 24}
    cells = array.cells()
    assert cells[2][4] == "PLUS2"
    assert all(name == "MINUS" for name in cells[0] + cells[-1] + [row[0] for row in cells] + [row[-1] for row in cells])


def test_readme_array_against_hand_calculation():
    array = CapArray(c="5p", unit="0.25p", centroid=True, out=Path("/tmp"))
    found = cards(array.netlist())
    plus = found[("PLUS", "MINUS")]
    assert len(plus) == 20
    sizes = {(fields[4], fields[5]) for fields in plus}
    assert sizes == {("w=12.855u", "l=12.855u")}
    # 20 * (1.5 fF * 12.855^2 + 0.04 fF * 2 * 25.71) = 20 * 249.933 fF
    assert 20 * hand(12.855, 12.855) == pytest.approx(4998.67e-15, rel=1e-5)
    assert 20 * kit.cmim_capacitance(12.855, 12.855) == pytest.approx(20 * hand(12.855, 12.855), rel=1e-9)


def extracted_plus(path):
    """PLUS to MINUS capacitance of an extracted netlist: its cap_cmim devices from the hand
    formula and the wiring capacitance between the two nets."""
    total = 0.0
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[3] == "cap_cmim" and {fields[1], fields[2]} == {"PLUS", "MINUS"}:
            size = dict(re.findall(r"(\w)=([\d.]+)u", line))
            total += hand(float(size["w"]), float(size["l"]))
        elif fields and fields[0].startswith("C") and {fields[1], fields[2]} == {"PLUS", "MINUS"}:
            total += float(fields[3])
    return total


def test_readme_array_against_extraction(tmp_path):
    array = CapArray(c="5p", unit="0.25p", centroid=True, name="caparray_check", out=tmp_path)
    array.build()
    config = tmp_path / "check.toml"
    config.write_text(f'include = "signoff/rxchain.limits.toml"\nname = "caparray_check"\n\n[library]\n'
                      f'cells = ["caparray_check"]\nlayout = "{tmp_path}/{{cell}}.gds"\n'
                      f'schematic = "{tmp_path}/{{cell}}.spice"\n')
    run = subprocess.run(["signoff", "extract", str(config), "caparray_check"], cwd=ROOT,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    extracted = extracted_plus(ROOT / "build" / "extracted" / "caparray_check.spice")
    netlist = sum(kit.cmim_capacitance(12.855, 12.855) for _ in cards(array.netlist())[("PLUS", "MINUS")])
    assert extracted == pytest.approx(netlist, rel=0.02)
    assert extracted > netlist


PLAN = [caparray.plan(1)]


@pytest.mark.parametrize("inner", [["PLUS", "PLUS", "MINUS"], ["MINUS", "PLUS", "PLUS"]])
def test_lopsided_array_fails_either_way(tmp_path, inner):
    report = selfcheck.check(draw(tmp_path / "caps.gds", inner), PLAN, 1)
    # two units at columns 1 and 2 (or 2 and 3) of five, 20 um apart: half a pitch off
    assert report.item("centroid").figure == pytest.approx(10000)
    assert report.lines()[0].startswith("caps: centroid off by 10000 nm (PLUS against the array centre")


def test_balanced_array_passes(tmp_path):
    report = selfcheck.check(draw(tmp_path / "caps.gds", ["MINUS", "PLUS", "MINUS"]), PLAN, 1)
    assert report.ok, report.lines()
    assert report.item("dummies").figure == 12


def test_ring_unit_on_plus_fails(tmp_path):
    report = selfcheck.check(draw(tmp_path / "caps.gds", ["PLUS", "PLUS", "PLUS"], ring="PLUS"), PLAN, 1)
    assert report.item("dummies").message.startswith("dummy missing at the left side of the array")


def test_array_without_units_fails(tmp_path):
    path = draw(tmp_path / "caps.gds", ["MINUS", "PLUS", "MINUS"])
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(path))
    layout.clear_layer(layout.layer(36, 0))
    layout.write(str(path))
    assert "has no MIM unit" in selfcheck.check(path, PLAN, 1).lines()[0]


def test_readme_command_as_typed(alops, tmp_path):
    run = alops("prim", "caparray", "--c", "5p", "--unit", "0.25p", "--centroid", "--out", tmp_path)
    assert run.returncode == 0, run.stderr
    assert run.stdout.splitlines()[-1] == "caparray: self-check passed"
    run = alops("check", tmp_path / "caparray.gds")
    assert (run.returncode, run.stdout) == (0, "caparray: self-check passed\n")
