import datetime
import math
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CORNERS = ("tt", "ss_hot", "ff_cold")
# the figures each bench must print, in the order of the table
FIGURES = {
    "bias": ("iref_na", "gm_us", "tp1_na", "tn1_na", "tp2_na", "tn2_na", "tc1_na", "tc2_na", "to1_na",
             "to2_na", "tb1_na", "tb2_na", "tb3_na", "tb4_na", "ibank_ua", "vcm1_v", "vcm2_v"),
    "bias_startup": ("held_pct", "running_pct", "t_ready_us", "iref_end_pct", "startup_ok"),
    "stage1": ("gain_db", "f3db_lo_khz", "f3db_hi_khz", "vn_nv", "idd_ua", "vout_dc_mv"),
    "stage2": ("gain_db", "f3db_lo_khz", "f3db_hi_khz", "vn_nv", "idd_ua", "vout_dc_mv"),
    "bandpass": ("gain_db_u", "f0_khz_u", "f3db_lo_khz_u", "f3db_hi_khz_u", "gain_db_l", "f0_khz_l",
                 "f3db_lo_khz_l", "f3db_hi_khz_l", "idd_ua", "gm_in_us", "gm_fb_us", "gm_int_us", "gm_load_us"),
    "loop1": ("residual_mv", "fu_khz"),
    "loop2": ("residual_mv", "fu_khz"),
}
# benches run over mismatch, with the samples of the specification's offset rows
SAMPLES = {"offset1": ("residual_mv",), "offset2": ("residual_mv",)}
MISMATCH_SAMPLES = 40
SPREAD = re.compile(r"^(?P<low>\S+)\.\.(?P<high>\S+)\(sigma (?P<sigma>\S+)\)$")
NUMBER = re.compile(r"[-+]?(\d+(\.\d*)?|\.\d+)([eE][-+]?\d+)?")


class StagesError(RuntimeError):
    pass


def items(text, start, what):
    """KEY=VALUE items of the one line of text that starts with start."""
    lines = [line for line in text.splitlines() if line.startswith(start)]
    if len(lines) != 1:
        raise StagesError(f"{what}: signoff sim printed no line of figures")
    found = {}
    for item in lines[0][len(start):].split(", "):
        key, _, value = item.partition("=")
        found[key.strip()] = value.strip()
    return found


def parse(bench, corner, text, wanted):
    """The figures of one signoff sim run, from its line 'BENCH CORNER: a=1, b=2'."""
    found = items(text, f"{bench} {corner}: ", f"{bench} at {corner}")
    figures = {}
    for key in wanted:
        if key not in found:
            raise StagesError(f"{bench} at {corner}: no figure {key}")
        if not NUMBER.fullmatch(found[key]):
            raise StagesError(f"{bench} at {corner}: {key} is {found[key]!r}, not a number")
        figures[key] = float(found[key])
    return figures


def parse_spread(bench, corner, text, wanted):
    """The figures of a mismatch run, from 'BENCH CORNER mismatch: a=LOW..HIGH(sigma S)': the
    least, the greatest and three sigma of each."""
    found = items(text, f"{bench} {corner} mismatch: ", f"{bench} at {corner} over mismatch")
    figures = {}
    for key in wanted:
        match = SPREAD.fullmatch(found.get(key, ""))
        if key not in found or not match or not all(NUMBER.fullmatch(match.group(name))
                                                    for name in ("low", "high", "sigma")):
            raise StagesError(f"{bench} at {corner}: {key} is {found.get(key)!r}, not LOW..HIGH(sigma S)")
        figures[f"{key}_least"] = float(match.group("low"))
        figures[f"{key}_greatest"] = float(match.group("high"))
        figures[f"{key}_3sigma"] = 3 * float(match.group("sigma"))
    return figures


def run_bench(config, bench, wanted, corners, samples=0, schematic=True):
    """One bench at each corner, one after the other, because signoff sim keeps one folder a bench."""
    tool = shutil.which("signoff")
    if tool is None:
        raise StagesError("signoff is not on PATH")
    result = {}
    for corner in corners:
        command = [tool, "sim", str(config), bench, *(["--schematic"] if schematic else []), "--corner", corner]
        if samples:
            command += ["--samples", str(samples)]
        run = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL)
        if run.returncode != 0:
            tail = " ".join((run.stdout + run.stderr).strip().splitlines()[-3:])
            raise StagesError(f"{bench} at {corner}: signoff sim exited {run.returncode} ({tail})")
        if samples:
            figures = parse_spread(bench, corner, run.stdout, wanted)
            figures.update(sample_means(config, bench, corner, wanted, samples))
        else:
            figures = parse(bench, corner, run.stdout, wanted)
        result[corner] = figures
    return result


