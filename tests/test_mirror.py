import re
from collections import Counter

import klayout.db as db
import pytest

from alops import kit
from alops.prim.common import ParamError
from alops.prim.mirror import Mirror
from alops.prim.units import area_text, length_text
from conftest import drawn_taps, written_taps

REFUSED = [
    (["--ratio", "1:3"], "--ratio"),
    (["--ratio", "1:1:1"], "--ratio"),
    (["--ratio", "1:0"], "--ratio"),
    (["--ratio", "4"], "--ratio"),
    (["--ratio", "1:a"], "--ratio"),
    (["--ratio", "1:-2"], "--ratio"),
    (["--ratio", ""], "--ratio"),
    (["--ratio", "1:4:"], "--ratio"),
    (["--ratio", ":".join(["1"] + ["2"] * 9)], "--ratio"),
    (["--ratio", "1:50"], "--ratio"),
    (["--kind", "stacked"], "--kind"),
    (["--w", "0.295"], "--w"),
    (["--w", "0.302"], "--w"),
    (["--w", "abc"], "--w"),
    (["--l", "0.44"], "--l"),
    (["--kind", "pmos", "--l", "0.395"], "--l"),
    (["--l", "10.005"], "--l"),
    (["--dummies", "-1"], "--dummies"),
    (["--dummies", "11"], "--dummies"),
    (["--dummies", "one"], "--dummies"),
    (["--name", "9mirror"], "--name"),
]

# what the refusal of each ratio must say
REASONS = {
    "1:3": r"2 odd counts \(1 and 3\)",
    "1:1:1": r"3 odd counts \(1, 1 and 1\)",
    "4": r"no output",
    "1:2:2:2:2:2:2:2:2:2": r"9 outputs, at most 8",
    "1:50": r"51 units in the row, at most 50",
}


def left_behind(root, out):
    """Every path under root but out itself as an empty folder, hidden files included."""
    return sorted(path for path in root.rglob("*") if path != out or not path.is_dir())


@pytest.mark.parametrize("args, option", REFUSED, ids=[" ".join(args) or "''" for args, _ in REFUSED])
def test_cli_refuses_bad_parameter(alops, tmp_path, args, option):
    out = tmp_path / "out"
    run = alops("prim", "mirror", *args, "--out", out)
    assert run.returncode == 2, run.stdout + run.stderr
    lines = run.stderr.splitlines()
    assert len(lines) == 1, run.stderr
    assert re.search(rf"{re.escape(option)}\b", lines[0]), lines[0]
    assert left_behind(tmp_path, out) == []


@pytest.mark.parametrize("ratio, reason", REASONS.items())
def test_ratio_refusal_gives_the_reason(alops, tmp_path, ratio, reason):
    run = alops("prim", "mirror", "--ratio", ratio, "--out", tmp_path / "out")
    assert run.returncode == 2
    assert re.search(reason, run.stderr), run.stderr


@pytest.mark.parametrize("ratio", ["1:3", "1:0", "4", "1:a", "", 14, None])
def test_api_refuses_bad_ratio(tmp_path, ratio):
    out = tmp_path / "out"
    with pytest.raises(ParamError) as error:
        Mirror(ratio=ratio, out=out)
    assert error.value.param == "ratio"
    assert left_behind(tmp_path, out) == []


@pytest.mark.parametrize("ratio, expected", [(" 1 : 4 ", "1:4"), ("2:1", "2:1"), ("1:48", "1:48"),
                                             (":".join(["1"] + ["2"] * 8), ":".join(["1"] + ["2"] * 8))])
def test_api_accepts_ratio(tmp_path, ratio, expected):
    assert Mirror(ratio=ratio, out=tmp_path).ratio == expected


def cards(mirror, letter):
    return [line.split() for line in mirror.netlist().splitlines() if line.startswith(letter)]


def role(fields):
    drain, gate, source = fields[1:4]
    if (drain, gate, source) == ("B", "B", "B"):
        return "dummy"
    if gate == "REF" and source == "S":
        return drain
    return "stray"


# counts written out from the ratio: 1:4 is one REF unit and four OUT1 units, and 1:4:2 adds
# two OUT2 units. Each row end carries the dummies asked for, so a row holds twice that many,
# and one tap lies under the row.
COUNTS = [
    ("1:4", 1, {"REF": 1, "OUT1": 4, "dummy": 2}),
    ("1:4", 2, {"REF": 1, "OUT1": 4, "dummy": 4}),
    ("1:4:2", 1, {"REF": 1, "OUT1": 4, "OUT2": 2, "dummy": 2}),
    ("1:4:2", 2, {"REF": 1, "OUT1": 4, "OUT2": 2, "dummy": 4}),
]


