import re
import tomllib
from pathlib import Path

import pytest

from alops import kit
from alops.block import layout, writer

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
DESIGN = ROOT / "design" / "rxchain"
CELL = (CASES / "layout_cell.spice").read_text()
FLOORPLAN = (CASES / "layout_floorplan.toml").read_text()
EXTRACTED = ROOT / "tests" / "fixtures" / "dpamp1_extracted_caps.spice"
STEP = 0.005


def edited(text, changes):
    for old, new in changes:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    return text


def drawn(cell=CELL, floorplan=FLOORPLAN):
    return layout.parts("amp", cell, tomllib.loads(floorplan), "build/test")


def device_lines(text):
    return [line for line in text.splitlines() if line[:1].lower() == "x"]


# fingers

@pytest.mark.parametrize("widths, even, count, fingers", [
    ([10.0], False, 1, [10.0]),
    ([10.005], False, 2, [5.005]),
    ([10.0], True, 2, [5.0]),
    ([20.0], True, 2, [10.0]),
    ([20.01], True, 4, [5.005]),
    ([20.0], False, 2, [10.0]),
    ([20.005], False, 3, [6.67]),
    ([0.6], True, 2, [0.3]),
])
def test_fingers_at_the_limit(widths, even, count, fingers):
    assert layout.fingers(widths, even) == (count, pytest.approx(fingers, abs=1e-9))


def test_fingers_on_the_grid_with_halves_up():
    assert layout.nearest(30.18 / 8) == 3.775
    assert layout.fingers([30.18, 63.285], True) == (8, [3.775, 7.91])
    assert layout.fingers([63.285, 30.18], True) == (8, [7.91, 3.775])
    assert layout.fingers([4.355], True) == (2, [2.18])


@pytest.mark.parametrize("width, half", [(0.565 / 2, 0.285), (0.57 / 4, 0.145), (10.005 / 2, 5.005), (30.18 / 8, 3.775)])
def test_halves_round_up_despite_float_error(width, half):
    assert layout.nearest(width) == half


def test_fingers_every_width_on_the_grid():
    for thousandths in range(300, 40001, 5):
        width = thousandths / 1000
        for even in (False, True):
            count, (finger,) = layout.fingers([width], even)
            assert finger <= layout.FINGER_MAX and kit.on_grid(finger)
            assert abs(count * finger - width) <= count * STEP / 2 + 1e-9
            fewest = 2 if even else 1
            assert count == fewest or width / (count - fewest) > layout.FINGER_MAX
            assert count % 2 == 0 or not even


# parts of the hand-written cell

def test_parts_of_the_case():
    found = {part.name: part for part in drawn()}
    assert list(found) == ["loads", "ota", "mirror", "input", "correction"]
    assert found["input"].params | {"out": None} == {
        "kind": "stacked", "l": 1.0, "fingers": 2, "centroid": "ABBA", "dummies": 1, "w": 6.0, "wp": 8.0,
        "gap": kit.place("row_gap"), "name": f"pair_stacked_w6_wp8_l1_f2_abba_d1_g{layout.tag(kit.place('row_gap'))}",
        "out": None}
    assert found["input"].nets == {"GNA": "INP", "GNB": "INN", "GPA": "INP", "GPB": "INN", "DA": "OUTN", "DB": "OUTP",
                                   "SN": "TN", "SP": "TP", "VSS": "VSS", "VDD": "VDD"}
    assert (found["ota"].params["fingers"], found["ota"].params["w"]) == (2, 1.0)
    assert (found["mirror"].params["ratio"], found["mirror"].params["w"]) == ("2:2", 1.5)
    assert found["mirror"].nets == {"REF": "a", "S": "VDD", "B": "VDD", "OUT1": "c"}
    assert found["loads"].nets == {"SUB": "VSS", "P1": "OUTP", "N1": "VCM", "P2": "OUTN", "N2": "VCM"}
    assert found["correction"].written == {}


