import pytest

from alops.prim.units import area_text, length_text, nm


@pytest.mark.parametrize("value, text", [
    (10000, "10u"),
    (9735, "9.735u"),
    (300, "0.3u"),
    (1, "0.001u"),
    # seven significant digits, which a six-digit format rounds to 1063.74 or 1063.75
    (1063745, "1063.745u"),
])
def test_length_written_exactly(value, text):
    assert length_text(value) == text


@pytest.mark.parametrize("value, text", [
    # 162.14 um by 0.78 um, the tap of tests/cases/tap_round.toml
    (162140 * 780, "126.4692p"),
    (45300 * 1000, "45.3p"),
    (1, "0.000001p"),
    (1063745 * 1000, "1063.745p"),
])
def test_area_written_exactly(value, text):
    assert area_text(value) == text


@pytest.mark.parametrize("value", [0, -780, 1.5, 126.4692, "126469200", None, True, float("nan")])
def test_garbled_area_refused(value):
    with pytest.raises(ValueError, match="area"):
        area_text(value)


@pytest.mark.parametrize("value", [0, -1, 9.735, "9735", None, False])
def test_garbled_length_refused(value):
    with pytest.raises(ValueError, match="length"):
        length_text(value)


def test_nm_rounds_float_noise():
    assert nm(0.16 + 2 * 0.11) == 380
    assert nm(0.19 + 2 * 0.05) == 290
