import math

import pytest

from alops.block import stages

VALUES = {"gain_db": 20.0, "f3db_lo_khz": 10.0, "f3db_hi_khz": 100.0, "vn_nv": 40.0, "fu_khz": 2.0}


def figures(changes=None):
    """Every compared figure at every corner, with changes {(bench, figure, corner): value}."""
    result = {bench: {corner: {key: VALUES[key] for key in keys} for corner in stages.CORNERS}
              for bench, keys in stages.COMPARED.items()}
    for (bench, key, corner), value in (changes or {}).items():
        result[bench][corner][key] = value
    return result


def row(rows, bench, key, corner):
    found, = [item for item in rows if item[:3] == (bench, key, corner)]
    return found


def test_identical_tables_are_within():
    rows = stages.compare(figures(), figures())
    assert len(rows) == 3 * sum(len(keys) for keys in stages.COMPARED.values())
    assert all(item[5] == 0 and item[6] for item in rows)


@pytest.mark.parametrize("after, within", [(20.49, True), (20.5, True), (20.51, False), (19.51, True),
                                           (19.5, True), (19.49, False)])
def test_gain_held_within_half_a_decibel(after, within):
    rows = stages.compare(figures(), figures({("stage2", "gain_db", "ss_hot"): after}))
    found = row(rows, "stage2", "gain_db", "ss_hot")
    assert found[5] == pytest.approx(after - 20.0)
    assert found[6] is within
    assert sum(not item[6] for item in rows) == (0 if within else 1)


@pytest.mark.parametrize("key, bench, after, within", [
    ("f3db_lo_khz", "stage1", 10.99, True), ("f3db_lo_khz", "stage1", 11.01, False),
    ("f3db_hi_khz", "stage2", 90.1, True), ("f3db_hi_khz", "stage2", 89.9, False),
    ("vn_nv", "stage1", 43.99, True), ("vn_nv", "stage1", 44.01, False),
    ("fu_khz", "loop2", 1.801, True), ("fu_khz", "loop2", 1.799, False),
])
def test_ratio_held_within_ten_percent(key, bench, after, within):
    rows = stages.compare(figures(), figures({(bench, key, "ff_cold"): after}))
    found = row(rows, bench, key, "ff_cold")
    assert found[5] == pytest.approx(after / VALUES[key] - 1)
    assert found[6] is within
    assert sum(not item[6] for item in rows) == (0 if within else 1)


def test_gain_is_not_a_ratio():
    rows = stages.compare(figures({("stage1", "gain_db", "tt"): 0.0}), figures({("stage1", "gain_db", "tt"): 0.4}))
    assert row(rows, "stage1", "gain_db", "tt")[6]


def test_missing_figure_refused():
    extracted = figures()
    del extracted["loop1"]["tt"]["fu_khz"]
    with pytest.raises(stages.StagesError, match="loop1 fu_khz at tt is missing"):
        stages.compare(figures(), extracted)
    schematic = figures()
    del schematic["stage1"]["ss_hot"]
    with pytest.raises(stages.StagesError, match="stage1 gain_db at ss_hot is missing"):
        stages.compare(schematic, figures())
    del schematic["stage1"]
    with pytest.raises(stages.StagesError, match="missing"):
        stages.compare(schematic, figures())


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
@pytest.mark.parametrize("side", ["schematic", "extracted"])
def test_non_finite_refused(value, side):
    tables = {"schematic": figures(), "extracted": figures()}
    tables[side] = figures({("stage2", "vn_nv", "tt"): value})
    with pytest.raises(stages.StagesError, match="stage2 vn_nv at tt is not a finite number"):
        stages.compare(tables["schematic"], tables["extracted"])


def test_zero_schematic_figure_refused():
    with pytest.raises(stages.StagesError, match="loop2 fu_khz at ff_cold is zero on the schematic"):
        stages.compare(figures({("loop2", "fu_khz", "ff_cold"): 0.0}), figures())


def test_comparison_table():
    rows = stages.compare(figures(), figures({("stage1", "gain_db", "tt"): 19.4, ("loop1", "fu_khz", "tt"): 2.1}))
    lines = stages.comparison_table(rows).splitlines()
    assert lines[0] == "| bench | figure | corner | schematic | extracted | difference | within |"
    assert "| stage1 | gain_db | tt | 20 | 19.4 | -0.600 dB | no |" in lines
    assert "| loop1 | fu_khz | tt | 2 | 2.1 | +5.00 % | yes |" in lines
    assert len(lines) == 2 + len(rows)


# the table that alops stages writes

def results(corners=stages.CORNERS):
    table = {bench: {corner: {key: VALUES[key] + index for index, key in enumerate(keys)} for corner in corners}
             for bench, keys in stages.COMPARED.items()}
    table["bias"] = {corner: {"iref_na": 49.0} for corner in corners}
    return table


def test_read_table_round_trip():
    found = stages.read_table(stages.table(results()))
    assert found == {bench: values for bench, values in results().items() if bench in stages.COMPARED}


def test_read_table_by_its_header():
    text = stages.table(results(("ff_cold", "tt", "ss_hot")), corners=("ff_cold", "tt", "ss_hot"))
    text = text.replace("| stage1 | gain_db | 20 | 20 | 20 |", "| stage1 | gain_db | 21 | 20 | 22 |")
    found = stages.read_table(text)
    assert [found["stage1"][corner]["gain_db"] for corner in stages.CORNERS] == [20.0, 22.0, 21.0]


def test_read_table_missing_corner_column():
    text = stages.table(results(("tt", "ss_hot")), corners=("tt", "ss_hot"))
    with pytest.raises(stages.StagesError, match="has no ff_cold column"):
        stages.read_table(text)


def test_read_table_figure_twice():
    text = stages.table(results())
    line = "| loop2 | fu_khz | 2 | 2 | 2 |"
    assert line in text
    with pytest.raises(stages.StagesError, match="gives loop2 fu_khz twice"):
        stages.read_table(text + line + "\n")


def test_read_table_missing_figure():
    text = stages.table(results())
    line = "| stage2 | vn_nv | 43 | 43 | 43 |\n"
    assert line in text
    with pytest.raises(stages.StagesError, match="has no stage2 vn_nv"):
        stages.read_table(text.replace(line, ""))


@pytest.mark.parametrize("value", ["4,3", "43x", "nan", "inf", "", "-"])
def test_read_table_garbled_number(value):
    text = stages.table(results())
    line = "| stage2 | vn_nv | 43 | 43 | 43 |"
    assert line in text
    with pytest.raises(stages.StagesError, match="gives stage2 vn_nv as .* at ss_hot"):
        stages.read_table(text.replace(line, f"| stage2 | vn_nv | 43 | {value} | 43 |"))


def test_read_table_short_row():
    text = stages.table(results())
    with pytest.raises(stages.StagesError, match="gives stage2 vn_nv as '' at ff_cold"):
        stages.read_table(text.replace("| stage2 | vn_nv | 43 | 43 | 43 |", "| stage2 | vn_nv | 43 | 43 |"))


def test_read_table_without_header():
    text = "\n".join(stages.table(results()).splitlines()[2:])
    with pytest.raises(stages.StagesError, match="no header line"):
        stages.read_table(text)


def test_written_table_names_its_command_and_reads_back(tmp_path):
    path = stages.write(results(), tmp_path, command="alops stages")
    first = path.read_text().splitlines()[0]
    assert first.startswith("Generated by `alops stages` on ") and first.endswith("CI does not rerun it.")
    assert stages.read_table(path.read_text()) == stages.read_table(stages.table(results()))