def test_as_drawn_keeps_other_lines_and_nodes():
    cell_parts = drawn()
    text = layout.as_drawn(CELL, cell_parts)
    kept = [line for line in CELL.splitlines() if not re.match(r"x(n|p|r[pn]|o|m)\d*\s", line)]
    assert [line for line in text.splitlines() if not re.match(r"x\w+_\d+\s", line)] == kept
    original = {line.split()[0]: line.split() for line in device_lines(CELL)}
    for name in ("xn1", "xn2", "xp1", "xp2", "xo1", "xo2", "xm1", "xm3"):
        fingers = [line.split() for line in device_lines(text) if line.startswith(f"{name}_")]
        assert [fields[0] for fields in fingers] == [f"{name}_1", f"{name}_2"]
        assert all(fields[1:6] == original[name][1:6] for fields in fingers)
        assert all(fields[-1] == "m=1" and fields[-2] == "ng=1" for fields in fingers)
    for name in ("xrp", "xrn"):
        segments = [line.split() for line in device_lines(text) if line.startswith(f"{name}_")]
        assert len(segments) == 4
        chain = [segments[0][1]] + [fields[2] for fields in segments]
        assert (chain[0], chain[-1]) == tuple(original[name][1:3])
        assert all(fields[1] == previous[2] for previous, fields in zip(segments, segments[1:]))
        assert {fields[3] for fields in segments} == {original[name][3]}


def test_part_without_its_devices_is_left_out():
    cell = edited(CELL, [("xrp OUTP VCM VSS rppd w=0.5u l=200u\n", ""), ("xrn OUTN VCM VSS rppd w=0.5u l=200u\n", "")])
    assert [part.name for part in drawn(cell)] == ["ota", "mirror", "input", "correction"]


def test_row_at_the_finger_limit():
    cell = edited(CELL, [("xc1 OUTP c TC VDD sg13_hv_pmos w=0.3u", "xc1 OUTP c TC VDD sg13_hv_pmos w=10u"),
                         ("xc2 OUTN VCM TC VDD sg13_hv_pmos w=0.3u", "xc2 OUTN VCM TC VDD sg13_hv_pmos w=10u")])
    assert drawn(cell)[-1].params["w"] == 10.0


WIDE_ROW = [("xc1 OUTP c TC VDD sg13_hv_pmos w=0.3u", "xc1 OUTP c TC VDD sg13_hv_pmos w=10.005u"),
            ("xc2 OUTN VCM TC VDD sg13_hv_pmos w=0.3u", "xc2 OUTN VCM TC VDD sg13_hv_pmos w=10.005u")]


