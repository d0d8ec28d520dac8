import json
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

from alops import kit

GENERATORS = Path(__file__).resolve().parent / "klayout"
NUMBER = re.compile(r"([+-]?(\d+(\.\d*)?|\.\d+)([eE][+-]?\d+)?)(u?)")


class ParamError(ValueError):
    """A parameter outside its allowed range: one line naming both."""

    def __init__(self, param, message):
        self.param = param
        super().__init__(f"{param}: {message}")


class BuildError(RuntimeError):
    pass


def number(param, value, allowed):
    """A length in um, as a number or a string such as '10' or '10u'."""
    if isinstance(value, bool):
        raise ParamError(param, f"{value!r} is not a number ({allowed})")
    match = NUMBER.fullmatch(value.strip()) if isinstance(value, str) else None
    if isinstance(value, (int, float)):
        result = float(value)
    elif match:
        result = float(match.group(1))
    else:
        raise ParamError(param, f"{value!r} is not a number ({allowed})")
    if not math.isfinite(result):
        raise ParamError(param, f"{value!r} is not a number ({allowed})")
    return result


def integer(param, value, allowed):
    if isinstance(value, bool):
        raise ParamError(param, f"{value!r} is not a whole number ({allowed})")
    if isinstance(value, int):
        return value
    if isinstance(value, str) and re.fullmatch(r"[+-]?\d+", value.strip()):
        return int(value)
    raise ParamError(param, f"{value!r} is not a whole number ({allowed})")


def choice(param, value, options):
    if value not in options:
        raise ParamError(param, f"{value!r} is not one of {', '.join(options)}")
    return value


def out_dir(value):
    """The output folder, made if missing; root passes os.access everywhere, so the folder is
    proved by writing a probe file, and folders made for a failed probe are removed again."""
    path = Path(value)
    made = []
    probe = path
    while not probe.exists() and probe.parent != probe:
        made.append(probe)
        probe = probe.parent
    try:
        path.mkdir(parents=True, exist_ok=True)
        with tempfile.TemporaryFile(dir=path):
            pass
    except OSError:
        for folder in made:
            try:
                folder.rmdir()
            except OSError:
                pass
        raise ParamError("out", f"{value} is not a writable folder") from None
    return path


def cell_name(value):
    if not isinstance(value, str) or not re.fullmatch(r"[A-Za-z][A-Za-z0-9_]*", value):
        raise ParamError("name", f"{value!r} is not a cell name (a letter, then letters, digits or _)")
    return value


def run_generator(script, params, outputs, out):
    """Run a KLayout generator in a scratch folder, then move its files into out.

    Nothing reaches out unless KLayout exits cleanly and writes every file of outputs.
    """
    tool = shutil.which("klayout")
    if tool is None:
        raise BuildError("klayout is not on PATH")
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(prefix=".alops-", dir=out) as scratch:
        scratch = Path(scratch)
        (scratch / "params.json").write_text(json.dumps(params, indent=1))
        # the kit's PCell library writes preprocessed modules to one fixed name in the temp
        # folder, so KLayout runs side by side clash unless each has its own
        env = dict(os.environ, KLAYOUT_PATH=str(kit.Kit().klayout_path), TMPDIR=str(scratch))
        # the generator imports alops.kit from this tree, never from an installed copy
        src = str(Path(__file__).resolve().parents[2])
        env["PYTHONPATH"] = os.pathsep.join(filter(None, [src, env.get("PYTHONPATH")]))
        command = [tool, "-zz", "-r", str(GENERATORS / script),
                   "-rd", f"params={scratch / 'params.json'}", "-rd", f"out={scratch}"]
        run = subprocess.run(command, env=env, capture_output=True, text=True)
        missing = [name for name in outputs if not (scratch / name).is_file()]
        if run.returncode != 0 or missing or "ERROR" in run.stdout + run.stderr:
            log = (run.stdout + run.stderr).strip().splitlines()[-15:]
            raise BuildError(f"{script} failed (exit {run.returncode}):\n" + "\n".join(log))
        for line in run.stdout.splitlines():
            if line.startswith("warning:"):
                print(f"{script}: {line}", file=sys.stderr)
        written = []
        for name in outputs:
            target = out / name
            os.replace(scratch / name, target)
            written.append(target)
    return written


def write_atomic(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    scratch = path.with_name(f".{path.name}.part")
    scratch.write_text(text)
    os.replace(scratch, path)
    return path


def read_toml(path, error):
    """The table of a TOML file; a file that cannot be read or parsed raises error with one line."""
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except OSError as failure:
        raise error(f"{path} cannot be read ({failure.strerror})") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as failure:
        raise error(f"{path} is not TOML ({failure})") from None
