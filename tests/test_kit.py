import json
import math
import re
import shutil
import subprocess

import pytest

from alops import kit
from alops.prim.units import length_text, nm


def test_unknown_kit_refused():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.Kit("nokit")


def test_kit_found_under_pdk_root():
    found = kit.Kit()
    assert found.name == kit.NAME
    assert (found.root / "libs.tech").is_dir()
    assert found.klayout_path.is_dir()


def test_empty_pdk_root_refused(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError) as error:
        kit.Kit()
    assert kit.NAME in str(error.value)


def test_missing_pdk_root_refused(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT"):
        kit.Kit()


def fake_kit(root, monkeypatch, tech=None, layers=None):
    """A kit tree under root, with PDK_ROOT on it, holding only the tech file and the layer
    file given."""
    klayout = root / kit.NAME / "libs.tech" / "klayout"
    (klayout / kit.TECH_FILE).parent.mkdir(parents=True)
    (klayout / kit.LAYER_FILE).parent.mkdir(parents=True)
    if tech is not None:
        (klayout / kit.TECH_FILE).write_text(tech)
    if layers is not None:
        (klayout / kit.LAYER_FILE).write_text(layers)
    monkeypatch.setenv("PDK_ROOT", str(root))
    return klayout


def fake_models(root, monkeypatch, files):
    """A kit tree under root whose ngspice models folder holds only the files given."""
    fake_kit(root, monkeypatch)
    models = root / kit.NAME / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    for name, text in files.items():
        (models / name).write_text(text)
    return models


LAYERS = """<?xml version="1.0" encoding="utf-8"?>
<layer-properties>
 <properties><name>Metal1.drawing</name><source>8/0</source></properties>
 <properties><name>Metal1.pin</name><source>8-2</source></properties>
</layer-properties>
"""


def test_rule_read_from_kit_file():
    table = json.loads(kit.Kit().tech_file.read_text())["techParams"]
    assert kit.rule("Cnt_a") == table["Cnt_a"] == 0.16
    # given with its unit in the file
    assert table["ptap1_minLW"] == "0.78u"
    assert kit.rule("ptap1_minLW") == 0.78


def test_layer_read_from_kit_file():
    text = kit.Kit().layer_file.read_text()
    assert re.search(r"<name>Metal1\.pin</name>\s*<source>8/2</source>", text)
    assert kit.layer("Metal1.pin") == (8, 2)
    assert kit.layer("Metal1") == (8, 0)


def test_missing_tech_file_named(tmp_path, monkeypatch):
    klayout = fake_kit(tmp_path, monkeypatch)
    with pytest.raises(kit.KitError) as error:
        kit.rule("Cnt_a")
    assert str(klayout / kit.TECH_FILE) in str(error.value)
    assert "\n" not in str(error.value)


def test_garbled_tech_file_named(tmp_path, monkeypatch):
    klayout = fake_kit(tmp_path, monkeypatch, tech='{"techParams": {"Cnt_a": 0.16,')
    with pytest.raises(kit.KitError, match="not JSON") as error:
        kit.rule("Cnt_a")
    assert str(klayout / kit.TECH_FILE) in str(error.value)


def test_tech_file_without_table_refused(tmp_path, monkeypatch):
    fake_kit(tmp_path, monkeypatch, tech='{"Layers": {}}')
    with pytest.raises(kit.KitError, match="techParams"):
        kit.rule("Cnt_a")


def test_missing_rule_names_file_and_key(tmp_path, monkeypatch):
    klayout = fake_kit(tmp_path, monkeypatch, tech='{"techParams": {"Cnt_a": 0.16}}')
    assert kit.rule("Cnt_a") == 0.16
    with pytest.raises(kit.KitError) as error:
        kit.rule("Cnt_f")
    assert str(klayout / kit.TECH_FILE) in str(error.value)
    assert "'Cnt_f'" in str(error.value)


@pytest.mark.parametrize("value", ['"abc"', '"0.78n"', "true", "null", "[0.16]"])
def test_garbled_rule_value_refused(tmp_path, monkeypatch, value):
    fake_kit(tmp_path, monkeypatch, tech=f'{{"techParams": {{"Cnt_a": {value}}}}}')
    with pytest.raises(kit.KitError, match="'Cnt_a'"):
        kit.rule("Cnt_a")


def test_missing_layer_file_named(tmp_path, monkeypatch):
    klayout = fake_kit(tmp_path, monkeypatch, tech='{"techParams": {}}')
    with pytest.raises(kit.KitError) as error:
        kit.layer("Metal1")
    assert str(klayout / kit.LAYER_FILE) in str(error.value)


def test_garbled_layer_file_named(tmp_path, monkeypatch):
    klayout = fake_kit(tmp_path, monkeypatch, layers=LAYERS[:120])
    with pytest.raises(kit.KitError, match="not a layer properties file") as error:
        kit.layer("Metal1")
    assert str(klayout / kit.LAYER_FILE) in str(error.value)


def test_missing_layer_names_file_and_key(tmp_path, monkeypatch):
    klayout = fake_kit(tmp_path, monkeypatch, layers=LAYERS)
    assert kit.layer("Metal1") == (8, 0)
    with pytest.raises(kit.KitError) as error:
        kit.layer("Metal2")
    assert str(klayout / kit.LAYER_FILE) in str(error.value)
    assert "'Metal2.drawing'" in str(error.value)


def test_garbled_layer_source_refused(tmp_path, monkeypatch):
    fake_kit(tmp_path, monkeypatch, layers=LAYERS)
    with pytest.raises(kit.KitError, match="'Metal1.pin'"):
        kit.layer("Metal1.pin")


@pytest.mark.parametrize("args", [["--help"], ["prim", "--help"], ["prim", "pair", "--help"]])
def test_help_without_kit(alops_bare, args):
    run = alops_bare(*args, env={"PDK_ROOT": None})
    assert run.returncode == 0, run.stderr
    assert "Usage" in run.stdout


def test_cli_stops_on_missing_tech_file(alops_bare, tmp_path, monkeypatch):
    klayout = fake_kit(tmp_path / "pdk", monkeypatch)
    out = tmp_path / "out"
    run = alops_bare("prim", "pair", "--out", out, env={"PDK_ROOT": str(tmp_path / "pdk")})
    assert run.returncode == 1, run.stdout + run.stderr
    lines = run.stderr.splitlines()
    assert len(lines) == 1, run.stderr
    assert str(klayout / kit.TECH_FILE) in lines[0]
    assert not out.exists()


CORNERS = """* capacitor corners
.LIB cap_typ
.param cap_carea = 1.5E-15
.include capacitors_mod.lib
.ENDL cap_typ

.LIB cap_wcs
.param cap_carea = 1.1*1.5E-15
.include capacitors_mod.lib
.ENDL cap_wcs
"""

MODELS = """.model cmim_core C (TC1=3.6E-6 TNOM=27 CJ=cap_carea
+ CJSW=40E-18)

.subckt cap_cmim PLUS MINUS
.param w=7u
.param sf=1E-6
R1 PLUS 1 r=55m
C1 1 MINUS cmim_core l=l/sf w=w/sf scale=1
.ends cap_cmim
"""


def test_cmim_terms_read_from_model_files():
    models = kit.Kit().models
    corners = (models / "cornerCAP.lib").read_text()
    assert re.search(r"\.LIB cap_typ\n\.param cap_carea = 1\.5E-15\n", corners)
    assert "CJ=cap_carea CJSW=40E-18" in (models / "capacitors_mod.lib").read_text()
    terms = kit.cmim_terms()
    assert terms == {"area": pytest.approx(1.5e-15, rel=1e-12), "perimeter": pytest.approx(40e-18, rel=1e-12)}


def test_cmim_corners_scale_the_area_only():
    typical = kit.cmim_terms("tt")
    assert kit.cmim_terms("bcs")["area"] == pytest.approx(0.9 * typical["area"], rel=1e-12)
    assert kit.cmim_terms("wcs")["area"] == pytest.approx(1.1 * typical["area"], rel=1e-12)
    assert kit.cmim_terms("bcs")["perimeter"] == kit.cmim_terms("wcs")["perimeter"] == typical["perimeter"]
    with pytest.raises(ValueError, match="'ss'"):
        kit.cmim_terms("ss")


def test_cmim_terms_agree_with_pcell_specs():
    terms = kit.cmim_terms()
    # the tech file gives F/m2 and F/m
    assert kit.quantity("cmim_caspec") * 1e-12 == pytest.approx(terms["area"], rel=1e-12)
    assert kit.quantity("cmim_cpspec") * 1e-6 == pytest.approx(terms["perimeter"], rel=1e-12)


def test_cmim_capacitance_of_area_and_perimeter():
    terms = kit.cmim_terms()
    expected = terms["area"] * 10 * 20 + terms["perimeter"] * 2 * 30
    assert kit.cmim_capacitance(10, 20) == pytest.approx(expected, rel=1e-12)
    assert kit.cmim_capacitance(10, 20, "wcs") > kit.cmim_capacitance(10, 20) > kit.cmim_capacitance(10, 20, "bcs")


@pytest.mark.parametrize("target", [0.25e-12, 1e-15, 2e-12])
def test_cmim_size_nearest_grid_step(target):
    side, real = kit.cmim_size(target)
    step = kit.grid()
    assert kit.on_grid(side)
    assert real == kit.cmim_capacitance(side, side)
    assert kit.cmim_capacitance(side - step / 2, side - step / 2) <= target
    assert kit.cmim_capacitance(side + step / 2, side + step / 2) >= target


def test_cmim_size_of_the_unit():
    side, real = kit.cmim_size(0.25e-12)
    assert side == 12.855
    assert real == pytest.approx(249.933e-15, rel=1e-5)


@pytest.mark.parametrize("value", [0, -1e-12, math.inf, math.nan, True, "0.25p"])
def test_cmim_size_refuses_bad_capacitance(value):
    with pytest.raises(ValueError, match="capacitance"):
        kit.cmim_size(value)


def test_cmim_limits_read_from_tech_file():
    table = json.loads(kit.Kit().tech_file.read_text())["techParams"]
    assert (table["cmim_minLW"], table["cmim_maxLW"]) == ("1.14u", "1m")
    assert kit.cmim_limits() == {"min": 1.14, "max": 1000.0}


@pytest.mark.parametrize("value", ['"1.14x"', '"u"', "true", "null", '"1e999"'])
def test_garbled_quantity_refused(tmp_path, monkeypatch, value):
    fake_kit(tmp_path, monkeypatch, tech=f'{{"techParams": {{"cmim_minLW": {value}}}}}')
    with pytest.raises(kit.KitError, match="'cmim_minLW'"):
        kit.quantity("cmim_minLW")


def test_cmim_terms_of_fake_models(tmp_path, monkeypatch):
    fake_models(tmp_path, monkeypatch, {"cornerCAP.lib": CORNERS, "capacitors_mod.lib": MODELS})
    assert kit.cmim_terms() == {"area": pytest.approx(1.5e-15), "perimeter": pytest.approx(40e-18)}
    assert kit.cmim_terms("wcs")["area"] == pytest.approx(1.65e-15)


@pytest.mark.parametrize("corners, models, file, keys", [
    (None, MODELS, "cornerCAP.lib", ["cannot be read"]),
    (CORNERS, None, "capacitors_mod.lib", ["cannot be read"]),
    (CORNERS.replace("cap_typ", "cap_nom"), MODELS, "cornerCAP.lib", ["cap_typ"]),
    (CORNERS.replace(".param cap_carea = 1.5E-15\n", ""), MODELS, "cornerCAP.lib", ["CJ", "cap_carea"]),
    (CORNERS.replace("= 1.5E-15", "= 1.5Q-15"), MODELS, "cornerCAP.lib", ["cap_carea", "1.5Q-15"]),
    (CORNERS, MODELS.replace("+ CJSW=40E-18", "+ CJSW=40E-18x"), "capacitors_mod.lib", ["CJSW"]),
    (CORNERS, MODELS.replace("+ CJSW=40E-18", "+ TC2=2E-9"), "capacitors_mod.lib", ["CJSW"]),
    (CORNERS, MODELS.replace(".model cmim_core", ".model cmim_other"), "cornerCAP.lib", ["cmim_core"]),
    (CORNERS, MODELS.replace(".param sf=1E-6\n", ""), "capacitors_mod.lib", ["sf"]),
    (CORNERS, MODELS.replace("w=w/sf", "w=w"), "capacitors_mod.lib", ["w/sf"]),
    (CORNERS, MODELS.replace("CJ=cap_carea", "CJ=cap_carea NARROW=0.01"), "capacitors_mod.lib", ["NARROW"]),
    (CORNERS, MODELS.replace(".subckt cap_cmim", ".subckt cap_rfcmim"), "capacitors_mod.lib", ["cap_cmim"]),
])
def test_broken_models_name_file_and_key(tmp_path, monkeypatch, corners, models, file, keys):
    files = {name: text for name, text in (("cornerCAP.lib", corners), ("capacitors_mod.lib", models)) if text}
    folder = fake_models(tmp_path, monkeypatch, files)
    with pytest.raises(kit.KitError) as error:
        kit.cmim_terms()
    message = str(error.value)
    assert str(folder / file) in message
    assert "\n" not in message
    for key in keys:
        assert key in message


def test_cmim_matches_ngspice(tmp_path):
    """The 0.25 pF unit and a strip of the smallest width, whose perimeter term is large, measured
    by the current of a 1 V source at 1 MHz in an AC analysis at the tt corner."""
    tool = shutil.which("ngspice")
    assert tool, "ngspice is not on PATH"
    side, _ = kit.cmim_size(0.25e-12)
    sizes = [(side, side), (kit.cmim_limits()["min"], 50.0)]
    frequency = 1e6

    lines = ["cap_cmim against kit.cmim_capacitance",
             f".lib {kit.Kit().models / 'cornerCAP.lib'} cap_typ",
             ".temp 27"]
    for index, (w, l) in enumerate(sizes, 1):
        lines += [f"v{index} p{index} 0 dc 0 ac 1",
                  f"x{index} p{index} 0 cap_cmim w={length_text(nm(w))} l={length_text(nm(l))}"]
    lines += [".control", f"ac lin 1 {frequency:g} {frequency:g}"]
    lines += [f"let c{index} = mag(i(v{index})) / (2 * pi * {frequency:g})" for index in range(1, len(sizes) + 1)]
    lines += ["set wr_singlescale", "set numdgt=12",
              "wrdata cmim.txt " + " ".join(f"c{index}" for index in range(1, len(sizes) + 1)),
              ".endc", ".end"]
    (tmp_path / "cmim.cir").write_text("\n".join(lines) + "\n")

    # a .spiceinit here keeps the user's own out of the run, and holds ngspice to one thread
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    run = subprocess.run([tool, "-b", "cmim.cir"], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    assert not re.search(r"\berror\b", run.stdout + run.stderr, re.IGNORECASE), run.stdout + run.stderr

    values = [float(word) for word in (tmp_path / "cmim.txt").read_text().split()]
    assert values[0] == frequency
    for (w, l), measured in zip(sizes, values[1:], strict=True):
        assert measured == pytest.approx(kit.cmim_capacitance(w, l), rel=5e-3), (w, l)
