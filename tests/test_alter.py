import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from alops import kit
from alops.block import writer
from alops.size import alter, benchsize, gmid, optimise
from alops.size.alter import AlterError

ROOT = Path(__file__).resolve().parents[1]
TOPOLOGY = ROOT / "design" / "rxchain" / "topology"
BENCH = ROOT / "benches" / "ac.sp"
SIZES = writer.read_sizes(ROOT / "design" / "rxchain" / "sizes.toml")
TT = {"name": "tt", "process": "tt", "res": "typ", "cap": "typ", "temp": 27}
VDD = 3.0
# a wiring capacitance of the kind wiring.py adds to the .param chain, on a plain element, and a
# MIM plate made to follow a param, so that both kinds are altered as well
WIRING = "cw1 OUTP VSS {1e-15*(3+0.01*stage1_load_l)}"
PLATE = re.compile(r"^(xc2 VOUT VSS cap_cmim) w=\S+", re.MULTILINE)
# trials 1 and 2 move W, L, unit counts and rppd lengths away from the committed sizes
MOVES = ({}, {"stage1_wn": 1.25, "stage1_l": 1.5, "stage1_tail": 1.5, "stage1_load": 1.3},
         {"stage2_wp": 1.4, "stage2_l": 1.5, "bandpass_tail": 0.7, "stage2_load": 0.8, "bias_l": 0.8})


@pytest.fixture(scope="module")
def terms():
    return alter.kit_terms(str(kit.Kit().models))


def wired(text):
    text, count = PLATE.subn(r"\1 w={(12+0.0005*stage1_load_l)*1e-6}", text)
    assert count == 1 and text.count(".ends dpamp1") == 1
    return text.replace(".ends dpamp1", f"{WIRING}\n.ends dpamp1")


def chain(folder):
    path = Path(folder) / "rxchain_param.spice"
    path.write_text(wired(optimise.param_text(TOPOLOGY, SIZES, "test")))
    return path


def mos(kind, w, ng, l="2u"):
    params = (("w", ("w*1e-6", True)), ("l", (l, False)), ("ng", (str(ng), False)))
    return alter.Device("xdut.x1", kind, params).settings({"w": w}, alter.kit_terms(str(kit.Kit().models)))


# brace expressions

@pytest.mark.parametrize("text, expected", [
    ("stage1_nmos_w*1e-6", 30.18 * 1e-6), ("1e-15*(3+0.01*x)", 1e-15 * (3 + 0.01 * 2000.0)),
    ("2+3*4", 14.0), ("(2+3)*4", 20.0), ("8/4/2", 1.0), ("8-4-2", 2.0), ("-x+1", -1999.0),
    ("2*-3", -6.0), ("1.5E+3 / .5", 3000.0), (" x ", 2000.0)])
def test_expressions_as_the_writer_emits_them(text, expected):
    assert alter.evaluate(text, {"stage1_nmos_w": 30.18, "x": 2000.0}) == expected


@pytest.mark.parametrize("text, words", [
    ("max(x,1)", "function call"), ("x*2u", "follows the number"), ("x*", "ends early"),
    ("(x+1", "not closed"), ("x+1)", "follows a whole expression"), ("x^2", "is not + - * /"),
    ("", "empty"), ("x/0", "divides by zero"), ("x*,2", "stands where a value is due"), ("1e400*x", "gives inf")])
def test_a_bad_expression_is_refused(text, words):
    with pytest.raises(AlterError, match=re.escape(words)):
        alter.evaluate(text, {"x": 2.0})


def test_an_unknown_param_is_refused():
    with pytest.raises(AlterError, match="names stage1_nmos_w, which is no param of the trial"):
        alter.evaluate("stage1_nmos_w*1e-6", {"stage1_pmos_w": 1.0})


def test_numbers_are_read_as_numparam_reads_them():
    # the number times its suffix's power of ten, so 10u is not 1e-05
    assert [alter.scaled(text, "here") for text in ("0.34u", "10u", "10meg", "1E10", "2.5", "1e3k")] == \
        [0.34 * 1e-6, 10 * 1e-6, 10 * 1e6, 1e10, 2.5, 1e3 * 1e3]
    with pytest.raises(AlterError, match="neither a number nor a brace expression"):
        alter.scaled("2uu", "here")