@pytest.mark.parametrize("ratio, dummies, expected", COUNTS)
@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_device_counts(tmp_path, ratio, dummies, expected, kind):
    mirror = Mirror(ratio=ratio, kind=kind, dummies=dummies, out=tmp_path)
    devices = cards(mirror, "M")
    assert Counter(role(fields) for fields in devices) == expected
    model = kit.DEVICES[kind]["model"]
    bulk = "sub!" if kind == "nmos" else "well"
    assert {(fields[4], fields[5]) for fields in devices} == {(bulk, model)}
    for fields in devices:
        assert fields[6:] == ["w=2u", "l=1u", "ng=1", "m=1"]
    taps = cards(mirror, "R")
    assert [fields[1:4] for fields in taps] == [["B", bulk, kit.DEVICES[kind]["tap"]]]


@pytest.mark.parametrize("ratio, ports", [("1:4", "REF OUT1 S B"), ("1:4:2", "REF OUT1 OUT2 S B")])
def test_subckt_ports_in_order(tmp_path, ratio, ports):
    lines = Mirror(ratio=ratio, name="bias", out=tmp_path).netlist().splitlines()
    assert [line for line in lines if line.upper().startswith(".SUBCKT")] == [f".SUBCKT bias {ports}"]
    assert lines[-1] == ".ENDS"


@pytest.mark.parametrize("ratio, order", [
    ("1:4", "O O R O O"),
    ("1:4:2", "1 2 1 R 1 2 1"),
    ("2:4", "1 R 1 1 R 1"),
    ("2:1", "R 1 R"),
])
def test_placement_order(tmp_path, ratio, order):
    short = {"REF": "R", "OUT1": "O" if ratio == "1:4" else "1", "OUT2": "2"}
    placed = Mirror(ratio=ratio, out=tmp_path).order()
    assert " ".join(short[net] for net in placed) == order


@pytest.mark.parametrize("ratio, dummies, sizes", [
    # X | O O | R | O O | X: the centre unit stands alone, its drain and source both facing OUT1
    ("1:4", 1, [1, 2, 1, 2, 1]),
    # X X | 1 2 | 1 | R | 1 | 2 1 | X X: 1 and 2 share S, 2 and 1 face OUT2 against OUT1
    ("1:4:2", 2, [2, 2, 1, 1, 1, 2, 2]),
    # R O O R: the halves share their centre OUT1 strip
    ("2:2", 0, [4]),
])
def test_islands_mirror_about_the_centre(tmp_path, ratio, dummies, sizes):
    row = Mirror(ratio=ratio, dummies=dummies, out=tmp_path).row()
    assert [len(island["gates"]) for island in row.islands] == sizes
    for island in row.islands:
        gates, strips = island["gates"], island["strips"]
        for k, label in enumerate(gates):
            expected = {"rail"} if label == "X" else {label, "S"}
            assert {strips[k], strips[k + 1]} == expected, island
    starts = [island["x"] for island in row.islands]
    ends = [island["x"] + row.end + len(island["gates"]) * row.pitch for island in row.islands]
    assert starts == [row.length - end for end in ends[::-1]]


@pytest.fixture(scope="module")
def built(tmp_path_factory, alops):
    cells = {"mirror": ["--ratio", "1:4", "--l", "8"], "mirror_pmos": ["--ratio", "1:4:2", "--kind", "pmos"]}
    folders = {}
    for name, args in cells.items():
        out = tmp_path_factory.mktemp(name)
        run = alops("prim", "mirror", *args, "--name", name, "--out", out)
        folders[name] = (out, run)
    return folders


@pytest.mark.parametrize("name", ["mirror", "mirror_pmos"])
def test_cli_prints_a_passing_check(built, name):
    out, run = built[name]
    assert run.returncode == 0, run.stderr
    assert run.stdout.splitlines() == [str(out / f"{name}.gds"), str(out / f"{name}.spice"),
                                       f"{name}: self-check passed"]


def test_cli_defaults(alops, tmp_path):
    run = alops("prim", "mirror", "--ratio", "1:4", "--l", "8", "--out", tmp_path)
    assert run.returncode == 0, run.stderr
    assert run.stdout.splitlines()[-1] == "mirror: self-check passed"
    first = (tmp_path / "mirror.spice").read_text().splitlines()[0]
    assert "(kind nmos, ratio 1:4, w 2, l 8, dummies 1)" in first


