import math

import numpy as np

from alops import kit
from alops.size.gmid import VDS, Table

MODELS = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}
SUPPLY = 3.0

CHOICES = {
    "iref_na": 50.0,          # a target, moved so that the stage-1 tail is a row of 8k units
    "k": 8,                   # eight units about the single one, three by three
    "nmos_l": 4.0,
    "nmos_inversion": 0.95,   # deep weak inversion, where the pair's dVGS is n UT ln K
    "pmos_l": 4.0,
    "pmos_inversion": 0.8,
    "fine_na": 5.0,           # the loop OTA tails
    "fine_pmos_l": 10.0,      # long rather than narrow, away from narrow-width effects
    "rppd_w": 0.5,
    "vcm_v": 1.40,            # stage 1's, with its correction tail returned, as in the chain
    "vcm1_units": 1,
    "follower1_units": 1,
    "vcm2_units": 1,          # fine units: stage 2's correction tail carries its follower
    "follower2_units": 2,     # about the density of stage 1's follower, so that VCM2 sits near VCM1
    "level_w": 0.3,
    "chain_w": 0.3,
    "chain_l": 10.0,
    "start_w": 0.3,
    "start_l": 10.0,
    "kick_um": 10.0,          # the supply-step kick on the start node, a square of MIM
    "leak_share": 0.002,      # the chain's current at ss by the table, over I_ref (the limit is 1 %)
}

# the topology writes the start-up chain out line by line, this many diodes deep, because a
# repeated line cannot name its neighbour's node
CHAIN = 7

FINE = ("to1", "to2", "tb3", "tb4")
OUTPUTS = {
    "tp1": "stage1.nmos", "tn1": "stage1.nmos", "tp2": "stage2.nmos", "tn2": "stage2.nmos",
    "tc1": "stage1.loop.correction", "tc2": "stage2.loop.correction",
    "to1": "stage1.loop.ota", "to2": "stage2.loop.ota",
    # the band-pass: its input and feedback pairs, the integrator OTA1 and the load OTA2
    "tb1": "bandpass.input", "tb2": "bandpass.feedback", "tb3": "bandpass.integrator", "tb4": "bandpass.load",
}


class BiasError(ValueError):
    """Sizes that the bias bank cannot be built from: one line."""


def flat(table, prefix=""):
    found = {}
    for key, value in table.items():
        if isinstance(value, dict):
            found.update(flat(value, f"{prefix}{key}."))
        else:
            found[f"{prefix}{key}"] = value
    return found


def density_at(table, l, vgs):
    """ID/W in A/um at |VGS| vgs and L l um, on the whole swept curve, below the peak of gm/ID too."""
    values = []
    lengths = table.neighbours(l)
    for length in lengths:
        curve = table.curves[length]
        if not curve["vgs"][0] <= vgs <= curve["vgs"][-1]:
            raise BiasError(f"|VGS| {vgs:.3f} V is off the sweep of {table.device} {table.corner}")
        values.append(float(np.interp(vgs, curve["vgs"], np.log(curve["id_per_w"]))))
    if len(values) == 1:
        return math.exp(values[0])
    share = math.log(l / lengths[0]) / math.log(lengths[1] / lengths[0])
    return math.exp((1 - share) * values[0] + share * values[1])


def level_length(table, w, current, vsg):
    """L in um, on the grid, at which a pmos diode of width w drops vsg at the given current."""
    bounds = kit.limits("pmos")
    low, high = bounds["minL"], min(bounds["maxL"], table.lengths[-1])
    if w * density_at(table, high, vsg) > current:
        raise BiasError(f"a {w:g} um pmos diode drops under {vsg:.3f} V at {current * 1e9:.3g} nA "
                        f"even at L {high:g} um")
    for _ in range(60):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if w * density_at(table, middle, vsg) > current else (low, middle)
    return on_grid(high)


def on_grid(value):
    step = kit.grid()
    return round(round(value / step) * step, 3)


def rppd_model_xw():
    """The width that the r3_cmc card of rppd adds to the subcircuit's effective width, in um."""
    path = kit.Kit().models / "resistors_mod.lib"
    for _, text in kit.spice_cards(path):
        if text.lower().startswith(".model res_rppd"):
            return float(kit.assignments(text).get("xw", "0"))
    raise kit.KitError(f"kit file {path} has no .model res_rppd")


