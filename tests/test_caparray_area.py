import json
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from alops import kit
from alops.prim import caparray
from alops.prim.caparray import CapArray
from alops.prim.units import nm, snap

ROOT = Path(__file__).resolve().parents[1]
EXAMPLES = ROOT / "design" / "prim" / "examples.toml"
PATCH = ROOT / "tests" / "cases" / "caparray_bridge_down.patch"


def examples():
    table = tomllib.loads(EXAMPLES.read_text())
    return {name: params for name, params in table.items() if params.get("primitive") == "caparray"}


NAMES = list(examples())


def example(name):
    params = {key: value for key, value in examples()[name].items() if key != "primitive"}
    return CapArray(name=name, out=Path("/tmp"), **params)


def outlines(array):
    """The boxes in nm that the cell and its Metal5 must fill, from the array's grid, its unit
    pitch and the buses about it, the MIM of the bottom left unit at the origin."""
    rule = kit.rule
    cells = array.cells()
    rows, columns = len(cells), len(cells[0])
    side = nm(array.side)
    pitch = side + nm(caparray.unit_gap(array.side, len(array.counts)))
    over = nm(rule("Mim_c"))
    strip, space = nm(rule("TM2_a")), nm(rule("TM2_b"))
    pad = nm(rule("TV2_a")) + 2 * nm(rule("TV2_c"))
    reach = nm(rule("TV2_a")) // 2 + nm(rule("TV2_c"))
    left, right = -over, (columns - 1) * pitch + side + over
    sheet_top = (rows - 1) * pitch + side + over

    # the PLUS bus over the top row, its columns reaching through it
    plus = sheet_top + space + strip // 2
    top = plus + max(reach, strip - strip // 2)

    # the MINUS bus under the bottom row on a Metal5 strip, and the PLUS2 bus under that
    minus = -nm(rule("TM1_c")) - nm(rule("TM1_b")) - snap(pad // 2) - nm(kit.place("mim_bus"))
    sheet_bottom = minus - pad // 2 - nm(rule("TV1_c"))
    bottom = sheet_bottom
    if len(array.counts) == 2:
        plus2 = minus - reach - space - strip // 2
        bottom = min(bottom, plus2 - max(reach, strip // 2))

    return {"cell": db.Box(left, bottom, right, top), "Metal5": db.Box(left, sheet_bottom, right, sheet_top)}


def area_text(box):
    return f"{box.width() * box.height() / 1e6:,.1f} um2"


def drawn_outlines(path):
    """The boxes of the top cell and of its Metal5 in a GDS, or the reason it has none."""
    path = Path(path)
    if not path.is_file():
        return f"{path.name} is missing"
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        return f"{path.name} cannot be read ({str(error).splitlines()[0]})"
    tops = layout.top_cells()
    if len(tops) != 1:
        return f"{path.name} has {len(tops)} top cells"
    if layout.dbu != 0.001:
        return f"{path.name} has a database unit of {layout.dbu:g} um, not 1 nm"
    top = tops[0]
    return {"cell": top.bbox(), "Metal5": top.bbox(layout.layer(*kit.layer("Metal5")))}


def area_fault(path, array):
    """Where the drawn cell and Metal5 of an array leave the boxes its grid gives, or None."""
    drawn = drawn_outlines(path)
    if isinstance(drawn, str):
        return drawn
    wanted = outlines(array)
    faults = [f"{name} spans {drawn[name]} ({area_text(drawn[name])}), not {wanted[name]} "
              f"({area_text(wanted[name])})" for name in wanted if drawn[name] != wanted[name]]
    return "; ".join(faults) or None


def draw_examples(src, folder):
    """The caparray examples drawn by the alops of a src folder into folder."""
    table = folder / "examples.toml"
    text = ""
    for name, params in examples().items():
        text += f"[{name}]\n" + "".join(f"{key} = {json.dumps(value)}\n" for key, value in params.items()) + "\n"
    table.write_text(text)
    run = subprocess.run([sys.executable, "-m", "alops", "build", "prims", "--examples", str(table),
                          "--out", str(folder / "prim")], cwd=ROOT, capture_output=True, text=True,
                         env=dict(os.environ, PYTHONPATH=str(src)))
    assert run.returncode == 0, run.stdout + run.stderr
    return folder / "prim"


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    return draw_examples(ROOT / "src", tmp_path_factory.mktemp("caps"))


@pytest.fixture(scope="module")
def mutant(tmp_path_factory):
    copy = tmp_path_factory.mktemp("mutant")
    shutil.copytree(ROOT / "src", copy / "src", ignore=shutil.ignore_patterns("__pycache__"))
    run = subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=copy, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    return draw_examples(copy / "src", copy)


def test_every_array_example_is_held():
    assert {"cap_5p", "cap_bandpass", "cap_offset", "cap_two_flat"} <= set(NAMES)


@pytest.mark.parametrize("name", NAMES)
def test_example_fills_what_its_grid_gives(drawn, name):
    assert area_fault(drawn / f"{name}.gds", example(name)) is None


def write_boxes(path, cell, sheet):
    """A GDS of the cell's box on TopMetal2 and the Metal5 box within it."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("caps")
    top.shapes(layout.layer(*kit.layer("TopMetal2"))).insert(cell)
    top.shapes(layout.layer(*kit.layer("Metal5"))).insert(sheet & cell)
    layout.write(str(path))
    return path


def test_outlines_as_given_pass(tmp_path):
    array = example("cap_bandpass")
    wanted = outlines(array)
    assert area_fault(write_boxes(tmp_path / "caps.gds", wanted["cell"], wanted["Metal5"]), array) is None


@pytest.mark.parametrize("outline", ["cell", "Metal5"])
@pytest.mark.parametrize("edge", ["left", "bottom", "right", "top"])
@pytest.mark.parametrize("step", [1, -1])
def test_one_nm_past_an_edge_fails(tmp_path, outline, edge, step):
    # step 1 moves the edge out by 1 nm, -1 in
    array = example("cap_bandpass")
    wanted = outlines(array)
    box = wanted[outline]
    moves = {"left": (-step, 0, 0, 0), "bottom": (0, -step, 0, 0), "right": (0, 0, step, 0), "top": (0, 0, 0, step)}
    dx0, dy0, dx1, dy1 = moves[edge]
    wanted[outline] = db.Box(box.left + dx0, box.bottom + dy0, box.right + dx1, box.top + dy1)
    if outline == "Metal5" and step > 0:
        # Metal5 reaching past the cell's own edge moves that edge too
        wanted["cell"] += wanted["Metal5"]
    fault = area_fault(write_boxes(tmp_path / "caps.gds", wanted["cell"], wanted["Metal5"]), array)
    assert fault is not None
    assert outline in [part.split(" spans ")[0] for part in fault.split("; ")]


def test_missing_or_garbled_gds_fails(tmp_path):
    array = example("cap_5p")
    assert area_fault(tmp_path / "none.gds", array) == "none.gds is missing"
    (tmp_path / "empty.gds").write_bytes(b"")
    assert area_fault(tmp_path / "empty.gds", array).startswith("empty.gds cannot be read")
    (tmp_path / "text.gds").write_text("not a layout\n")
    assert area_fault(tmp_path / "text.gds", array).startswith("text.gds cannot be read")

    layout = db.Layout()
    layout.create_cell("blank")
    layout.write(str(tmp_path / "blank.gds"))
    assert area_fault(tmp_path / "blank.gds", array).startswith("cell spans ()")
    layout.create_cell("other")
    layout.write(str(tmp_path / "two.gds"))
    assert area_fault(tmp_path / "two.gds", array) == "two.gds has 2 top cells"


@pytest.mark.parametrize("name", NAMES)
def test_bridge_down_patch_fails_the_area_check(drawn, mutant, name):
    assert PATCH.read_text().startswith("deliberate test bug: ")
    array = example(name)
    assert area_fault(drawn / f"{name}.gds", array) is None
    fault = area_fault(mutant / f"{name}.gds", array)
    assert fault is not None and "Metal5 spans" in fault

    # the patch lengthens the bridges of the bottom row to a unit side below the array
    before, after = drawn_outlines(drawn / f"{name}.gds"), drawn_outlines(mutant / f"{name}.gds")
    sheet = before["Metal5"]
    assert after["Metal5"] == db.Box(sheet.left, -nm(array.side), sheet.right, sheet.top)
    assert after["cell"].bottom == min(before["cell"].bottom, -nm(array.side))
    assert after["cell"].height() >= before["cell"].height()
