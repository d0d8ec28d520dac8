import os
import subprocess
import sys

from alops import kit
from conftest import SRC


def test_generator_keeps_its_own_temp_folder(tmp_path):
    # the kit's PCell library writes its preprocessed modules under one fixed name in the temp
    # folder, and KLayout runs side by side clashed there; a folder in the way of every such
    # name fails any run that still writes to the shared temp folder
    shared = tmp_path / "shared"
    shared.mkdir()
    modules = kit.Kit().klayout_path / "python" / "sg13g2_pycell_lib" / "ihp"
    names = [path.stem for path in modules.glob("*_code.py")]
    assert names
    for name in names:
        (shared / f"{name}_pre.py").mkdir()
    env = dict(os.environ, PYTHONPATH=str(SRC), TMPDIR=str(shared))
    run = subprocess.run([sys.executable, "-m", "alops", "prim", "pair", "--kind", "stacked",
                          "--out", str(tmp_path / "out")], env=env, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert (tmp_path / "out" / "pair.gds").stat().st_size > 0



def test_readme_python_calls(tmp_path):
    # in a fresh interpreter; the ring draws its pair first
    env = dict(os.environ, PYTHONPATH=str(SRC))
    case = SRC.parent / "tests" / "cases" / "readme_calls.py"
    run = subprocess.run([sys.executable, str(case), str(tmp_path)], env=env, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert run.stdout == "ring.gds pair.spice\n"
