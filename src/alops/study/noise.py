import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from alops.size import hand, stagecheck

CURRENTS_UA = (0.25, 1.0, 4.0)
CARRIER_KHZ = 134.2
# the classic pair's mirror, long and narrow so that it sits in strong inversion as (4.5) asks
MIRROR = {"w": 2.0, "l": 10.0}
GM = re.compile(r"^gm (\w+) = ([-+0-9.eE]+)\s*$", re.MULTILINE)
MODEL = {"n": "sg13_hv_nmos", "p": "sg13_hv_pmos"}


class StudyError(ValueError):
    """A current, corner or size that the study cannot take: one line."""


@dataclass
class Point:
    circuit: str
    corner: str
    current_ua: float
    vn_nv: float
    gm: dict


def double_deck(nmos, pmos, load, current, process, res, temp):
    """The double pair of Fig. 21 at a total current, as the stage cross-check draws it."""
    return f"""* double pair at {current * 1e6:g} uA, {process} {temp:g} C
{stagecheck.header(process, res, temp)}
{stagecheck.double_pair(nmos, pmos, load, current, res)}
{control("v(outp, outn)", ("n1", "n2", "p1", "p2"))}"""


def classic_deck(nmos, current, process, res, temp):
    """The classic pair of Fig. 19 at a total current: the NMOS input pair, a PMOS mirror load
    and its output at the mirror's far side."""
    return f"""* classic pair at {current * 1e6:g} uA, {process} {temp:g} C
{stagecheck.header(process, res, temp)}
xn1 mirror inp sn 0 sg13_hv_nmos w={nmos.w:.3f}u l={nmos.l:.3f}u ng=1
xn2 out inn sn 0 sg13_hv_nmos w={nmos.w:.3f}u l={nmos.l:.3f}u ng=1
xp1 mirror mirror vdd vdd sg13_hv_pmos w={MIRROR['w']:.3f}u l={MIRROR['l']:.3f}u ng=1
xp2 out mirror vdd vdd sg13_hv_pmos w={MIRROR['w']:.3f}u l={MIRROR['l']:.3f}u ng=1
itn sn 0 dc {current:.6e}
{control("v(out)", ("n1", "n2", "p1", "p2"))}"""


def control(output, devices):
    lines = [".control", "op"]
    for name in devices:
        lines.append(f"let gm_{name} = @n.x{name}.n{MODEL[name[0]]}[gm]")
        lines.append(f'echo "gm {name} = $&gm_{name}"')
    lines += [f"noise {output} vip lin 1 {CARRIER_KHZ:g}k {CARRIER_KHZ:g}k", "setplot noise1",
              "let vn = inoise_spectrum * 1e9", 'echo "vn_nv = $&vn"', ".endc", ".end", ""]
    return "\n".join(lines)


def run(circuit, text, folder):
    """Simulate one deck: its input noise and the gm of each device. A deck that fails raises
    stagecheck.CheckError."""
    folder = Path(folder)
    figures = simulate_noise(text, folder)
    gm = {name: float(value) for name, value in GM.findall((folder / "stage.log").read_text())}
    if set(gm) != {"n1", "n2", "p1", "p2"} or any(not math.isfinite(value) or value <= 0 for value in gm.values()):
        raise stagecheck.CheckError(f"the {circuit} deck in {folder} printed no operating point for every device")
    return figures, gm


def simulate_noise(text, folder):
    # stagecheck.simulate wants a gain too; the study decks print noise only
    return stagecheck.simulate(text, folder, figures=("vn_nv",))


def corners_of(spec, names):
    known = {corner["name"]: corner for corner in spec["corner"]}
    for name in names:
        if name not in known:
            raise StudyError(f"--corners: {name!r} is not one of {', '.join(known)}")
    return [known[name] for name in names]


def restrict(spec, chosen):
    """spec with only the chosen corners, tt first, because the sizes are chosen there."""
    nominal = spec["corner"][0]
    return {**spec, "corner": [nominal] + [corner for corner in chosen if corner is not nominal]}