def rppd_shape(resistance, width, rsh, bends=None):
    """Segment length and bends of a serpentine rppd of the given resistance, about square
    unless bends is given, as the model counts it: sheet over the effective width, the bends
    and two end resistances."""
    weff = width + kit.quantity("rppdG2_lwd") * 1e6
    sheet = rsh / (weff + rppd_model_xw())
    ends = 2 * kit.quantity("rppd_rzspec") * 1e6 / width
    space = kit.quantity("rppd_defPS") * 1e6
    bend = 2 / kit.quantity("rppd_kappa") * weff + space
    total = (resistance - ends) / sheet
    if bends is None:
        bends = min(int(kit.quantity("rppd_maxB")), max(0, round(math.sqrt(total / (width + space))) - 1))
    length = on_grid((total - bends * bend) / (bends + 1))
    drawn = sheet * ((bends + 1) * length + bends * bend) + ends
    return length, bends, drawn


def tail_currents(sizes):
    """Every output's current in uA: each tail carries both devices of its pair."""
    values = {}
    for name, key in OUTPUTS.items():
        current = sizes.get(f"{key}.current_ua")
        if isinstance(current, bool) or not isinstance(current, (int, float)) or not current > 0:
            raise BiasError(f"sizes have no {key}.current_ua above zero for the {name.upper()} output")
        values[name] = 2 * float(current)
    return values


