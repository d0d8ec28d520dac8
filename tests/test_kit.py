import json
import re

import pytest

from alops import kit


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
