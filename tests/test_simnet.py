import re

import klayout.db as db
import pytest

from alops import kit
from alops.prim import common, simnet
from alops.prim.caparray import CapArray
from alops.prim.common import BuildError
from alops.prim.mirror import Mirror
from alops.prim.pair import Pair
from alops.prim.resarray import ResArray
from alops.prim.ring import Ring
from alops.size import stagecheck

MOS = ("cornerMOShv.lib", "mos_tt")
RES = ("cornerRES.lib", "res_typ")
CAP = ("cornerCAP.lib", "cap_typ")


def simulate(folder, sections, netlist, body, figures):
    """The figures that a batch ngspice deck on the kit's typical models echoes as `NAME = VALUE`;
    a failed run, an error line or the transient fallback of the operating point fails."""
    models = kit.Kit().models
    deck = ["* simulation netlist of a primitive", *(f".lib {models}/{name} {section}" for name, section in sections),
            f".include {netlist}", body.strip(), ".end"]
    code, stdout, stderr = stagecheck.batch("\n".join(deck) + "\n", folder, "sim")
    log = stdout + stderr
    assert code == 0, log
    assert not [line for line in log.splitlines() if re.search(r"\berror\b", line, re.IGNORECASE)], log
    assert "Transient op started" not in log, log
    found = dict(re.findall(rf"^({'|'.join(figures)}) = (\S+)$", stdout, re.MULTILINE))
    assert sorted(found) == sorted(figures), log
    return {name: float(value) for name, value in found.items()}


def enclosed(cell):
    """A stand-in GDS of the primitive's name beside its LVS netlist, enough for a ring's netlist."""
    cell.spice()
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell.name)
    top.shapes(layout.layer(*kit.layer("Metal1"))).insert(db.Box(0, 0, 10000, 10000))
    path = cell.out / f"{cell.name}.gds"
    layout.write(str(path))
    return path


def subckt(text):
    return next(line for line in text.splitlines() if line.upper().startswith(".SUBCKT"))


def devices(text):
    return [line.split() for line in text.splitlines() if line[:1].isalpha()]


def cases(tmp_path):
    out = tmp_path / "cells"
    stacked = Pair(kind="stacked", w=10, l=4, fingers=4, name="stacked", out=out)
    pmos = Pair(kind="pmos", w=2, l=1, fingers=2, name="pmos", out=out)
    return {
        "nmos pair": (Pair(kind="nmos", centroid="ABAB", out=out), {"sg13_hv_nmos": "B"}),
        "stacked pair": (stacked, {"sg13_hv_nmos": "VSS", "sg13_hv_pmos": "VDD"}),
        "pmos mirror": (Mirror(ratio="1:4:2", kind="pmos", out=out), {"sg13_hv_pmos": "B"}),
        "resarray": (ResArray(r="20k", count=3, w=0.5, segment=10, dummies=2, out=out), {"rppd": "SUB"}),
        "caparray": (CapArray(c="1p", c2="0.5p", unit="0.25p", centroid=True, out=out), {}),
        "psub ring": (Ring(type="psub", around=enclosed(stacked), out=out),
                      {"sg13_hv_nmos": "VSS", "sg13_hv_pmos": "VDD"}),
        "nwell ring": (Ring(type="nwell", around=enclosed(pmos), name="wellring", out=out), {"sg13_hv_pmos": "B"}),
    }


CASES = ["nmos pair", "stacked pair", "pmos mirror", "resarray", "caparray", "psub ring", "nwell ring"]
BULK = {"sg13_hv_nmos": 4, "sg13_hv_pmos": 4, "rppd": 3}


@pytest.mark.parametrize("case", CASES)
def test_simulation_form(tmp_path, case):
    cell, bulks = cases(tmp_path)[case]
    path = cell.sim()
    assert path == cell.out / f"{cell.name}.sim.spice"
    lvs, sim = (cell.out / f"{cell.name}.spice").read_text(), path.read_text()
    assert subckt(sim) == subckt(lvs)
    assert sim.splitlines()[0] == lvs.splitlines()[0]

    # every device but the taps, as an X instance on the rail its tap ties it to
    taps = [words for words in devices(lvs) if {"ptap1", "ntap1"} & set(words)]
    instances = devices(sim)
    assert [words[0] for words in instances] == [f"X{words[0]}" for words in devices(lvs) if words not in taps]
    assert bool(taps) == bool(bulks)
    assert not {"ptap1", "ntap1", "sub!", "well"} & {word for words in instances for word in words}
    found = {}
    for words in instances:
        model = next(word for word in words if word in simnet.SUBCIRCUITS)
        if model in BULK:
            found.setdefault(model, set()).add(words[BULK[model]])
    assert found == {model: {rail} for model, rail in bulks.items()}