def currents_of(values):
    result = []
    for value in values:
        if not math.isfinite(value) or value <= 0:
            raise StudyError(f"--currents: {value:g} uA is not above zero")
        result.append(value * 1e-6)
    return result


def predicted(tables, nmos, pmos, current, process, temp):
    """The ratio of (4.5) to (4.8) on the gm/ID table at this current, for the same devices."""
    n_table, p_table = tables[("nmos", process)], tables[("pmos", process)]
    try:
        inputs_n = hand.device(n_table, "nmos", nmos.w, nmos.l, current / 2)
        inputs_p = hand.device(p_table, "pmos", pmos.w, pmos.l, current / 2)
        mirror = hand.device(p_table, "pmos", MIRROR["w"], MIRROR["l"], current / 2)
    except ValueError as error:
        raise StudyError(f"--currents: {current * 1e6:g} uA puts a device out of the model's range ({error})") \
            from None
    factor = {id(part): part.n * hand.gamma(part.ic) for part in (inputs_n, inputs_p, mirror)}
    classic = hand.classic_noise(inputs_n.gm_id, mirror.gm_id, current, temp, factor[id(inputs_n)], factor[id(mirror)])
    double = hand.double_noise(inputs_n.gm_id, inputs_p.gm_id, current, temp, factor[id(inputs_n)], factor[id(inputs_p)])
    return classic / double


def study(spec, inputs, corners, currents, runs, jobs=2):
    """Both circuits at every corner and current: rows of corner, current, the two densities,
    their ratio and the ratio that the equations give. inputs are hand.inputs() of spec."""
    sized = hand.hand(spec, *inputs)
    nmos, pmos = sized["stage1"]
    load = sized["loads"]["stage1"]
    tables = inputs[0]
    jobs_list = []
    for corner in corners:
        for current in currents:
            ratio = predicted(tables, nmos, pmos, current, corner["process"], corner["temp"])
            args = (corner["process"], corner["res"], corner["temp"])
            folder = Path(runs) / corner["name"] / f"{current * 1e6:g}uA"
            jobs_list.append((corner, current, ratio,
                              ("double", double_deck(nmos, pmos, load, current, *args), folder / "double"),
                              ("classic", classic_deck(nmos, current, *args), folder / "classic")))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [(entry, pool.submit(run, *entry[3]), pool.submit(run, *entry[4])) for entry in jobs_list]
        rows = []
        for (corner, current, ratio, *_), double, classic in futures:
            (double_figures, double_gm), (classic_figures, classic_gm) = double.result(), classic.result()
            rows.append({
                "corner": corner["name"], "current_ua": current * 1e6,
                "classic_nv": classic_figures["vn_nv"], "double_nv": double_figures["vn_nv"],
                "ratio": (classic_figures["vn_nv"] / double_figures["vn_nv"]) ** 2,
                "predicted": ratio, "classic_gm": classic_gm, "double_gm": double_gm,
            })
    return rows


def table_text(rows):
    lines = [f"{'corner':8s} {'I uA':>6s} {'classic nV':>11s} {'double nV':>10s} {'power ratio':>12s} "
             f"{'(4.5)/(4.8)':>12s}"]
    for row in rows:
        lines.append(f"{row['corner']:8s} {row['current_ua']:6.2f} {row['classic_nv']:11.1f} {row['double_nv']:10.1f} "
                     f"{row['ratio']:12.2f} {row['predicted']:12.2f}")
    return "\n".join(lines)


def plot(rows, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 4))
    for corner in dict.fromkeys(row["corner"] for row in rows):
        mine = [row for row in rows if row["corner"] == corner]
        currents = [row["current_ua"] for row in mine]
        axes.loglog(currents, [row["classic_nv"] for row in mine], "o-", label=f"classic {corner}")
        axes.loglog(currents, [row["double_nv"] for row in mine], "s--", label=f"double {corner}")
    axes.set_xlabel("total current (uA)")
    axes.set_ylabel(f"input noise at {CARRIER_KHZ:g} kHz (nV/rtHz)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=80)
    plt.close(figure)
    return Path(path)
