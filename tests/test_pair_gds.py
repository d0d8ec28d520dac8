import klayout.db as db
import pytest

from alops import kit
from alops.prim.units import area_text, length_text
from conftest import drawn_taps, written_taps

ACTIV = (1, 0)
GATPOLY = (5, 0)
NWELL = (31, 0)
# label layer and the metal it must sit on
LABELS = {(8, 25): (8, 0), (10, 25): (10, 0)}

CELLS = {
    # the stacked example of design/prim/examples.toml, under the default name
    "pair": ["--kind", "stacked", "--w", "10", "--l", "4", "--fingers", "4", "--centroid", "ABBA",
             "--dummies", "1"],
    "pair_nmos": ["--kind", "nmos", "--w", "2", "--l", "0.45", "--fingers", "2", "--centroid", "ABAB",
                  "--dummies", "1", "--name", "pair_nmos"],
    # odd sizes on the 5 nm grid, whose half length is off it
    "pair_fine": ["--kind", "nmos", "--w", "1.235", "--l", "0.455", "--fingers", "6", "--dummies", "1",
                  "--name", "pair_fine"],
    "pair_pmos_abab": ["--kind", "pmos", "--w", "0.5", "--l", "0.4", "--fingers", "2", "--centroid", "ABAB",
                  "--dummies", "1", "--name", "pair_pmos_abab"],
}
PORTS = {
    "pair": ["GNA", "GNB", "GPA", "GPB", "DA", "DB", "SN", "SP", "VSS", "VDD"],
    "pair_nmos": ["GA", "GB", "DA", "DB", "S", "B"],
    "pair_fine": ["GA", "GB", "DA", "DB", "S", "B"],
    "pair_pmos_abab": ["GA", "GB", "DA", "DB", "S", "B"],
}
GATES = {
    "pair": 20,       # NMOS row 8 active + 2 dummies, PMOS row the same: 2 * 10
    "pair_nmos": 8,   # rows AB and BA, each 2 active + 2 dummies: 2 * 4
    "pair_fine": 14,  # one row ABBAABBAABBA of 12 and 2 dummies
    "pair_pmos_abab": 8,   # rows AB and BA, each 2 active + 2 dummies: 2 * 4
}


@pytest.fixture(scope="module")
def built(tmp_path_factory, alops):
    folders = {}
    for name, args in CELLS.items():
        out = tmp_path_factory.mktemp(name)
        run = alops("prim", "pair", *args, "--out", out)
        assert run.returncode == 0, run.stderr
        assert run.stdout.splitlines() == [str(out / f"{name}.gds"), str(out / f"{name}.spice"),
                                           f"{name}: self-check passed"]
        folders[name] = out
    return folders


def layout(built, name):
    result = db.Layout()
    result.read(str(built[name] / f"{name}.gds"))
    return result


def region(cell, layout, layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer)))


@pytest.mark.parametrize("name", CELLS)
def test_only_gds_and_netlist_written(built, name):
    assert sorted(path.name for path in built[name].iterdir()) == [f"{name}.gds", f"{name}.gds.key",
                                                                   f"{name}.sim.spice", f"{name}.spice"]


@pytest.mark.parametrize("name", CELLS)
def test_one_top_cell_named(built, name):
    gds = layout(built, name)
    assert [cell.name for cell in gds.top_cells()] == [name]


@pytest.mark.parametrize("name", CELLS)
def test_ports_labelled_once_on_metal(built, name):
    gds = layout(built, name)
    top = gds.top_cell()
    found = []
    for text_layer, metal_layer in LABELS.items():
        metal = region(top, gds, metal_layer).merged()
        for text in db.Texts(top.begin_shapes_rec(gds.layer(*text_layer))).each():
            at = text.position()
            spot = db.Region(db.Box(at.x - 1, at.y - 1, at.x + 1, at.y + 1))
            assert (spot - metal).is_empty(), f"{text.string} at {at} is off {metal_layer}"
            found.append(text.string)
    assert sorted(found) == sorted(PORTS[name])


@pytest.mark.parametrize("name", CELLS)
def test_gate_count(built, name):
    gds = layout(built, name)
    top = gds.top_cell()
    gates = (region(top, gds, GATPOLY) & region(top, gds, ACTIV)).merged()
    assert gates.count() == GATES[name]


@pytest.mark.parametrize("name", CELLS)
def test_tap_area_matches_netlist(built, name):
    # the kit's LVS deck compares A and P exactly, so the netlist must carry every digit
    drawn = drawn_taps(built[name] / f"{name}.gds")
    written = written_taps(built[name] / f"{name}.spice")
    assert sum(map(len, drawn.values())) > 0
    for tap, values in drawn.items():
        expected = sorted((f"A={area_text(area)}", f"P={length_text(perimeter)}") for area, perimeter in values)
        assert written[tap] == expected


@pytest.mark.parametrize("name", CELLS)
def test_every_shape_on_grid(built, name):
    gds = layout(built, name)
    top = gds.top_cell()
    step = round(kit.grid() / gds.dbu)
    for index in gds.layer_indexes():
        for polygon in db.Region(top.begin_shapes_rec(index)).each():
            off = [point for point in polygon.each_point_hull() if point.x % step or point.y % step]
            assert not off, f"{gds.get_info(index)} off the {kit.grid()} um grid at {off[0]}"


@pytest.mark.parametrize("name", ["pair", "pair_pmos_abab"])
def test_pmos_rows_share_one_well(built, name):
    # the netlist gives every PMOS one well net, and the kit's LVS deck sees each NWell apart
    gds = layout(built, name)
    assert region(gds.top_cell(), gds, NWELL).merged().count() == 1