def sample_means(config, bench, corner, wanted, samples):
    """The mean of each figure over the runs of one corner, from the logs that signoff sim
    leaves in its folder (a run empties it, so they are read before the next corner)."""
    folder = Path("build/signoff") / f"{Path(config).stem}.sim.{bench}" / "spec" / bench
    logs = sorted(folder.glob(f"{corner}_sample_*/run.log"))
    if len(logs) != samples:
        raise StagesError(f"{bench} at {corner}: {len(logs)} run logs in {folder}, not {samples}")
    means = {}
    for key in wanted:
        values = []
        for log in logs:
            found = re.findall(rf"^{re.escape(key)} = (\S+)\s*$", log.read_text(), re.MULTILINE)
            if len(found) != 1 or not NUMBER.fullmatch(found[0]):
                raise StagesError(f"{bench} at {corner}: {log} holds no single {key}")
            values.append(float(found[0]))
        means[f"{key}_mean"] = sum(values) / len(values)
    return means


def run_all(config, figures=None, spreads=None, corners=CORNERS, jobs=2, schematic=True, samples=MISMATCH_SAMPLES):
    figures = FIGURES if figures is None else figures
    spreads = SAMPLES if spreads is None else spreads
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {bench: pool.submit(run_bench, config, bench, wanted, corners, 0, schematic)
                   for bench, wanted in figures.items()}
        futures.update({bench: pool.submit(run_bench, config, bench, wanted, corners, samples, schematic)
                        for bench, wanted in spreads.items()})
        return {bench: future.result() for bench, future in futures.items()}


# the benches of the drawn stages, run on their extracted netlists
EXTRACTED = ("stage1", "stage2", "loop1", "loop2")
EXTRACTED_SAMPLES = ("offset1", "offset2")
# how far an extracted figure may lie from the schematic's: gains in dB, the rest as a ratio
GAIN_DB = 0.5
RATIO = 0.10
COMPARED = {"stage1": ("gain_db", "f3db_lo_khz", "f3db_hi_khz", "vn_nv"),
            "stage2": ("gain_db", "f3db_lo_khz", "f3db_hi_khz", "vn_nv"),
            "loop1": ("fu_khz",), "loop2": ("fu_khz",)}


# an extracted sample costs about ten of the schematic's, so the extracted offsets run ten
# fixed-seed samples, against forty on the schematic
EXTRACTED_MISMATCH = 10


def run_extracted(config, corners=CORNERS, jobs=2):
    return run_all(config, {bench: FIGURES[bench] for bench in EXTRACTED},
                   {bench: SAMPLES[bench] for bench in EXTRACTED_SAMPLES}, corners, jobs, schematic=False,
                   samples=EXTRACTED_MISMATCH)


def compare(schematic, extracted, corners=CORNERS):
    """Rows of (bench, figure, corner, schematic, extracted, difference, within) for every figure
    of COMPARED; a gain is held within GAIN_DB and the rest within RATIO of the schematic's."""
    rows = []
    for bench, keys in COMPARED.items():
        for key in keys:
            for corner in corners:
                try:
                    before, after = schematic[bench][corner][key], extracted[bench][corner][key]
                except KeyError:
                    raise StagesError(f"{bench} {key} at {corner} is missing from a table") from None
                if not (math.isfinite(before) and math.isfinite(after)):
                    raise StagesError(f"{bench} {key} at {corner} is not a finite number")
                # rounded, so that a figure exactly on a limit counts as within it either way
                if key.startswith("gain"):
                    difference = after - before
                    within = round(abs(difference), 9) <= GAIN_DB
                else:
                    if before == 0:
                        raise StagesError(f"{bench} {key} at {corner} is zero on the schematic")
                    difference = after / before - 1
                    within = round(abs(difference), 9) <= RATIO
                rows.append((bench, key, corner, before, after, difference, within))
    return rows


def comparison_table(rows):
    lines = ["| bench | figure | corner | schematic | extracted | difference | within |", "|---|---|---|---|---|---|---|"]
    for bench, key, corner, before, after, difference, within in rows:
        shown = f"{difference:+.3f} dB" if key.startswith("gain") else f"{100 * difference:+.2f} %"
        lines.append(f"| {bench} | {key} | {corner} | {before:.4g} | {after:.4g} | {shown} | "
                     f"{'yes' if within else 'no'} |")
    return "\n".join(lines) + "\n"


