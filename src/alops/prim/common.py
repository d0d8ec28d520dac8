import ast
import hashlib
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


def within(param, value, low, high, unit="", grid=False, per=""):
    """value, already read as a number, inside low to high (on the kit's grid if asked), or one
    line naming the parameter and its range. unit is ' um' for lengths, per words such as
    'per row end'."""
    on_grid = kit.on_grid(value) if grid else True
    if low <= value <= high and on_grid:
        return value
    where = f" on the {kit.grid():g} um grid" if grid else ""
    per = f" {per}" if per else ""
    raise ParamError(param, f"{value:g}{unit} is outside {low:g} to {high:g}{unit}{per}{where}")


def length(param, value, low, high, what="", grid=True):
    """A length in um from low to high, on the grid unless told otherwise."""
    words = f"{what} " if what else ""
    return within(param, number(param, value, f"{words}{low:g} to {high:g} um"), low, high, " um", grid, what)


def count(param, value, low, high, what=""):
    """A whole number from low to high."""
    words = f" {what}" if what else ""
    return within(param, integer(param, value, f"{low} to {high}{words}"), low, high, per=what)


def out_dir(value):
    """The output folder, which must be one or lie below a writable one. Nothing is made here,
    so that a parameter refused later leaves no empty folder; the generators make it. Root passes
    os.access everywhere, so the nearest folder that exists is proved by a probe file."""
    path = Path(value)
    probe = path
    while not probe.exists() and probe.parent != probe:
        probe = probe.parent
    if not probe.is_dir():
        raise ParamError("out", f"{value} is not a writable folder ({probe} is a file)")
    try:
        with tempfile.TemporaryFile(dir=probe):
            pass
    except OSError:
        raise ParamError("out", f"{value} is not a writable folder") from None
    return path


def cell_name(value):
    if not isinstance(value, str) or not re.fullmatch(r"[A-Za-z][A-Za-z0-9_]*", value):
        raise ParamError("name", f"{value!r} is not a cell name (a letter, then letters, digits or _)")
    return value


def sources(script):
    """The generator script and every module of this tree that it imports, at any depth."""
    src = GENERATORS.parents[2]
    found, waiting = set(), [GENERATORS / script]
    while waiting:
        path = waiting.pop()
        if path in found:
            continue
        found.add(path)
        for node in ast.walk(ast.parse(path.read_text())):
            if isinstance(node, ast.Import):
                names = [alias.name for alias in node.names]
            elif isinstance(node, ast.ImportFrom) and node.module:
                names = [node.module] + [f"{node.module}.{alias.name}" for alias in node.names]
            else:
                continue
            for name in names:
                for place in (GENERATORS / f"{name}.py", src / f"{name.replace('.', '/')}.py"):
                    if place.is_file():
                        waiting.append(place)
    return sorted(found)


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def drawing_key(script, params, outputs, tool):
    """What a drawing depends on: the generator's code, its parameters, the GDS files that they
    name (the parts of a stage, the cell in a ring), the outputs asked and the kit's path."""
    key = hashlib.sha256()
    for path in sources(script):
        key.update(f"{path.relative_to(GENERATORS.parents[2])}\n".encode())
        key.update(path.read_bytes())
    key.update(json.dumps([params, outputs, tool, str(kit.Kit().klayout_path)], sort_keys=True).encode())

    def named(value):
        if isinstance(value, dict):
            for item in value.values():
                yield from named(item)
        elif isinstance(value, list):
            for item in value:
                yield from named(item)
        elif isinstance(value, str) and value.endswith(".gds"):
            yield value

    for name in named(params):
        key.update(f"{name} {digest(name) if Path(name).is_file() else 'missing'}\n".encode())
    return key.hexdigest()


def drawn_before(key, outputs, out):
    """True when out holds every output as the drawing of this key left it. The stamp beside the
    first output keeps the key and each output's digest, so an output changed since is redrawn."""
    stamp = out / f"{outputs[0]}.key"
    try:
        lines = stamp.read_text().split()
    except (OSError, UnicodeDecodeError):
        return False
    if not lines or lines[0] != key or len(lines) != 1 + len(outputs):
        return False
    return all((out / name).is_file() and digest(out / name) == value for name, value in zip(outputs, lines[1:]))


def run_generator(script, params, outputs, out):
    """Run a KLayout generator in a scratch folder, then move its files into out.

    Nothing reaches out unless KLayout exits cleanly and writes every file of outputs. A drawing
    whose code, parameters and input cells are those of the files already in out is not redone.
    """
    tool = shutil.which("klayout")
    if tool is None:
        raise BuildError("klayout is not on PATH")
    out = Path(out)
    key = drawing_key(script, params, outputs, tool)
    if drawn_before(key, outputs, out):
        return [out / name for name in outputs]
    out.mkdir(parents=True, exist_ok=True)
    stamp = out / f"{outputs[0]}.key"
    stamp.unlink(missing_ok=True)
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
    write_atomic(stamp, " ".join([key, *(digest(path) for path in written)]) + "\n")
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