@pytest.mark.parametrize("cell_changes, floorplan_changes, words", [
    # pair
    ([("xo2 b OUTP TO VSS sg13_hv_nmos w=2u l=2u", "xo2 b OUTP TO VSS sg13_hv_nmos w=2u l=3u")], [],
     "part ota of amp: the lengths differ"),
    ([("xo2 b OUTP TO VSS sg13_hv_nmos w=2u", "xo2 b OUTP TO VSS sg13_hv_nmos w=2.5u")], [],
     "the widths of xo1 and xo2 differ"),
    ([("xo2 b OUTP TO VSS", "xo2 b OUTP TX VSS")], [], "the sources of xo1 and xo2 differ"),
    ([("xo2 b OUTP TO VSS", "xo2 b OUTP TO VDD")], [], "the bulks of xo1 and xo2 differ"),
    ([], [('b = ["xo2"]', 'b = ["xo9"]')], "the cell has no device xo9"),
    ([], [('kind = "nmos"', 'kind = "pmos"')], "xo1 is a sg13_hv_nmos, not sg13_hv_pmos"),
    ([], [('primitive = "pair"\nkind = "nmos"', 'primitive = "pairs"\nkind = "nmos"')], "primitive 'pairs'"),
    # stacked pair
    ([("xp1 OUTN INP TP VDD sg13_hv_pmos w=16u l=1u", "xp1 OUTN INP TP VDD sg13_hv_pmos w=16u l=2u")], [],
     "part input of amp: the lengths differ"),
    ([("xp1 OUTN INP TP", "xp1 OUTX INP TP")], [], "the drains of xn1 and xp1 differ"),
    ([("xn2 OUTP INN TN VSS sg13_hv_nmos w=12u", "xn2 OUTP INN TN VSS sg13_hv_nmos w=11u")], [],
     "the widths of xn1 and xn2 differ"),
    ([], [('a = ["xn1", "xp1"]', 'a = ["xn1"]')], "a and b each name 2 device"),
    ([], [('a = ["xn1", "xp1"]\nb = ["xn2", "xp2"]', 'a = ["xp1", "xn1"]\nb = ["xp2", "xn2"]')],
     "a and b list the sg13_hv_nmos device at place 1"),
    ([], [('kind = "stacked"', 'kind = "cmos"')], "kind 'cmos' is not nmos, pmos or stacked"),
    # mirror
    ([("xm1 a a VDD", "xm1 d a VDD")], [], "the reference xm1 is not diode-connected"),
    ([("xm3 c a VDD", "xm3 c b VDD")], [], "part mirror of amp: the gates differ"),
    ([("xm3 c a VDD VDD", "xm3 c a TP VDD")], [], "part mirror of amp: the sources differ"),
    ([("xm3 c a VDD VDD", "xm3 c a VDD TP")], [], "part mirror of amp: the bulks differ"),
    ([("xm3 c a VDD VDD sg13_hv_pmos w=3u l=2u", "xm3 c a VDD VDD sg13_hv_pmos w=3u l=4u")], [],
     "part mirror of amp: the lengths differ"),
    ([("xm3 c a VDD VDD sg13_hv_pmos w=3u", "xm3 c a VDD VDD sg13_hv_pmos w=6u")], [],
     "part mirror of amp: the widths differ"),
    ([], [('outputs = ["xm3"]', "outputs = []")], "a mirror needs outputs"),
    # resistor array
    ([("xrn OUTN VCM VSS rppd w=0.5u", "xrn OUTN VCM VSS rppd w=1u")], [], "part loads of amp: the widths differ"),
    ([("xrn OUTN VCM VSS rppd w=0.5u l=200u", "xrn OUTN VCM VSS rppd w=0.5u l=100u")], [],
     "part loads of amp: the lengths differ"),
    ([("xrn OUTN VCM VSS", "xrn OUTN VCM VDD")], [], "part loads of amp: the bulks differ"),
    ([], [('strings = ["xrp", "xrn"]', 'strings = ["xrp", "xo1"]')], "xo1 is a sg13_hv_nmos, not rppd"),
    # row
    ([("xc2 OUTN VCM TC", "xc2 OUTN VCM TD")], [], "part correction of amp: the sources differ"),
    ([("xc2 OUTN VCM TC VDD sg13_hv_pmos w=0.3u l=10u", "xc2 OUTN VCM TC VDD sg13_hv_pmos w=0.3u l=5u")], [],
     "part correction of amp: the lengths differ"),
    (WIDE_ROW, [], "10.005 um is over 10 um"),
    ([], [('a = ["xc1"]', 'a = ["xc1", "xc2"]')], "a row pair names one device in a and one in b"),
    # the cell as a whole
    ([("xc2 OUTN VCM TC VDD sg13_hv_pmos w=0.3u l=10u ng=1 m=1\n",
       "xc2 OUTN VCM TC VDD sg13_hv_pmos w=0.3u l=10u ng=1 m=1\nxextra OUTP INP TN VSS sg13_hv_nmos w=1u l=1u\n")],
     [], r"floorplan \[amp\] of amp: no part draws xextra"),
    ([], [('\n[[amp.part]]\nname = "correction"\nprimitive = "row"\nkind = "pmos"\na = ["xc1"]\nb = ["xc2"]\n', "")],
     "no part draws xc1, xc2"),
    ([], [('b = ["xc2"]\n', 'b = ["xc2"]\n\n[[amp.part]]\nname = "again"\nprimitive = "row"\nkind = "pmos"\n'
                                          'a = ["xc1"]\nb = ["xc2"]\n')],
     "part again of amp: xc1 is drawn by part correction too"),
    ([("xn1 OUTN INP TN VSS sg13_hv_nmos w=12u", "xn1 OUTN INP TN VSS sg13_hv_nmos w=12")], [],
     "xn1 has w='12', not a length in um"),
    ([("xo1 a OUTN TO VSS sg13_hv_nmos w=2u l=2u ng=1 m=1", "xo1 a OUTN TO VSS sg13_hv_nmos w=2u l=2u ng=1 m=2")], [],
     "xo1 has m=2"),
    ([("xo1 a OUTN TO VSS sg13_hv_nmos w=2u l=2u ng=1", "xo1 a OUTN TO VSS sg13_hv_nmos w=2u l=2u ng=2")], [],
     "xo1 has ng=2"),
])
def test_refused_parts(cell_changes, floorplan_changes, words):
    cell = edited(CELL, cell_changes)
    floorplan = edited(FLOORPLAN, floorplan_changes)
    with pytest.raises(layout.LayoutError, match=words):
        drawn(cell, floorplan)