@pytest.mark.parametrize("name", ["mirror", "mirror_pmos"])
def test_tap_area_matches_netlist(built, name):
    out, _ = built[name]
    drawn = drawn_taps(out / f"{name}.gds")
    written = written_taps(out / f"{name}.spice")
    assert sum(map(len, drawn.values())) == 1
    for tap, values in drawn.items():
        expected = sorted((f"A={area_text(area)}", f"P={length_text(perimeter)}") for area, perimeter in values)
        assert written[tap] == expected


# label layer and the metal it must sit on
LABELS = {(8, 25): (8, 0), (10, 25): (10, 0)}
PORTS = {"mirror": ["REF", "OUT1", "S", "B"], "mirror_pmos": ["REF", "OUT1", "OUT2", "S", "B"]}
# units and two dummies
GATES = {"mirror": 1 + 4 + 2, "mirror_pmos": 1 + 4 + 2 + 2}


@pytest.mark.parametrize("name", ["mirror", "mirror_pmos"])
def test_ports_labelled_once_on_metal(built, name):
    out, _ = built[name]
    layout = db.Layout()
    layout.read(str(out / f"{name}.gds"))
    top = layout.top_cell()
    found = []
    for text_layer, metal_layer in LABELS.items():
        metal = db.Region(top.begin_shapes_rec(layout.layer(*metal_layer))).merged()
        for text in db.Texts(top.begin_shapes_rec(layout.layer(*text_layer))).each():
            at = text.position()
            spot = db.Region(db.Box(at.x - 1, at.y - 1, at.x + 1, at.y + 1))
            assert (spot - metal).is_empty(), f"{text.string} at {at} is off {metal_layer}"
            found.append(text.string)
    assert sorted(found) == sorted(PORTS[name])
    gates = db.Region(top.begin_shapes_rec(layout.layer(5, 0))) & db.Region(top.begin_shapes_rec(layout.layer(1, 0)))
    assert gates.merged().count() == GATES[name]


def test_check_command_knows_a_mirror(alops, built):
    out, _ = built["mirror_pmos"]
    run = alops("check", out / "mirror_pmos.gds", "-v")
    assert run.returncode == 0, run.stdout + run.stderr
    assert run.stdout.splitlines()[0] == "mirror_pmos: self-check passed"
    assert "  centroid: pass 0" in run.stdout.splitlines()


def test_centroid_and_dummies_of_a_built_mirror(tmp_path):
    report = Mirror(ratio="1:4", l=8, out=tmp_path).check()
    assert report.ok, report.lines()
    assert report.item("centroid").figure == pytest.approx(0, abs=5)
    # one row, two ends
    assert report.item("dummies").figure == 2


def test_misplaced_reference_fails_the_centroid(tmp_path, monkeypatch):
    monkeypatch.setattr(Mirror, "order", lambda self: ["REF", "OUT1", "OUT1", "OUT1", "OUT1"])
    report = Mirror(ratio="1:4", l=8, out=tmp_path).check()
    assert not report.ok
    item = report.item("centroid")
    assert item.message.startswith("centroid off by")

    # the row X | R O | O | O O | X: each half is split from its end and the centre O stands
    # alone. With island starts s1 (R O), s1 + a + 2p (O) and s1 + 2a + 3p (O O), where p is
    # the finger pitch and a an island end and gap, the OUT1 gates average (5a + 10p) / 4 right
    # of REF: (5 * 0.6 + 10 * 8.38) / 4 = 21.7 um
    pitch = kit.rule("Cnt_a") + 2 * kit.rule("Cnt_f") + 8
    end = 2 * kit.rule("Cnt_c") + kit.rule("Cnt_a") + kit.place("island_gap")
    expected = (5 * end + 10 * pitch) / 4 * 1000
    assert expected == pytest.approx(21700)
    assert item.figure == pytest.approx(expected, abs=1)


def test_examples_entry_builds(alops, tmp_path):
    examples = tmp_path / "examples.toml"
    examples.write_text('[bias]\nprimitive = "mirror"\nratio = "1:2"\nkind = "pmos"\nl = 2\n')
    run = alops("build", "prims", "--examples", examples, "--out", tmp_path / "out", "--check")
    assert (run.returncode, run.stdout) == (0, "bias: self-check passed\n"), run.stderr
    assert sorted(path.name for path in (tmp_path / "out").iterdir()) == ["bias.gds", "bias.gds.key", "bias.sim.spice",
                                                                      "bias.spice"]