def toml_lines(result, sizes, folder="build/gmid", choices=None):
    """The [bias] tables of sizes.toml. result (hand.hand()) is not read; sizes holds the other
    tables, nested as tomllib reads them or with dotted keys; choices replaces some of CHOICES."""
    chosen = {**CHOICES, **(choices or {})}
    sizes = flat(sizes) if any(isinstance(value, dict) for value in sizes.values()) else dict(sizes)
    tails = tail_currents(sizes)
    n_tt, p_tt = (Table.load(MODELS[kind], "tt", folder) for kind in ("nmos", "pmos"))
    p_ss = Table.load(MODELS["pmos"], "ss", folder)
    k = chosen["k"]

    # the reference current: the stage-1 tail as rows of eight units
    rows = max(1, round(tails["tp1"] * 1e3 / (8 * chosen["iref_na"])))
    iref = tails["tp1"] * 1e-6 / (8 * rows)

    # units
    nmos_l, pmos_l = chosen["nmos_l"], chosen["pmos_l"]
    nmos_w = on_grid(iref / n_tt.at(nmos_l, chosen["nmos_inversion"] * n_tt.peak_gm_id(nmos_l))["id_per_w"])
    pmos_w = on_grid(iref / p_tt.at(pmos_l, chosen["pmos_inversion"] * p_tt.peak_gm_id(pmos_l))["id_per_w"])

    # the pair: dVGS between one unit at I_ref and k units sharing it, across the rppd
    single = n_tt.along(nmos_l, "id_per_w", iref / nmos_w)
    shared = n_tt.along(nmos_l, "id_per_w", iref / (k * nmos_w))
    vsg = p_tt.along(pmos_l, "id_per_w", iref / pmos_w)["vgs"]
    # The tables are swept at one VDS. Each VGS is moved by dVDS / (gm/gds) to where its drain
    # sits, the single unit's at the shared gate and the shared units' at VDD less a pmos VSG.
    single_vgs = single["vgs"] + (VDS - shared["vgs"]) / single["gm_gds"]
    shared_vgs = shared["vgs"] + (VDS - (SUPPLY - vsg)) / shared["gm_gds"]
    resistance = (single_vgs - shared_vgs) / iref
    rsh = kit.rppd_sheet("typ")
    length, bends, drawn = rppd_shape(resistance, chosen["rppd_w"], rsh)
    formula = n_tt.n * n_tt.ut * math.log(k) / drawn

    # fine units: nmos on the pair's shared gate, where a unit carries I_ref / k, and a long pmos
    fine = chosen["fine_na"] * 1e-9
    nmos_fine_w = on_grid(nmos_w * k * fine / iref)
    fine_l = chosen["fine_pmos_l"]
    pmos_fine_w = on_grid(fine / density_at(p_tt, fine_l, vsg))
    fine_p = pmos_fine_w * density_at(p_tt, fine_l, vsg)

    units = {name: round(current * 1e-6 / (fine if name in FINE else iref)) for name, current in tails.items()}
    for name, count in units.items():
        if count < 1:
            raise BiasError(f"the {name.upper()} output of {tails[name]:.4g} uA is under half a unit")
    if units["tp1"] % 8 or units["tn1"] % 8:
        raise BiasError("the stage-1 tail must be a row of 8k units")
    built = {name: count * (fine if name in FINE else iref) * 1e6 for name, count in units.items()}

    # VCM1 and VCM2: a pmos follower a stage on one pmos level diode, each near its
    # zero-temperature-coefficient current. A stage's correction tail comes back into its
    # reference through the loads, so its follower carries that tail as well as its own feed, and
    # the level is set for stage 1's.
    follower = p_tt.along(pmos_l, "id_per_w", (chosen["vcm1_units"] * iref + built["tc1"] * 1e-6)
                          / (chosen["follower1_units"] * pmos_w))
    level_vsg = chosen["vcm_v"] - follower["vgs"]
    level_w = chosen["level_w"]
    level_l = level_length(p_tt, level_w, fine_p, level_vsg)
    vcm = follower["vgs"] + level_vsg

    # start-up chain, with the supply across it at the hot corner
    chain_w, chain_l = chosen["chain_w"], chosen["chain_l"]
    leak = chain_w * density_at(p_ss, chain_l, SUPPLY / CHAIN)
    if leak > chosen["leak_share"] * iref:
        raise BiasError(f"the start-up chain of {CHAIN} carries {leak * 1e12:.0f} pA at ss, over "
                        f"{chosen['leak_share'] * 100:g} % of I_ref")

    def device(title, kind, w, l, current):
        return [f"[{title}]", f"model = \"{MODELS[kind]}\"", f"w = {w:.3f}", f"l = {l:.3f}",
                f"current_na = {current * 1e9:.4f}", ""]

    lines = ["[bias]", f"iref_na = {iref * 1e9:.4f}", f"k = {k}", f"rows = {rows}",
             f"vdd_v = {SUPPLY:g}", ""]
    lines += device("bias.nmos", "nmos", nmos_w, nmos_l, iref)
    lines += device("bias.nmos_fine", "nmos", nmos_fine_w, nmos_l, fine)
    lines += device("bias.pmos", "pmos", pmos_w, pmos_l, iref)
    lines += device("bias.pmos_fine", "pmos", pmos_fine_w, fine_l, fine_p)
    lines += ["[bias.resistor]", "model = \"rppd\"", f"w = {chosen['rppd_w']:.3f}", f"l = {length:.3f}",
              f"b = {bends}", f"r_mohm = {drawn / 1e6:.5f}", f"formula_na = {formula * 1e9:.4f}", ""]
    lines += ["[bias.units]", *(f"{name} = {count}" for name, count in units.items()),
              *(f"{name} = {chosen[f'{name}_units']}" for name in ("vcm1", "follower1", "vcm2", "follower2")), ""]
    lines += ["[bias.outputs]", *(f"{name}_ua = {current:.5f}" for name, current in built.items()), ""]
    lines += ["[bias.vcm]", f"v = {vcm:.3f}", f"level_w = {level_w:.3f}", f"level_l = {level_l:.3f}", ""]
    lines += ["[bias.startup]", f"chain = {CHAIN}", f"chain_w = {chain_w:.3f}",
              f"chain_l = {chain_l:.3f}", f"start_w = {chosen['start_w']:.3f}",
              f"start_l = {chosen['start_l']:.3f}", f"kick_w = {chosen['kick_um']:.3f}",
              f"kick_l = {chosen['kick_um']:.3f}", f"leak_pa = {leak * 1e12:.2f}", ""]
    # the two bias lines held to their rails at the carrier: the same MIM square as a loop capacitor
    loop = "stage1.loop.capacitor"
    lines += ["[bias.decouple]", "model = \"cap_cmim\"", f"c_pf = {sizes[f'{loop}.c_pf']:g}",
              f"w = {sizes[f'{loop}.w']:.3f}", f"l = {sizes[f'{loop}.l']:.3f}", ""]
    return lines