def test_values_reach_the_device_as_a_fresh_run_gives_them():
    # numparam writes 9.625e-06 as 9.625000000000000e-06, which ngspice reads an ulp low
    assert alter.netlist_value(9.625e-06) == 9.624999999999998e-06
    assert [alter.netlist_value(value) for value in (24.0, 1.0, 0.0)] == [24.0, 1.0, 0.0]
    for value in (9.624999999999998e-06, 24.0, -3.25e-3, 2.5e20, 207.79220779220782):
        text = alter.exact(value)
        mantissa, _, power = text.partition("*2^(")
        assert int(mantissa) * 2.0 ** int(power.rstrip(")") or 0) == value
        assert abs(int(mantissa)) < 2**53
    assert alter.exact(24.0) == "24" and alter.exact(0.0) == "0"


# what the kit's subcircuits pass on

def test_one_finger_areas_by_hand():
    found = mos("sg13_hv_nmos", 10.0, 1)
    inner = "@n.xdut.x1.nsg13_hv_nmos"
    # z1 = 0.34 um of diffusion at each end
    assert found[("alter", inner, "as")] == pytest.approx(10e-6 * 0.34e-6, rel=1e-12)
    assert found[("alter", inner, "ad")] == pytest.approx(10e-6 * 0.34e-6, rel=1e-12)
    assert found[("alter", inner, "ps")] == pytest.approx(2 * (10e-6 + 0.34e-6), rel=1e-12)
    assert found[("alter", inner, "pd")] == pytest.approx(2 * (10e-6 + 0.34e-6), rel=1e-12)
    assert found[("alter", inner, "w")] == pytest.approx(10e-6) and found[("alter", inner, "nf")] == 1.0


def test_two_finger_areas_by_hand():
    found = mos("sg13_hv_pmos", 10.0, 2)
    inner = "@n.xdut.x1.nsg13_hv_pmos"
    # two 5 um fingers: a source z1 at each end, one shared drain z2 = 0.38 um between them
    assert found[("alter", inner, "as")] == pytest.approx(5e-6 * 2 * 0.34e-6, rel=1e-12)
    assert found[("alter", inner, "ad")] == pytest.approx(5e-6 * 0.38e-6, rel=1e-12)
    assert found[("alter", inner, "ps")] == pytest.approx(2 * (2 * 5e-6 + 2 * 0.34e-6), rel=1e-12)
    assert found[("alter", inner, "pd")] == pytest.approx(2 * (5e-6 + 0.38e-6), rel=1e-12)
    assert found[("alter", inner, "nf")] == 2.0


def test_model_card_copies_follow_the_size():
    card = "@xdut.x1:sg13g2_hv_pmos_psp"
    found = mos("sg13_hv_pmos", 10.0, 2)
    assert found[("altermod", card, "rbulko")] == pytest.approx(0.002 * 2 / 10e-6)
    assert found[("altermod", card, "rwello")] == pytest.approx(0.001 * 2 / 10e-6)
    assert found[("altermod", card, "rjunso")] == pytest.approx(5000 * 2e-6 / 10e-6)
    assert mos("sg13_hv_nmos", 10.0, 1)[("altermod", "@xdut.x1:sg13g2_hv_nmos_psp", "rwello")] == \
        pytest.approx(0.002 / 10e-6)


def test_rppd_by_hand(terms):
    device = alter.Device("xdut.xr", "rppd", (("w", ("0.5u", False)), ("l", ("length*1e-6", True)),
                                              ("b", ("bends", True))))
    inner = "@n.xdut.xr.nr1"
    straight = device.settings({"length": 100.0, "bends": 0}, terms)
    assert straight[("alter", inner, "l")] == pytest.approx(100e-6, rel=1e-12)
    assert straight[("alter", inner, "w")] == pytest.approx(0.506e-6, rel=1e-12)
    # half the plate with its heads of 0.86 um, and its perimeter
    assert straight[("alter", inner, "a1")] == pytest.approx(0.5 * 100.86e-6 * 0.5e-6, rel=1e-12)
    assert straight[("alter", inner, "p2")] == pytest.approx(101.36e-6, rel=1e-12)
    assert straight[("altermod", "@xdut.xr:res_rppd", "rc")] == pytest.approx(35e-6 / 0.5e-6)
    # two bends: three lengths and two turns of 2 weff / kappa + ps each
    bent = device.settings({"length": 100.0, "bends": 2}, terms)
    assert bent[("alter", inner, "l")] == pytest.approx(300e-6 + 2 * (2 / 1.85 * 0.506e-6 + 0.18e-6), rel=1e-12)