@pytest.mark.parametrize("ring", [False, True], ids=["stacked pair", "psub ring around it"])
def test_stacked_pair_operating_point(tmp_path, ring):
    cell, _ = cases(tmp_path)["psub ring" if ring else "stacked pair"]
    # both gates of each pair at 1.5 V, with ideal tails of 10 uA and the drains loaded to 1.5 V
    figures = simulate(tmp_path / "op", [MOS], cell.sim(), f"""
vdd vdd 0 3.0
vcm cm 0 1.5
xdut cm cm cm cm da db sn sp 0 vdd {cell.name}
itn sn 0 dc 10u
itp vdd sp dc 10u
rda da cm 100k
rdb db cm 100k
.control
op
echo "da = $&v(da)"
echo "sn = $&v(sn)"
echo "sp = $&v(sp)"
.endc""", ["da", "sn", "sp"])
    assert figures["da"] == pytest.approx(1.5, abs=1e-3)
    assert 0.2 < figures["sn"] < 1.5 < figures["sp"] < 2.8, figures


def test_resarray_against_its_resistance(tmp_path):
    cell = ResArray(r="300k", count=2, w=0.5, segment=20, out=tmp_path)
    assert cell.segments() == (30, 19.415)
    figures = simulate(tmp_path / "op", [RES], cell.sim(), """
v1 p1 0 dc 1
v2 p2 0 dc 1
xdut p1 0 p2 0 0 resarray
.control
op
let r1 = -1 / i(v1)
let r2 = -1 / i(v2)
echo "r1 = $&r1"
echo "r2 = $&r2"
.endc""", ["r1", "r2"])
    formula = 30 * kit.rppd_resistance(0.5, 19.415)
    for figure in figures.values():
        assert figure == pytest.approx(300e3, rel=0.01)
        assert figure == pytest.approx(formula, rel=1e-4)


def test_caparray_against_its_capacitance(tmp_path):
    cell = CapArray(c="1p", c2="0.5p", unit="0.25p", centroid=True, out=tmp_path)
    figures = simulate(tmp_path / "ac", [CAP], cell.sim(), """
v1 plus 0 dc 0 ac 1
v2 plus2 0 dc 0 ac 1
xdut plus plus2 0 caparray
.control
ac lin 1 1meg 1meg
let c1 = -imag(i(v1)) / (2 * pi * 1meg)
let c2 = -imag(i(v2)) / (2 * pi * 1meg)
echo "c1 = $&c1"
echo "c2 = $&c2"
.endc""", ["c1", "c2"])
    unit = kit.cmim_capacitance(cell.side, cell.side)
    assert figures["c1"] == pytest.approx(1e-12, rel=0.02)
    assert figures["c2"] == pytest.approx(0.5e-12, rel=0.02)
    assert figures["c1"] == pytest.approx(4 * unit, rel=1e-3)
    assert figures["c2"] == pytest.approx(2 * unit, rel=1e-3)


NMOS = "MA1 DA GA S sub! sg13_hv_nmos w=2u l=1u ng=1 m=1"
TAP = "R1 B sub! ptap1 A=9.6p P=21.2u"
CELL = ["* pair: written by alops from its parameters", ".SUBCKT pair GA GB DA DB S B", NMOS,
        "MB1 DB GB S sub! sg13_hv_nmos w=2u l=1u ng=1 m=1", TAP, ".ENDS"]

