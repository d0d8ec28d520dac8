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