def test_multiplier_of_one_is_accepted():
    cell = edited(CELL, [("xo1 a OUTN TO VSS sg13_hv_nmos w=2u l=2u ng=1 m=1", "xo1 a OUTN TO VSS sg13_hv_nmos w=2u l=2u")])
    assert [part.name for part in drawn(cell)][1] == "ota"


def test_floorplan_missing_or_garbled(tmp_path):
    with pytest.raises(layout.LayoutError, match="cannot be read"):
        layout.read_floorplan(tmp_path / "none.toml")
    (tmp_path / "bad.toml").write_text("[amp\ncells = 1\n")
    with pytest.raises(layout.LayoutError, match="is not TOML"):
        layout.read_floorplan(tmp_path / "bad.toml")


# the stages as the tree writes them

def topology_devices(cell):
    """Each device line of dpamp.sp as (name, nodes, model, sizes key, repeat key)."""
    found, repeat = [], None
    for line in (DESIGN / "topology" / "dpamp.sp").read_text().splitlines():
        match = re.match(r"^\*\s*repeat\s+(\S+)", line)
        if match:
            repeat = match.group(1)
            continue
        fields = line.split()
        if fields and fields[0][0] == "x":
            names = [item for item in fields[1:] if "=" not in item]
            key = re.search(r"w=\{this\.(\S+)\.w\}u", line).group(1)
            found.append((fields[0], names[:-1], names[-1], key, repeat))
        repeat = None
    return found


def floorplan_parts():
    plan = tomllib.loads((DESIGN / "floorplan.toml").read_text())
    result = {}
    for spec in plan["dpamp"]["part"]:
        for name in [*spec.get("a", []), *spec.get("b", []), *spec.get("strings", []), *spec.get("outputs", []),
                     *([spec["reference"]] if "reference" in spec else [])]:
            result[name] = spec
    return result


def size(line, key):
    return float(re.search(rf"\b{key}=([\d.]+)u\b", line).group(1))