# each case edits CELL at one index: a line put in before it, a line in its place, or it left out
REFUSED = {
    "too few nodes": ("insert", 2, "MA1 DA sg13_hv_nmos", "line 3: too few nodes"),
    "cut short": ("insert", 2, "MA1 DA GA S", "line 3: model S is no device"),
    "empty value": ("insert", 2, NMOS.replace("l=1u", "l="), "line 3: 'l=' is not a parameter with a number"),
    "garbled value": ("insert", 2, NMOS.replace("l=1u", "l=1u2"), "'l=1u2' is not a parameter"),
    "stray word": ("insert", 2, NMOS + " fast", "'fast' is not a parameter"),
    "parameter twice": ("insert", 2, NMOS + " w=3u", "parameter w given twice"),
    "unknown model": ("insert", 2, NMOS.replace("sg13_hv_nmos", "sg13_lv_nmos"), "model sg13_lv_nmos is no device"),
    "unknown parameter": ("insert", 2, NMOS + " nf=2", "the kit's sg13_hv_nmos takes no parameter nf"),
    "wrong letter": ("insert", 2, "R" + NMOS[1:], "sg13_hv_nmos is written M... with 4 nodes"),
    "five nodes": ("insert", 2, NMOS.replace("S sub!", "S S sub!"), "sg13_hv_nmos is written M... with 4 nodes"),
    "unknown device": ("insert", 2, "Q1 DA GA S npn13g2", "line 3: not a device line"),
    "include": ("insert", 2, ".include models.lib", "not a device line"),
    "continuation": ("insert", 2, "+ w=2u", "not a device line"),
    "tap with three nodes": ("replace", 4, "R1 B S sub! ptap1 A=9.6p P=21.2u", "a ptap1 tap is written"),
    "tap without area": ("replace", 4, "R1 B sub! ptap1 P=21.2u", "a ptap1 tap is written"),
    "no tap": ("delete", 4, None, "the bulk node sub! of pair reaches no port"),
    "untapped global": ("insert", 2, NMOS.replace("MA1 DA GA S", "MC1 DA GA vdd!"), "the global node vdd! of pair"),
    "two taps": ("insert", 5, "R2 S sub! ptap1 A=1p P=4u", "line 6: sub! is tapped to B on line 5 and to S"),
    "tap across ports": ("replace", 4, "R1 S B ptap1 A=9.6p P=21.2u", "the tap joins the ports S and B"),
    "twice": ("insert", 3, NMOS, "line 4: device MA1 is written twice"),
    "no ends": ("delete", 5, None, ".SUBCKT pair has no .ENDS"),
    "ends of another cell": ("replace", 5, ".ENDS ring", ".ENDS of another cell than pair"),
    "after ends": ("insert", 6, NMOS, "line 7: a line outside the .SUBCKT"),
    "before subckt": ("insert", 1, NMOS, "line 2: a line outside the .SUBCKT"),
    "second subckt": ("insert", 5, ".SUBCKT other A", "a second .SUBCKT"),
    "no ports": ("replace", 1, ".SUBCKT pair", ".SUBCKT is not written .SUBCKT NAME PORTS"),
    "parameters on the subckt": ("replace", 1, ".SUBCKT pair GA w=1u", ".SUBCKT is not written"),
    "no subckt": ("delete", 1, None, "line 2: a line outside the .SUBCKT"),
    "nothing": ("delete", slice(None), None, "pair.spice: no .SUBCKT"),
}


@pytest.mark.parametrize("case", REFUSED)
def test_converter_refuses(case):
    edit, index, line, message = REFUSED[case]
    lines = list(CELL)
    if edit == "insert":
        lines.insert(index, line)
    elif edit == "replace":
        lines[index] = line
    else:
        del lines[index]
    with pytest.raises(BuildError) as error:
        simnet.convert("\n".join(lines) + "\n", "pair.spice")
    assert message in str(error.value)
    assert str(error.value).startswith("pair.spice")
    assert "\n" not in str(error.value)


def test_converter_keeps_a_valid_cell():
    text = simnet.convert("\n".join(CELL) + "\n", "pair.spice")
    assert text.splitlines()[2:] == [".SUBCKT pair GA GB DA DB S B",
                                     "XMA1 DA GA S B sg13_hv_nmos w=2u l=1u ng=1 m=1",
                                     "XMB1 DB GB S B sg13_hv_nmos w=2u l=1u ng=1 m=1", ".ENDS"]


def fake_kit(root, card):
    models = root / kit.NAME / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    if card is not None:
        (models / "sg13g2_moshv_mod.lib").write_text(f"{card}\n.ends\n")
    return root


@pytest.mark.parametrize("card, message", [
    (".subckt sg13_hv_nmos d s g b w=1u l=1u ng=1 m=1", "has ports d s g b, not d g s b"),
    (".subckt sg13_hv_pmos d g s b w=1u l=1u ng=1 m=1", "has no .subckt sg13_hv_nmos"),
    (None, "cannot be read"),
])
def test_kit_subcircuit_must_match(monkeypatch, tmp_path, card, message):
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path, card)))
    with pytest.raises(kit.KitError, match=message):
        simnet.convert("\n".join(CELL) + "\n")


def fake_generator(fail):
    def run(script, params, outputs, out):
        if fail:
            raise AssertionError("the generator ran")
        path = out / outputs[0]
        path.write_bytes(b"gds")
        return [path]
    return run


def test_build_writes_both_netlists(monkeypatch, tmp_path):
    monkeypatch.setattr(common, "run_generator", fake_generator(False))
    cell = Pair(kind="nmos", out=tmp_path)
    assert cell.build() == (tmp_path / "pair.gds", tmp_path / "pair.spice")
    assert sorted(path.name for path in tmp_path.iterdir()) == ["pair.gds", "pair.sim.spice", "pair.spice"]
    assert (tmp_path / "pair.sim.spice").read_text() == simnet.convert(cell.netlist(), "pair.spice")


def test_build_refused_by_the_converter_draws_nothing(monkeypatch, tmp_path):
    monkeypatch.setattr(common, "run_generator", fake_generator(True))
    cell = Pair(kind="nmos", out=tmp_path)
    monkeypatch.setattr(Pair, "netlist", lambda self: "\n".join(CELL[:4] + CELL[5:]) + "\n")
    with pytest.raises(BuildError, match="reaches no port"):
        cell.build()
    assert list(tmp_path.iterdir()) == []
