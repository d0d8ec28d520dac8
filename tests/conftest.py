import os
import subprocess
import sys
from pathlib import Path

import pytest

SRC = Path(__file__).resolve().parents[1] / "src"


@pytest.fixture(scope="session")
def alops():
    """Run the alops command as the Makefile does, from this tree's src."""
    env = dict(os.environ, PYTHONPATH=str(SRC))

    def run(*args):
        return subprocess.run([sys.executable, "-m", "alops", *map(str, args)],
                              env=env, capture_output=True, text=True)

    return run


@pytest.fixture(scope="session")
def alops_bare():
    """The alops command with some variables changed; None removes one."""

    def run(*args, env):
        merged = dict(os.environ, PYTHONPATH=str(SRC))
        for key, value in env.items():
            if value is None:
                merged.pop(key, None)
            else:
                merged[key] = value
        return subprocess.run([sys.executable, "-m", "alops", *map(str, args)],
                              env=merged, capture_output=True, text=True)

    return run


@pytest.fixture(scope="session")
def drawn_stages(tmp_path_factory):
    """`alops build rxchain` of this tree into a folder of its own, drawn once for the session:
    the finished run and the folder of the layouts."""
    folder = tmp_path_factory.mktemp("rxchain")
    root = SRC.parent
    run = subprocess.run([sys.executable, "-m", "alops", "build", "rxchain", "--out", str(folder / "netlists"),
                          "--layout", str(folder / "layout")], cwd=root, capture_output=True, text=True,
                         env=dict(os.environ, PYTHONPATH=str(SRC)))
    return run, folder / "layout"


def drawn_taps(path):
    """Area in nm2 and perimeter in nm of the activ of every ptap1 and ntap1 placed in the
    top cell, read back from the GDS."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(path))
    assert layout.dbu == 0.001
    activ = layout.layer(1, 0)
    found = {"ptap1": [], "ntap1": []}
    for instance in layout.top_cell().each_inst():
        tap = instance.cell.basic_name()
        if tap in found:
            region = db.Region(instance.cell.begin_shapes_rec(activ)).merged()
            found[tap] += [(region.area(), region.perimeter())] * instance.size()
    return {tap: sorted(values) for tap, values in found.items()}


def written_taps(path):
    """The A= and P= tokens of every ptap1 and ntap1 line of a netlist."""
    found = {"ptap1": [], "ntap1": []}
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if fields and fields[0].startswith("R") and len(fields) > 3 and fields[3] in found:
            area, = [token for token in fields if token.startswith("A=")]
            perimeter, = [token for token in fields if token.startswith("P=")]
            found[fields[3]].append((area, perimeter))
    return {tap: sorted(values) for tap, values in found.items()}