@pytest.mark.parametrize("cell, prefix", [("dpamp1", "stage1"), ("dpamp2", "stage2")])
def test_written_stage_holds_the_parts(cell, prefix, tmp_path):
    sizes = writer.read_sizes(DESIGN / "sizes.toml")
    writer.write_all(DESIGN / "topology", DESIGN / "sizes.toml", tmp_path, "alops build rxchain",
                     DESIGN / "floorplan.toml", tmp_path / "parts")
    written = device_lines((tmp_path / f"{cell}.spice").read_text())
    specs = floorplan_parts()
    used = set()
    counts = {}
    for name, nodes, model, key, repeat in topology_devices(cell):
        lines = [line for line in written if re.match(rf"{name}(_\d+)?\s", line)]
        used.update(lines)
        if repeat and sizes[f"{prefix}.{repeat[len('this.'):]}"] == 0:
            assert lines == [], name
            continue
        w, l = sizes[f"{prefix}.{key}.w"], sizes[f"{prefix}.{key}.l"]
        spec = specs.get(name)
        fields = [line.split() for line in lines]
        if spec is None or spec["primitive"] == "row":
            assert len(lines) == 1 and fields[0][0] == name and fields[0][1:len(nodes) + 2] == [*nodes, model]
            assert (size(lines[0], "w"), size(lines[0], "l")) == pytest.approx((w, l))
            continue
        count = len(lines)
        assert [item[0] for item in fields] == [f"{name}_{k}" for k in range(1, count + 1)]
        if model == "rppd":
            assert count % 2 == 0
            chain = [fields[0][1]] + [item[2] for item in fields]
            assert (chain[0], chain[-1]) == (nodes[0], nodes[1])
            assert all(item[1] == previous[2] for previous, item in zip(fields, fields[1:]))
            assert all(item[3:5] == [nodes[2], "rppd"] for item in fields)
            assert all(size(line, "w") == w and size(line, "l") <= spec["segment"] for line in lines)
            total = sum(kit.rppd_resistance(w, size(line, "l")) for line in lines)
            assert total == pytest.approx(kit.rppd_resistance(w, l), rel=1e-4)
        else:
            assert all(item[1:6] == [*nodes, model] for item in fields)
            widths = {size(line, "w") for line in lines}
            assert len(widths) == 1 and {size(line, "l") for line in lines} == {l}
            finger, = widths
            assert kit.on_grid(finger) and finger <= layout.FINGER_MAX
            assert abs(count * finger - w) <= count * STEP
            assert count % 2 == 0
            counts.setdefault(spec["name"], set()).add(count)
            widest = max(sizes[f"{prefix}.{other[3]}.w"] for other in topology_devices(cell) if specs.get(other[0]) is spec)
            assert count == 2 or widest / (count - 2) > layout.FINGER_MAX
    assert all(len(found) == 1 for found in counts.values()), counts
    assert used == set(written)


@pytest.mark.parametrize("cell", ["dpamp1", "dpamp2"])
def test_written_stage_is_as_drawn(cell, tmp_path):
    texts = writer.render(DESIGN / "topology", DESIGN / "sizes.toml", "alops build rxchain")
    plan = layout.read_floorplan(DESIGN / "floorplan.toml")
    redrawn = layout.as_drawn(texts[cell], layout.parts(cell, texts[cell], plan, "build/test"))
    writer.write_all(DESIGN / "topology", DESIGN / "sizes.toml", tmp_path, "alops build rxchain",
                     DESIGN / "floorplan.toml", tmp_path / "parts")
    assert device_lines(redrawn) == device_lines((tmp_path / f"{cell}.spice").read_text())
    # the committed schematic writes each device as its topology file does (alops:miss:schematic_as_drawn)
    assert device_lines(texts[cell]) == device_lines((DESIGN / f"{cell}.spice").read_text())


# DR23 capacitor order

def test_cmim_orders():
    text = ("* caps\nxa TOP BOT cap_cmim w=10u l=10u\nxm D G S B sg13_hv_nmos w=1u l=1u\n"
            "XB net1\n+ VSS cap_cmim\n+ l=5u w=5u\n")
    assert layout.cmim_orders(text) == [("xa", "TOP", "BOT"), ("XB", "net1", "VSS")]


@pytest.mark.parametrize("line", ["xa TOP cap_cmim w=1u", "xa TOP BOT SUB cap_cmim w=1u"])
def test_garbled_cmim_refused(line):
    with pytest.raises(layout.LayoutError, match="xa is a cap_cmim with"):
        layout.cmim_orders(line)


def topologies():
    return "\n".join(path.read_text() for path in sorted((DESIGN / "topology").glob("*.sp")))


