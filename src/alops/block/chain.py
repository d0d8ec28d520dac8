"""Cross-checks of the whole rxchain against its parts: the chain's gain, noise and current at tt
against the stage figures of `alops stages`, and its 40-sample stage-2 offset against a Pelgrom
estimate from the loop OTA's device areas and the kit's threshold mismatch."""
import math
import re
import shutil
import subprocess
from pathlib import Path

from alops import kit
from alops.block.stages import NUMBER, StagesError, read_table

LOADS = ("0", "0.1p")
# the chain benches' figures, each printed once under each load
WANTED = {"supply": ("idd_ua",), "ac": ("gain_db",), "noise": ("vn_in_nv",), "offset": ("vos2_mv",)}
# the stage figures at tt that the checks use, by bench
STAGE_FIGURES = {"stage1": ("gain_db", "vn_nv", "idd_ua"), "stage2": ("gain_db", "idd_ua"),
                 "bandpass": ("gain_db_u", "gain_db_l", "idd_ua"), "bias": ("ibank_ua",)}
SAMPLES = 40
# the tolerances: dB, relative, relative, and a factor either way
GAIN_DB = 1.5
NOISE = 0.20
CURRENT = 0.05
OFFSET_FACTOR = 1.5
LOAD_LINE = re.compile(r"^load = (\S+)\s*$")
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)\s*$")


def by_load(text, wanted, what):
    """{load: {name: value}} from a chain bench's log, where each 'load = X' line starts the
    figures printed for that load; every load of LOADS must print each wanted figure once."""
    found, load = {}, None
    for line in text.splitlines():
        match = LOAD_LINE.match(line)
        if match:
            load = match.group(1)
            if load in found:
                raise StagesError(f"{what}: load {load} is printed twice")
            found[load] = {}
            continue
        match = FIGURE_LINE.match(line)
        if match and load is not None and match.group(1) in wanted:
            name, value = match.groups()
            if not NUMBER.fullmatch(value):
                raise StagesError(f"{what}: {name} under load {load} is {value!r}, not a number")
            if name in found[load]:
                raise StagesError(f"{what}: {name} is printed twice under load {load}")
            found[load][name] = float(value)
    for load in LOADS:
        for name in wanted:
            if name not in found.get(load, {}):
                raise StagesError(f"{what}: no {name} under load {load}")
    return {load: found[load] for load in LOADS}


def stage_table(text):
    """{bench: {figure: value at tt}} from the table that `alops stages` writes, its tt column
    found by the header."""
    found = read_table(text, STAGE_FIGURES, ("tt",))
    return {bench: by_corner["tt"] for bench, by_corner in found.items()}


def pelgrom_sigma_mv(sizes, loop="stage2.loop"):
    """Sigma in mV of a symmetric loop OTA's input offset, which the loop leaves at its stage's
    output: the input pair, the two PMOS mirrors and the NMOS mirror, each a pair with
    sqrt(2) A_VT / sqrt(W L). Every branch carries the same current in weak inversion, so each
    mirror's gm is taken equal to the pair's."""
    def pair(part, kind):
        w, l = sizes[f"{loop}.{part}.w"], sizes[f"{loop}.{part}.l"]
        if w <= 0 or l <= 0:
            raise StagesError(f"{loop}.{part} has no area")
        return math.sqrt(2) * kit.vt_mismatch(kind) / math.sqrt(w * l)

    parts = [pair("ota", "nmos"), pair("mirror_p", "pmos"), pair("mirror_p", "pmos"), pair("mirror_n", "nmos")]
    return 1e3 * math.sqrt(sum(part ** 2 for part in parts))


def sigma(values):
    if len(values) < 2:
        raise StagesError("a spread needs two samples or more")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def checks(chain, stage, offsets, estimate_mv):
    """The rows of the cross-check: (what, chain figure, its reference, the tolerance, met).

    chain: {bench: {load: {name: value}}} at tt; stage: stage_table(); offsets: vos2 of each
    sample (unloaded); estimate_mv: pelgrom_sigma_mv()."""
    rows = []
    for load, key in (("0", "gain_db_u"), ("0.1p", "gain_db_l")):
        parts = stage["stage1"]["gain_db"] + stage["stage2"]["gain_db"] + stage["bandpass"][key]
        gain = chain["ac"][load]["gain_db"]
        rows.append((f"gain at load {load} (dB), against the sum of the stage gains", gain, parts,
                     f"{GAIN_DB} dB", abs(gain - parts) <= GAIN_DB))
    noise = chain["noise"]["0"]["vn_in_nv"]
    rows.append(("input noise (nV/rtHz), against stage 1's", noise, stage["stage1"]["vn_nv"],
                 f"{NOISE:.0%}", abs(noise / stage["stage1"]["vn_nv"] - 1) <= NOISE))
    parts = stage["stage1"]["idd_ua"] + stage["stage2"]["idd_ua"] + stage["bandpass"]["idd_ua"] + stage["bias"]["ibank_ua"]
    current = chain["supply"]["0"]["idd_ua"]
    rows.append(("supply current (uA), against the stages and the bias bank", current, parts,
                 f"{CURRENT:.0%}", abs(current / parts - 1) <= CURRENT))
    spread = sigma(offsets)
    rows.append((f"stage-2 offset sigma over {len(offsets)} samples (mV), against Pelgrom", spread, estimate_mv,
                 f"factor {OFFSET_FACTOR}", 1 / OFFSET_FACTOR <= spread / estimate_mv <= OFFSET_FACTOR))
    return rows


def table(rows):
    lines = ["| check | chain | reference | tolerance | met |", "|---|---|---|---|---|"]
    for what, value, reference, tolerance, met in rows:
        lines.append(f"| {what} | {value:.4g} | {reference:.4g} | {tolerance} | {'yes' if met else 'MISS'} |")
    return "\n".join(lines) + "\n"


def simulate(config, benches, out, samples, jobs):
    tool = shutil.which("signoff")
    if tool is None:
        raise StagesError("signoff is not on PATH")
    command = [tool, "sim", str(config), *benches, "--schematic", "--corner", "tt", "--samples", str(samples),
               "--out", str(out), "-j", str(jobs)]
    run = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if run.returncode != 0:
        raise StagesError(f"signoff sim {' '.join(benches)} failed: {(run.stdout + run.stderr).strip()[-400:]}")


def log_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise StagesError(f"{path} cannot be read ({error.strerror})") from None


def run(config, stage_path, sizes, out, jobs=2):
    """Runs the chain benches at tt (the offset bench over SAMPLES samples) and returns the
    rows of checks() against the stage table at stage_path."""
    out = Path(out)
    stage = stage_table(log_text(stage_path))
    simulate(config, ["supply", "ac", "noise"], out / "nominal", 0, jobs)
    chain = {bench: by_load(log_text(out / "nominal" / "spec" / bench / "tt" / "run.log"), WANTED[bench],
                            f"{bench} at tt") for bench in ("supply", "ac", "noise")}
    simulate(config, ["offset"], out / "offset", SAMPLES, jobs)
    logs = sorted((out / "offset" / "spec" / "offset").glob("tt_sample_*/run.log"))
    if len(logs) != SAMPLES:
        raise StagesError(f"the offset bench left {len(logs)} sample logs, not {SAMPLES}")
    offsets = [by_load(log_text(log), WANTED["offset"], str(log))["0"]["vos2_mv"] for log in logs]
    return checks(chain, stage, offsets, pelgrom_sigma_mv(sizes))
