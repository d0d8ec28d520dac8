import importlib.util
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CHAIN = ROOT / "design/rxchain/rxchain.spice"
SUPPLY = ROOT / "benches/supply.sp"

loader = importlib.util.spec_from_file_location("crossing", ROOT / "benches" / "crossing.py")
crossing = importlib.util.module_from_spec(loader)
loader.loader.exec_module(crossing)

# the crossings that raise the current most (design review DR30): a constant-gm bias scales every
# tail as T/R, so hot with low resistors
CURRENT_CASES = {
    "ss_bcs_85c": ("ss", "bcs", 85, 3.0),
    "ff_bcs_85c": ("ff", "bcs", 85, 3.0),
    "ff_bcs_85c_2v5": ("ff", "bcs", 85, 2.5),
}


def current_limit():
    limits = tomllib.loads((ROOT / "signoff/rxchain.limits.toml").read_text())
    rows = [row for row in limits["spec"] if row["name"] == "current"]
    assert len(rows) == 1 and rows[0]["figure"] == "supply.idd_ua"
    return rows[0]["max"]


def pending_keys():
    return {line.split()[0] for line in (ROOT / "signoff/pending").read_text().splitlines() if line.strip()}


def loads(figures, name):
    found = {key: value for key, value in figures.items() if key.startswith(f"{name}[load=")}
    assert len(found) == 2, f"{name} was not printed for both loads: {sorted(figures)}"
    return found


@pytest.mark.parametrize("case", CURRENT_CASES)
def test_current_at_the_crossings(case, tmp_path):
    # a crossing whose current misses the limit stays listed as alops:miss:current_crossing_CASE,
    # and a listed one that meets it must leave the list
    process, res, temp, vdd = CURRENT_CASES[case]
    figures = crossing.run(SUPPLY, [CHAIN], process, res, res, temp, vdd, tmp_path)
    assert figures["fallback"] == 0, f"{case}: the operating point came from the transient fallback"
    worst = max(loads(figures, "idd_ua").values())
    met = worst <= current_limit()
    listed = f"alops:miss:current_crossing_{case}" in pending_keys()
    assert met != listed, (f"{case}: {worst:.4f} uA against {current_limit()} uA, "
                           f"{'listed' if listed else 'not listed'} in signoff/pending")


def test_crossing_deck_at_a_signoff_corner(tmp_path):
    # ss with wcs passives at 85 C is signoff's ss_hot: 3.7408 uA from signoff sim supply
    # --schematic --corner ss_hot on this schematic
    figures = crossing.run(SUPPLY, [CHAIN], "ss", "wcs", "wcs", 85, 3.0, tmp_path)
    assert list(loads(figures, "idd_ua").values()) == [pytest.approx(3.7408, rel=2e-4)] * 2


@pytest.mark.parametrize("text, expected", [
    ("idd_ua = 1.5\n", {"idd_ua": 1.5}),
    ("load = 0\nidd_ua = 1.5\nload = 0.1p\nidd_ua = 2.5\n", {"idd_ua[load=0]": 1.5, "idd_ua[load=0.1p]": 2.5}),
    ("load = 0.1p\nidd_ua = 2.5\nload = 0\nidd_ua = 1.5\n", {"idd_ua[load=0]": 1.5, "idd_ua[load=0.1p]": 2.5}),
])
def test_figures_by_load(text, expected):
    assert crossing.figures_of(text, "supply") == expected


@pytest.mark.parametrize("text, words", [
    ("", "printed no figure"),
    ("load = 0\n", "printed no figure"),
    ("idd_ua = 1.5\nidd_ua = 1.6\n", r"idd_ua is printed twice"),
    ("load = 0\nidd_ua = 1.5\nload = 0\nidd_ua = 1.6\n", r"idd_ua\[load=0\] is printed twice"),
    ("load = 0\nidd_ua = 1..5\n", r"idd_ua\[load=0\] is '1..5', not a number"),
    ("idd_ua = nan\n", "idd_ua is 'nan', not a number"),
])
def test_garbled_figures_fail(text, words):
    with pytest.raises(RuntimeError, match=words):
        crossing.figures_of(text, "supply")


def test_fallback_is_reported(tmp_path):
    # the iterations and both kinds of stepping switched off: only the transient settle is left
    bench = tmp_path / "forced.sp"
    bench.write_text("forced fallback\nvdd vdd 0 {vdd}\nr1 vdd mid 1meg\nr2 mid 0 2meg\nc1 mid 0 1p\n.control\n"
                     "option method=gear\noptran 0 0 0 1u 5m 0\nop\nlet idd_ua = -1e6 * i(vdd)\n"
                     "echo \"idd_ua = $&idd_ua\"\n.endc\n.end\n")
    figures = crossing.run(bench, [], "tt", "typ", "typ", 27, 3.0, tmp_path / "forced")
    assert figures["fallback"] == 1
    assert figures["idd_ua"] == pytest.approx(1.0, rel=1e-3)
    bench.write_text(bench.read_text().replace("optran 0 0 0", "optran 1 1 1"))
    figures = crossing.run(bench, [], "tt", "typ", "typ", 27, 3.0, tmp_path / "newton")
    assert figures["fallback"] == 0
