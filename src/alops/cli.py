import sys
import tomllib
from pathlib import Path

import click

from alops import kit
from alops.prim.common import BuildError, ParamError
from alops.prim.pair import Pair

EXAMPLES = Path("design/prim/examples.toml")
PRIMITIVES = {"pair": Pair}


def fail(message, status=2):
    click.echo(f"alops: {message}", err=True)
    sys.exit(status)


def build(primitive):
    try:
        paths = primitive.build()
    except (BuildError, kit.KitError, OSError) as error:
        click.echo(f"alops: {error}", err=True)
        sys.exit(1)
    for path in paths:
        click.echo(str(path))


@click.group()
def main():
    """Analog layout on IHP SG13G2."""


@main.group()
def prim():
    """Draw one primitive: its GDS and its netlist."""


@prim.command()
@click.option("--kind", default="nmos", show_default=True, help="nmos, pmos or stacked (the double pair)")
@click.option("--w", default="2", show_default=True, help="W per finger in um")
@click.option("--l", default="1", show_default=True, help="L in um")
@click.option("--fingers", default="2", show_default=True, help="fingers per device")
@click.option("--centroid", default="ABBA", show_default=True, help="ABBA or ABAB")
@click.option("--dummies", default="1", show_default=True, help="dummy fingers at each row end")
@click.option("--name", default="pair", show_default=True, help="cell name and file stem")
@click.option("--out", default="build/prim", show_default=True, help="folder for the GDS and netlist")
def pair(kind, w, l, fingers, centroid, dummies, name, out):
    """A matched pair of HV transistors in a common-centroid row."""
    try:
        primitive = Pair(kind=kind, w=w, l=l, fingers=fingers, centroid=centroid, dummies=dummies,
                         name=name, out=out)
    except ParamError as error:
        fail(f"--{error}")
    except kit.KitError as error:
        fail(error, status=1)
    build(primitive)


@main.group(name="build")
def build_group():
    """Rebuild cells from source."""


@build_group.command(name="prims")
@click.option("--examples", default=str(EXAMPLES), show_default=True, help="the example cells file")
@click.option("--out", default="build/prim", show_default=True)
def build_prims(examples, out):
    """Every example cell of the primitives."""
    try:
        table = tomllib.loads(Path(examples).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        fail(f"--examples: {examples} cannot be read ({error})")
    cells = []
    for name, params in table.items():
        params = dict(params)
        kind = params.pop("primitive", None)
        if kind not in PRIMITIVES:
            fail(f"--examples: {name} names no known primitive ({', '.join(PRIMITIVES)})")
        try:
            cells.append(PRIMITIVES[kind](name=name, out=out, **params))
        except ParamError as error:
            fail(f"--examples: {name}: {error}")
        except kit.KitError as error:
            fail(error, status=1)
        except TypeError as error:
            fail(f"--examples: {name}: {error}")
    for cell in cells:
        build(cell)


if __name__ == "__main__":
    main()