def test_cap_cmim_and_a_plain_element(terms):
    plate = alter.Device("xdut.xc", "cap_cmim", (("w", ("side*1e-6", True)), ("l", ("side*1e-6", True))))
    assert plate.settings({"side": 10.0}, terms) == {("alter", "@c.xdut.xc.c1", "l"): pytest.approx(10.0),
                                                     ("alter", "@c.xdut.xc.c1", "w"): pytest.approx(10.0)}
    element = alter.Device("xdut.xs1.cw1", "c", (("value", ("1e-15*(3+0.01*x)", True)),))
    found = element.settings({"x": 2000.0}, terms)
    assert found == {("alter", "@c.xdut.xs1.cw1", "capacitance"): pytest.approx(23e-15)}


# the .param netlist

def test_the_chain_is_read_under_xdut(tmp_path):
    devices = {device.path: device for device in alter.read(chain(tmp_path).read_text(), "rxchain")}
    assert devices["xdut.xs1.xn1"].kind == "sg13_hv_nmos"
    assert dict(devices["xdut.xbias.xtp1_2"].params)["m"] == ("bias_units_tp1", True)
    assert dict(devices["xdut.xbias.xr1"].params)["b"] == ("bias_resistor_b", True)
    assert devices["xdut.xs1.cw1"].kind == "c" and devices["xdut.xbp.xc2"].kind == "cap_cmim"
    # fixed sizes need no alter
    assert "xdut.xs1.xo1" not in devices and "xdut.xbp.xrf" not in devices
    assert all(any(braced for _, braced in dict(device.params).values()) for device in devices.values())


NETLIST = ".subckt top a b\n{line}\n.ends top\n"


@pytest.mark.parametrize("line, words", [
    ("xq a b a b sg13_lv_nmos w={x*1e-6} l=1u", "a kind of device alter does not know"),
    ("xq a b a b sg13_lv_nmos w=1u l=1u", "a kind of device alter does not know"),
    ("v1 a 0 {x}", "a kind of element whose values alter does not set"),
    ("c1 a 0 1p tc1={x}", "only the value of c1 may follow the params"),
    ("xm a b a b sg13_hv_nmos w={x} wide=1", "sets wide, which sg13_hv_nmos does not take"),
    ("xm a b a b sg13_hv_nmos w={x} pre_layout={x}", "changes the kit's model"),
    ("xm a b a b sg13_hv_nmos w={x} rfmode=1", "picks the kit's RF model"),
    ("xm a b a b sg13_hv_nmos w={x*1e-6 l=1u", "a brace is not closed"),
    ("xm a b a b sg13_hv_nmos w={x}u", "must be the whole value"),
    ("xr a b a rppd w=0.5u l={x} ps=", "neither a number"),
    (".param y={x}", "is not followed by alter"),
])
def test_garbled_netlists_are_refused(line, words, terms):
    with pytest.raises(AlterError, match=re.escape(words)):
        for device in alter.read(NETLIST.format(line=line), "top"):
            device.settings({"x": 1.0}, terms)


def test_a_subcircuit_with_parameters_or_none_is_refused():
    with pytest.raises(AlterError, match="takes parameters"):
        alter.read(".subckt top a b w=1\n.ends top\n", "top")
    with pytest.raises(AlterError, match="has no .subckt rxchain"):
        alter.read(NETLIST.format(line="r1 a b 1k"), "rxchain")


# the deck

def values_of(sizes, **moved):
    return {**optimise.param_values(sizes), **moved}


def control(text):
    lines = text.splitlines()
    return lines[lines.index(".control") + 1:lines.index(".endc")]