def table(results, corners=CORNERS):
    lines = ["| bench | figure | " + " | ".join(corners) + " |", "|---|---|" + "---|" * len(corners)]
    for bench, by_corner in results.items():
        for key in next(iter(by_corner.values())):
            cells = " | ".join(f"{by_corner[corner][key]:.4g}" for corner in corners)
            lines.append(f"| {bench} | {key} | {cells} |")
    return "\n".join(lines) + "\n"


def generated(command):
    """The first line of a committed table: the command and the tree it ran on."""
    day = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")
    tree = ""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if head.returncode == 0:
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                                 capture_output=True, text=True).stdout.strip()
        tree = f" on commit {head.stdout.strip()}" + (" with uncommitted changes" if changed else "")
    return f"Generated by `{command}` on {day}{tree}; CI does not rerun it."


def write(results, out, name="table.md", command="alops stages"):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    path = out / name
    path.write_text(generated(command) + "\n\n" + table(results))
    return path


def bandpass_predicted(figures, c1, c2):
    """Peak gain, f0 and -3 dB edges of equation (4.25) on the simulated Gm of each OTA, with
    C1 and C2 in farads: H0 = gm1 / G2, w0^2 = gm2 G1 / (C1 C2), w0 / Q = G2 / C2."""
    for key in ("gm_in_us", "gm_fb_us", "gm_int_us", "gm_load_us"):
        if key not in figures:
            raise StagesError(f"the band-pass figures have no {key}")
    gm1, gm2 = figures["gm_in_us"] * 1e-6, figures["gm_fb_us"] * 1e-6
    g1, g2 = figures["gm_int_us"] * 1e-6, figures["gm_load_us"] * 1e-6
    omega = math.sqrt(gm2 * g1 / (c1 * c2))
    quality = omega * c2 / g2
    spread = math.sqrt(1 + 1 / (4 * quality ** 2))
    f0 = omega / (2 * math.pi) / 1e3
    return {"gain_db_u": 20 * math.log10(gm1 / g2), "f0_khz_u": f0,
            "f3db_lo_khz_u": f0 * (spread - 1 / (2 * quality)), "f3db_hi_khz_u": f0 * (spread + 1 / (2 * quality))}


def bandpass_misses(figures, c1, c2, tolerance=0.10):
    """The figures of the unloaded band-pass more than tolerance from (4.25); the peak gain is
    compared as a ratio."""
    misses = []
    for key, value in bandpass_predicted(figures, c1, c2).items():
        if key not in figures:
            raise StagesError(f"the band-pass figures have no {key}")
        simulated = figures[key]
        if key.startswith("gain"):
            ratio = 10 ** ((simulated - value) / 20)
        else:
            ratio = simulated / value
        if abs(ratio - 1) > tolerance:
            misses.append(f"{key}: simulated {simulated:.4g} against {value:.4g}")
    return misses


def with_predictions(results, c1, c2):
    """The band-pass figures at tt with (4.25) on their own Gm beside them, as pred_ figures; the
    other corners are left out, because C1 and C2 are the typical values."""
    for corner, figures in results.get("bandpass", {}).items():
        predicted = bandpass_predicted(figures, c1, c2) if corner == "tt" else {}
        figures.update({f"pred_{key}": predicted.get(key, math.nan) for key in
                        ("gain_db_u", "f0_khz_u", "f3db_lo_khz_u", "f3db_hi_khz_u")})
    return results


def read_table(text, wanted=COMPARED, corners=CORNERS):
    """{bench: {corner: {figure: value}}} of the wanted figures from a table that `alops stages`
    wrote; every wanted figure must be there once, at every corner, as a finite number."""
    found, columns = {}, None
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if cells[:2] == ["bench", "figure"]:
            missing = [corner for corner in corners if corner not in cells]
            if missing:
                raise StagesError(f"the stage table has no {', '.join(missing)} column")
            columns = {corner: cells.index(corner) for corner in corners}
            continue
        if len(cells) < 3 or set(cells[0]) <= {"-"}:
            continue
        if columns is None:
            raise StagesError("the stage table has no header line before its figures")
        bench, name = cells[0], cells[1]
        if name not in wanted.get(bench, ()):
            continue
        if name in found.get(bench, {}).get(corners[0], {}):
            raise StagesError(f"the stage table gives {bench} {name} twice")
        for corner, column in columns.items():
            value = cells[column] if column < len(cells) else ""
            number = float(value) if NUMBER.fullmatch(value) else math.nan
            if not math.isfinite(number):
                raise StagesError(f"the stage table gives {bench} {name} as {value!r} at {corner}")
            found.setdefault(bench, {}).setdefault(corner, {})[name] = number
    for bench, names in wanted.items():
        for name in names:
            if name not in found.get(bench, {}).get(corners[0], {}):
                raise StagesError(f"the stage table has no {bench} {name}")
    return found
