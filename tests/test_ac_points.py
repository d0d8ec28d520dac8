import re

import pytest

from test_benches import copied, run_bench, values

LOADS = ("0", "0.1p")
SWEEP = re.compile(r"^(\s*)ac dec .*$", re.MULTILINE)
OLD_SWEEP = "ac dec 40 1k 10meg"


def figures(log):
    text = log.read_text()
    loads = [line.partition(" = ")[2] for line in text.splitlines() if line.startswith("load = ")]
    if loads != list(LOADS):
        pytest.fail(f"{log}: printed loads {loads}, not {list(LOADS)}")
    found = {}
    for name in ("gain_db", "peak_db", "f3db_lo_khz", "f3db_hi_khz"):
        found[name] = values(text, name)
        if len(found[name]) != len(LOADS):
            pytest.fail(f"{log}: {name} printed {len(found[name])} times, not once for each load {', '.join(LOADS)}")
    return found


def test_sweep_holds_the_figures_of_forty_points_a_decade(tmp_path):
    new = copied(tmp_path / "new")
    old = copied(tmp_path / "old")
    bench = (new / "benches" / "ac.sp").read_text()
    assert len(SWEEP.findall(bench)) == 1, "benches/ac.sp should run exactly one ac sweep"
    (old / "benches" / "ac.sp").write_text(SWEEP.sub(rf"\g<1>{OLD_SWEEP}", bench))

    reference = figures(run_bench(old, "ac")["tt"])
    found = figures(run_bench(new, "ac")["tt"])

    for name in ("gain_db", "peak_db"):
        assert found[name] == pytest.approx(reference[name], abs=0.02), name
    for name in ("f3db_lo_khz", "f3db_hi_khz"):
        assert found[name] == pytest.approx(reference[name], rel=0.005), name