def test_the_deck_alters_what_changed_and_runs_the_study_analyses(tmp_path):
    netlist = chain(tmp_path)
    first = values_of(SIZES)
    second = values_of(SIZES, stage1_nmos_w=35.0, bias_units_tp1=24, stage1_load_l=2500.0)
    text = alter.deck(TT, VDD, netlist, BENCH, [(0, first), (1, second)])
    lines = text.splitlines()
    assert not [line for line in lines if line.lower().startswith((".nodeset", "reset", "alterparam"))]
    assert f".param stage1_nmos_w={optimise.number_text(first['stage1_nmos_w'])}" in lines
    altered = [line for line in control(text) if line.startswith(("alter @", "altermod @"))]
    analyses = [line for line in control(text) if not line.startswith(("alter @", "altermod @"))]
    expected = [line for number in (0, 1) for line in optimise.trial_lines(number, {}) if line != "reset"]
    assert analyses == expected + ["rusage time"]
    # the first trial is the .param lines' own; the second moves only what its values move
    assert control(text).index(altered[0]) > control(text).index('echo "trial 1 start"')
    assert "alter @n.xdut.xbias.xtp1_2.nsg13_hv_pmos[mult]=24" in altered
    assert f"alter @n.xdut.xs1.xrp.nr1[l]={alter.exact(alter.netlist_value(2500.0 * 1e-6))}" in altered
    capacitance = alter.exact(alter.netlist_value(1e-15 * (3 + 0.01 * 2500.0)))
    assert f"alter @c.xdut.xs1.cw1[capacitance]={capacitance}" in altered
    assert "alter @n.xdut.xs1.xn1.nsg13_hv_nmos[as]" in "\n".join(altered)
    # the plate follows stage1_load_l as well; nothing else of stage 2 or the band-pass moves
    assert f"alter @c.xdut.xbp.xc2.c1[w]={alter.exact(alter.netlist_value((12 + 0.0005 * 2500.0) * 1e-6 / 1e-6))}" \
        in altered
    assert not [line for line in altered if (".xs2." in line or ".xbp." in line) and ".xbp.xc2." not in line]


def test_a_start_other_than_cold_is_refused(tmp_path):
    netlist = chain(tmp_path)
    trials = [(0, values_of(SIZES))]
    with pytest.raises(AlterError, match="cannot start from the one before"):
        alter.deck(TT, VDD, netlist, BENCH, trials, start="previous")
    with pytest.raises(AlterError, match="none of cold, previous"):
        alter.deck(TT, VDD, netlist, BENCH, trials, start="warm")


def test_a_trial_without_a_param_is_refused(tmp_path):
    values = values_of(SIZES)
    short = {key: value for key, value in values.items() if key != "stage2_load_l"}
    with pytest.raises(AlterError, match="names stage2_load_l"):
        alter.deck(TT, VDD, chain(tmp_path), BENCH, [(0, values), (1, short)])


def test_the_transient_fallback_still_marks_a_trial():
    keys = [f"trial 4 {key} {'op1' if key == 'plot_op' else '1.5'}" for key in optimise.expected_keys(supply=True)]
    text = "\n".join(["trial 4 start", "Note: Transient op started", *keys, "trial 4 end"])
    assert "transient fallback" in optimise.parse(text, [4], supply=True)[0].reason


# against ngspice