def flipped(text, which=0):
    lines = text.splitlines()
    places = [k for k, line in enumerate(lines) if re.match(r"x\S*\s+\S+\s+\S+\s+cap_cmim\s", line, re.IGNORECASE)]
    fields = lines[places[which]].split()
    fields[1], fields[2] = fields[2], fields[1]
    lines[places[which]] = " ".join(fields)
    return "\n".join(lines) + "\n", fields[0]


def test_written_capacitors_follow_the_topology():
    checked = []
    for path in sorted(DESIGN.glob("*.spice")):
        text = path.read_text()
        if not layout.cmim_orders(text):
            with pytest.raises(layout.LayoutError, match="no cap_cmim"):
                layout.cmim_order_misses(topologies(), text)
            continue
        assert layout.cmim_order_misses(topologies(), text) == [], path.name
        for which in range(len(layout.cmim_orders(text))):
            copy, name = flipped(text, which)
            misses = layout.cmim_order_misses(topologies(), copy)
            assert len(misses) == 1 and misses[0].startswith(f"{name} is flipped"), (path.name, misses)
        checked.append(path.name)
    assert {"dpamp1.spice", "dpamp2.spice", "bandpass.spice", "rxchain.spice"} <= set(checked)


def test_written_capacitor_misses():
    topology = "xc{n} A B cap_cmim w={one.w}u l=5u\nxd C D cap_cmim w=5u l=5u\n"
    assert layout.cmim_order_misses(topology, "xc1 A B cap_cmim\nxc2 a b cap_cmim\nXD C D cap_cmim\n") == []
    assert layout.cmim_order_misses(topology, "xc1 A C cap_cmim\nxe A B cap_cmim\nxcd A B cap_cmim\n") == [
        "xc1 joins A and C where the topology joins A and B", "xe is no cap_cmim of the topology",
        "xcd is no cap_cmim of the topology"]


@pytest.mark.parametrize("topology, written, words", [
    ("xc A B cap_cmim\n", "xm D G S B sg13_hv_nmos\n", "the netlist holds no cap_cmim"),
    ("xm D G S B sg13_hv_nmos\n", "xc A B cap_cmim\n", "the topology holds no cap_cmim"),
    ("xc {this.top} B cap_cmim\n", "xc A B cap_cmim\n", "has a field for a net"),
    (".subckt one A B\nxc A B cap_cmim\n.ends\n.subckt two A B\nxc B A cap_cmim\n.ends\n", "xc A B cap_cmim\n",
     "the topology gives xc as A B and as B A"),
])
def test_cmim_check_that_cannot_run_fails(topology, written, words):
    with pytest.raises(layout.LayoutError, match=words):
        layout.cmim_order_misses(topology, written)


def test_extracted_capacitor_follows_the_topology():
    text = EXTRACTED.read_text()
    assert text.startswith("* ") and "build/extracted/dpamp1.spice" in text.splitlines()[0]
    assert len(layout.cmim_orders(text)) == 1
    topology = (DESIGN / "topology" / "dpamp.sp").read_text()
    assert layout.cmim_order_misses(topology, text, extracted=True) == []
    copy, name = flipped(text)
    assert layout.cmim_order_misses(topology, copy, extracted=True) == [
        f"{name} is flipped, with its top on VSS where the topology puts it on OTA"]


def test_extracted_capacitor_misses():
    topology = "xa A B cap_cmim\nxb C B cap_cmim\n"
    assert layout.cmim_order_misses(topology, "X0 c b cap_cmim\nX1 a B cap_cmim\nX2 A B cap_cmim\n", extracted=True) == []
    assert layout.cmim_order_misses(topology, "X0 C B cap_cmim\nX1 A D cap_cmim\n", extracted=True) == [
        "X1 joins A and D, which no cap_cmim of the topology joins",
        "no cap_cmim has its top on A and its bottom on B as in the topology"]


def test_stages_draw_without_crossings(drawn_stages):
    run, folder = drawn_stages
    assert run.returncode == 0, run.stderr
    assert "warning:" not in run.stderr, run.stderr
    assert {path.name for path in folder.glob("*.gds")} == {"dpamp1.gds", "dpamp2.gds"}
