import argparse
import math
import re
import sys
from pathlib import Path

from alops import kit
from alops.size import stagecheck

FIGURE = re.compile(r"^(\w+) = (\S*)\s*$", re.MULTILINE)
# lines that name the case of the figures after them
LABELS = ("load",)
FALLBACK = "Note: Transient op started"


def deck(bench, cells, process, res, cap, temp, vdd):
    """The bench with the kit's corner sections, the temperature and the cells in place of signoff's."""
    models = kit.Kit().models
    lines = Path(bench).read_text().replace("{vdd}", f"{vdd:g}").splitlines()
    inserted = [f".lib {models}/cornerMOShv.lib mos_{process}", f".lib {models}/cornerRES.lib res_{res}",
                f".lib {models}/cornerCAP.lib cap_{cap}", f".temp {temp:g}",
                *(f".include {Path(cell).resolve()}" for cell in cells)]
    return "\n".join([lines[0], *inserted, *lines[1:]]) + "\n"


def figures_of(text, bench):
    """Each figure printed as 'name = number', named NAME[load=X] after a line 'load = X'."""
    figures, label = {}, ""
    for name, value in FIGURE.findall(text):
        if name in LABELS:
            label = f"[{name}={value}]"
            continue
        key = name + label
        if key in figures:
            raise RuntimeError(f"{bench}: {key} is printed twice")
        try:
            figures[key] = float(value)
        except ValueError:
            figures[key] = math.nan
        if not math.isfinite(figures[key]):
            raise RuntimeError(f"{bench}: {key} is {value!r}, not a number")
    if not figures:
        raise RuntimeError(f"{bench}: ngspice printed no figure")
    return figures


def run(bench, cells, process, res, cap, temp, vdd, folder):
    """The figures that one batch ngspice run of the bench prints, and fallback = 1 where an
    operating point came only from the transient fallback; any error or a figure that is no
    number fails."""
    returncode, stdout, stderr = stagecheck.batch(deck(bench, cells, process, res, cap, temp, vdd), folder, "bench")
    text = stdout + stderr
    errors = [line for line in text.splitlines() if line.lower().startswith("error")]
    if returncode != 0 or errors:
        raise RuntimeError(f"{bench}: ngspice failed (exit {returncode}): {(errors or ['no error line'])[0]}")
    figures = figures_of(stdout, bench)
    figures["fallback"] = float(FALLBACK in text)
    return figures


def main():
    parser = argparse.ArgumentParser(description="a bench at a crossing of corners that signoff sim cannot set")
    parser.add_argument("bench")
    parser.add_argument("--cell", action="append", required=True, help="a cell netlist; repeat for more")
    parser.add_argument("--process", choices=("tt", "ss", "ff"), required=True)
    parser.add_argument("--res", choices=("typ", "bcs", "wcs"), required=True)
    parser.add_argument("--cap", choices=("typ", "bcs", "wcs"), default=None, help="default: as --res")
    parser.add_argument("--temp", type=float, required=True)
    parser.add_argument("--vdd", type=float, default=3.0)
    parser.add_argument("--out", default="build/crossing")
    args = parser.parse_args()
    name = f"{args.process}_{args.res}_{args.temp:g}_{args.vdd:g}v"
    try:
        figures = run(args.bench, args.cell, args.process, args.res, args.cap or args.res, args.temp, args.vdd,
                      Path(args.out) / f"{Path(args.bench).stem}_{name}")
    except (RuntimeError, OSError, kit.KitError) as error:
        print(f"crossing: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"{Path(args.bench).stem} {name}: " + ", ".join(f"{key}={value:.5g}" for key, value in figures.items()))


if __name__ == "__main__":
    main()