@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Three trials at tt by alter in one run, and trials 1 and 2 each in a fresh run whose
    deck sets their sizes as .param lines and prints every value alter sets."""
    folder = tmp_path_factory.mktemp("alter")
    tables = folder / "gmid"
    gmid.sweep(out=tables, jobs=2)
    netlist = chain(folder)
    base = optimise.hand_values(SIZES)
    trials = []
    for number, factors in enumerate(MOVES):
        values = dict(base)
        for dimension in optimise.SPACE:
            if dimension.name in factors:
                low, high = dimension.bounds()
                values[dimension.name] = min(high, max(low, round(values[dimension.name] * factors[dimension.name])))
        trials.append((number, optimise.param_values(optimise.trial_sizes(values, SIZES, tables))))
    devices = alter.read(netlist.read_text(), "rxchain")

    def printing(text, values):
        settings = alter.settings(devices, values)
        prints = ["set numdgt=17"] + [f"print {target}[{key}]" for _, target, key in settings]
        return text.replace("\n.endc\n", "\n" + "\n".join(prints) + "\n.endc\n"), settings

    def printed(output):
        return dict(re.findall(r"^(@\S+) = (\S+)\s*$", output, re.MULTILINE))

    def batched():
        # the last trial's values are printed after it, as alter left them
        text, settings = printing(alter.deck(TT, VDD, netlist, BENCH, trials), trials[-1][1])
        status, output = optimise.run_deck(text, folder / "batched")
        return status, optimise.parse(output, [number for number, _ in trials]), (settings, printed(output))

    def fresh(trial):
        number, values = trial
        text, settings = printing(benchsize.fresh_deck(TT, VDD, netlist, BENCH, number, values), values)
        status, output = optimise.run_deck(text, folder / f"fresh{number}")
        return status, optimise.parse(output, [number])[0], (settings, printed(output))

    with ThreadPoolExecutor(max_workers=2) as pool:
        batch = pool.submit(batched)
        singles = list(pool.map(fresh, trials[1:]))
    status, outcomes, applied = batch.result()
    return trials, status, outcomes, singles, applied


def test_the_trials_move_w_l_units_and_rppd_length(runs):
    trials = runs[0]
    for _, values in trials[1:]:
        moved = {name for name, value in values.items() if value != trials[0][1][name]}
        assert {name for name in moved if name.endswith("_w")}
        assert {name for name in moved if name.endswith("_l") and "load" not in name}
        assert {name for name in moved if name.startswith("bias_units_")}
        assert {name for name in moved if name.endswith("load_l")}


def test_altered_trials_give_the_fresh_figures(runs):
    _, status, outcomes, singles, _ = runs
    assert status == 0
    for outcome, (fresh_status, fresh, _) in zip(outcomes[1:], singles):
        assert fresh_status == 0 and outcome.feasible and fresh.feasible, (outcome.reason, fresh.reason)
        assert set(outcome.figures) == set(fresh.figures)
        for key, value in outcome.figures.items():
            if key.startswith(("gain", "peak")):
                assert abs(value - fresh.figures[key]) <= 0.01, key
            else:
                assert value == pytest.approx(fresh.figures[key], rel=1e-3), key


def test_every_altered_value_is_the_one_ngspice_derives(runs):
    # bit for bit: fresh, the kit's subcircuits derive them from the .params; batched, alter set them
    for settings, printed in [single[2] for single in runs[3]] + [runs[4]]:
        assert len(settings) > 300
        for (_, target, key), value in settings.items():
            shown = printed.get(f"{target}[{key}]")
            assert shown is not None, f"{target}[{key}] was not printed"
            assert float(shown) == value, f"{target}[{key}] is {shown}, not {value!r}"


def test_ngspice_starts_every_operating_point_cold(runs, tmp_path):
    # a second op right after the first takes exactly as many iterations: no solution carries over
    trials = runs[0]
    text = benchsize.fresh_deck(TT, VDD, chain(tmp_path), BENCH, 0, trials[0][1])
    head = text.split(".control")[0]
    status, output = optimise.run_deck(head + ".control\nop\nrusage totiter\nop\nrusage totiter\n.endc\n.end\n",
                                       tmp_path / "twice")
    counts = [int(count) for count in re.findall(r"^Total iterations = (\d+)", output, re.MULTILINE)]
    assert status == 0 and len(counts) == 2
    assert counts[1] == 2 * counts[0] and counts[0] > 100


def test_the_wired_chain_is_read(terms):
    # the loads in pieces, the MOS in the kit's extracted mode and the wiring as capacitors; a
    # constant in braces follows nothing
    text = (ROOT / "tests" / "cases" / "alter_wired.spice").read_text()
    devices = {device.path: device for device in alter.read(text)}
    assert sorted(devices) == ["xdut.xs1.cw_xrp_1", "xdut.xs1.xn1", "xdut.xs1.xrp_1", "xdut.xs1.xrp_2"]
    values = {"stage1_nmos_w": 30.0, "stage1_nmos_l": 4.0, "stage1_load_l": 2000.0}
    found = alter.settings(devices.values(), values)
    assert found[("altermod", "@xdut.xs1.xn1:sg13g2_hv_nmos_psp", "cfrw")] == 0.0
    assert found[("alter", "@n.xdut.xs1.xrp_2.nr1", "l")] == pytest.approx((2000e-6 - 2.1e-6) / 2, rel=1e-14)
    assert found[("alter", "@c.xdut.xs1.cw_xrp_1", "capacitance")] == pytest.approx(2000e-6 * 4.5e-11, rel=1e-14)
