from collections import Counter

import pytest

from alops.prim.pair import Pair

# per device model: gate of A, gate of B, source, rail
NETS = {
    "nmos": {"sg13_hv_nmos": ("GA", "GB", "S", "B")},
    "pmos": {"sg13_hv_pmos": ("GA", "GB", "S", "B")},
    "stacked": {"sg13_hv_nmos": ("GNA", "GNB", "SN", "VSS"),
                "sg13_hv_pmos": ("GPA", "GPB", "SP", "VDD")},
}
TAPS = {"sg13_hv_nmos": "ptap1", "sg13_hv_pmos": "ntap1"}

# fingers 4 and dummies 1 throughout; counts are per device model.
# counted from the pattern, stacked ABBA: the NMOS row is ABBAABBA, 4 A and 4 B gates, with one
# dummy at each row end (2) and one ptap1 under the row; the PMOS row is the same with
# one ntap1. in all 8+8 active devices, 2+2 dummies and 2 taps: 20 M lines, 2 R lines
COUNTS = [
    # kind, centroid, A, B, dummies, taps
    ("nmos", "ABBA", 4, 4, 2, 1),     # 1 row * 2 ends * 1 dummy
    ("nmos", "ABAB", 4, 4, 4, 2),     # rows ABAB and BABA, 2 rows * 2 ends * 1 dummy
    ("pmos", "ABBA", 4, 4, 2, 1),     # 1 row * 2 ends * 1 dummy
    ("pmos", "ABAB", 4, 4, 4, 2),     # 2 rows * 2 ends * 1 dummy
    ("stacked", "ABBA", 4, 4, 2, 1),  # the worked case above
    ("stacked", "ABAB", 4, 4, 4, 2),  # 2 rows * 2 ends * 1 dummy, per device
]


def netlist(out, **params):
    return Pair(out=out, **params).netlist().splitlines()


def cards(lines, letter):
    return [line.split() for line in lines if line.startswith(letter)]


def role(kind, fields):
    drain, gate, source, model = fields[1], fields[2], fields[3], fields[5]
    gate_a, gate_b, common, rail = NETS[kind].get(model, (None,) * 4)
    if (drain, gate, source) == ("DA", gate_a, common):
        return model, "A"
    if (drain, gate, source) == ("DB", gate_b, common):
        return model, "B"
    if (drain, gate, source) == (rail, rail, rail):
        return model, "dummy"
    return model, "stray"


@pytest.mark.parametrize("centroid", ["ABBA", "ABAB"])
@pytest.mark.parametrize("kind, ports", [
    ("nmos", "GA GB DA DB S B"),
    ("pmos", "GA GB DA DB S B"),
    ("stacked", "GNA GNB GPA GPB DA DB SN SP VSS VDD"),
])
def test_subckt_ports_in_order(tmp_path, kind, ports, centroid):
    lines = netlist(tmp_path, kind=kind, centroid=centroid, name="amp_in")
    assert [line for line in lines if line.upper().startswith(".SUBCKT")] == [f".SUBCKT amp_in {ports}"]
    assert lines[-1] == ".ENDS"


@pytest.mark.parametrize("kind, centroid, a, b, dummies, taps", COUNTS)
def test_device_counts(tmp_path, kind, centroid, a, b, dummies, taps):
    lines = netlist(tmp_path, kind=kind, centroid=centroid, w=10, l=4, fingers=4, dummies=1)
    expected = Counter()
    for model in NETS[kind]:
        expected.update({(model, "A"): a, (model, "B"): b, (model, "dummy"): dummies})
    assert Counter(role(kind, fields) for fields in cards(lines, "M")) == expected


@pytest.mark.parametrize("kind, centroid, taps", [(kind, centroid, taps) for kind, centroid, *_, taps in COUNTS])
def test_tap_per_row(tmp_path, kind, centroid, taps):
    lines = netlist(tmp_path, kind=kind, centroid=centroid, w=10, l=4, fingers=4, dummies=1)
    devices = cards(lines, "M")
    resistors = cards(lines, "R")
    expected = {(NETS[kind][model][3], TAPS[model]): taps for model in NETS[kind]}
    assert Counter((fields[1], fields[3]) for fields in resistors) == expected
    # the tap joins the rail to the bulk its devices sit on
    for model in NETS[kind]:
        bulks = {fields[4] for fields in devices if fields[5] == model}
        tapped = {fields[2] for fields in resistors if fields[3] == TAPS[model]}
        assert len(bulks) == 1 and bulks == tapped


@pytest.mark.parametrize("centroid", ["ABBA", "ABAB"])
@pytest.mark.parametrize("kind, w, l, size", [
    ("stacked", 10, 4, ["w=10u", "l=4u"]),
    ("nmos", 2, 0.45, ["w=2u", "l=0.45u"]),
    ("pmos", 0.3, 0.4, ["w=0.3u", "l=0.4u"]),
    ("nmos", 1.005, 9.995, ["w=1.005u", "l=9.995u"]),
])
def test_size_on_every_device(tmp_path, kind, w, l, size, centroid):
    devices = cards(netlist(tmp_path, kind=kind, centroid=centroid, w=w, l=l), "M")
    assert devices
    for fields in devices:
        assert [token for token in fields if token.startswith(("w=", "l="))] == size, fields


@pytest.mark.parametrize("params, tap, rows, area", [
    # pitch 0.38 + 4 = 4.38; islands of 8, 1, 1 gates: 0.30 + 8*4.38 = 35.34, 0.30 + 4.38 = 4.68
    # length 35.34 + 2*4.68 + 2*0.30 = 45.30; A = 45.30 * 0.78
    ({"kind": "stacked", "centroid": "ABBA", "w": 10, "l": 4, "fingers": 4, "dummies": 1}, "ptap1", 1, "35.334p"),
    # the same row under the ntap1: A = 45.30 * 1.0
    ({"kind": "stacked", "centroid": "ABBA", "w": 10, "l": 4, "fingers": 4, "dummies": 1}, "ntap1", 1, "45.3p"),
    # pitch 0.38 + 0.45 = 0.83; per row islands of 2, 2 (pattern) and 2, 2 (dummies): 4*(0.30 + 2*0.83) = 7.84
    # length 7.84 + 3*0.30 = 8.74; A = 8.74 * 0.78
    ({"kind": "nmos", "centroid": "ABAB", "w": 2, "l": 0.45, "fingers": 4, "dummies": 2}, "ptap1", 2, "6.8172p"),
    # pitch 0.38 + 0.40 = 0.78; one island of 4 gates, no dummies: 0.30 + 4*0.78 = 3.42; A = 3.42 * 1.0
    ({"kind": "pmos", "centroid": "ABBA", "w": 0.3, "l": 0.4, "fingers": 2, "dummies": 0}, "ntap1", 1, "3.42p"),
])
def test_tap_area_against_formula(tmp_path, params, tap, rows, area):
    resistors = [fields for fields in cards(netlist(tmp_path, **params), "R") if fields[3] == tap]
    tokens = [token for fields in resistors for token in fields if token.startswith("A=")]
    # square um with the p suffix, every digit written
    assert tokens == [f"A={area}"] * rows
