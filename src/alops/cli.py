import os
import shutil
import sys
import tempfile
import tomllib
from pathlib import Path

import click

from alops import kit
from alops.prim import common, kitlvs, selfcheck
from alops.prim.common import BuildError, ParamError
from alops.prim.caparray import PLANS as CAPARRAY_PLANS, CapArray
from alops.prim.mirror import PLANS as MIRROR_PLANS, Mirror
from alops.prim.pair import PLANS, Pair, recorded_dummies
from alops.prim.resarray import PLANS as RESARRAY_PLANS, ResArray
from alops.prim.ring import Ring, recorded_ring

EXAMPLES = Path("design/prim/examples.toml")
PRIMITIVES = {"pair": Pair, "mirror": Mirror, "ring": Ring, "caparray": CapArray, "resarray": ResArray}


def fail(message, status=2):
    click.echo(f"alops: {message}", err=True)
    sys.exit(status)


def build(primitive, quiet=False):
    try:
        paths = primitive.build()
    except (BuildError, kit.KitError, OSError) as error:
        click.echo(f"alops: {error}", err=True)
        sys.exit(1)
    if not quiet:
        for path in paths:
            click.echo(str(path))


def report(result, cell=None, verbose=False):
    """Print a self-check; True when it passed."""
    for line in result.lines(cell):
        click.echo(line)
    if verbose:
        for item in result.items:
            figure = "" if item.figure is None else f" {item.figure:g}"
            click.echo(f"  {item.name}: {'pass' if item.ok else 'fail'}{figure}")
    return result.ok


def all_plans():
    return [PLANS["stacked"], PLANS["nmos"], *MIRROR_PLANS, *CAPARRAY_PLANS, *RESARRAY_PLANS]


def self_check(primitive):
    try:
        result = primitive.check(all_plans()) if isinstance(primitive, Ring) else primitive.check()
        return report(result, primitive.name)
    except (BuildError, kit.KitError, OSError) as error:
        click.echo(f"alops: {error}", err=True)
        sys.exit(1)


def draw_and_check(make):
    """Make a primitive from its options, write it and self-check it."""
    try:
        primitive = make()
    except ParamError as error:
        fail(f"--{error}")
    except kit.KitError as error:
        fail(error, status=1)
    build(primitive)
    if not self_check(primitive):
        sys.exit(1)


def usage_line(error):
    """One line for a command line that click cannot parse, with the option's own help, which
    gives its range."""
    context = error.ctx
    where = f"see {context.command_path} --help" if context else "see alops --help"
    param = getattr(error, "param", None)
    if isinstance(error, click.MissingParameter) and param is not None:
        if isinstance(param, click.Option):
            return f"{param.opts[-1]}: missing ({param.help}); {where}"
        return f"{param.human_readable_name} missing; {where}"
    if isinstance(error, click.BadOptionUsage) and context is not None and error.message.endswith("argument."):
        for option in context.command.params:
            if error.option_name in getattr(option, "opts", ()):
                return f"{error.option_name}: needs a value ({option.help})"
    return f"{' '.join(error.format_message().split())}; {where}"


class Parsed:
    def parse_args(self, ctx, args):
        # click's parser raises some errors without the context that names the option's help
        try:
            return super().parse_args(ctx, args)
        except click.UsageError as error:
            error.ctx = error.ctx or ctx
            raise


class Command(Parsed, click.Command):
    pass


class Commands(Parsed, click.Group):
    """The alops group: a command line that cannot be parsed stops with one line and status 2."""

    command_class = Command
    group_class = type

    def main(self, *args, **kwargs):
        kwargs["standalone_mode"] = False
        try:
            status = super().main(*args, **kwargs)
        except click.UsageError as error:
            fail(usage_line(error))
        except click.Abort:
            fail("stopped", status=1)
        except click.ClickException as error:
            fail(" ".join(error.format_message().split()), status=error.exit_code)
        sys.exit(status if isinstance(status, int) else 0)


@click.group(cls=Commands)
def main():
    """Analog layout on IHP SG13G2."""


@main.group()
def prim():
    """Draw one primitive: its GDS and its netlist."""


@prim.command()
@click.option("--kind", default="nmos", show_default=True, help="nmos, pmos or stacked (the double pair)")
@click.option("--w", default="2", show_default=True,
              help="W per finger in um, 0.30 to 10 um on the 0.005 um grid")
@click.option("--l", default="1", show_default=True,
              help="L in um, 0.45 to 10 um for the NMOS and 0.40 to 10 um for the PMOS")
@click.option("--fingers", default="2", show_default=True, help="fingers per device, even, 2 to 50")
@click.option("--centroid", default="ABBA", show_default=True, help="ABBA or ABAB")
@click.option("--dummies", default="1", show_default=True, help="dummy fingers at each row end, 0 to 10")
@click.option("--wp", default=None, help="W per finger of the PMOS rows of a stacked pair, 0.30 to 10 um "
                                         "(default: --w)")
@click.option("--gap", default=None, help="space in um between the NMOS and PMOS rows of a stacked pair, "
                                          "1.5 to 20 um (default 1.5)")
@click.option("--name", default="pair", show_default=True, help="cell name and file stem")
@click.option("--out", default="build/prim", show_default=True, help="folder for the GDS and netlist")
def pair(kind, w, l, fingers, centroid, dummies, wp, gap, name, out):
    """A matched pair of HV transistors in a common-centroid row."""
    draw_and_check(lambda: Pair(kind=kind, w=w, l=l, fingers=fingers, centroid=centroid, dummies=dummies,
                                wp=wp, gap=gap, name=name, out=out))


@prim.command()
@click.option("--ratio", default="1:2", show_default=True,
              help="unit counts, the reference first, such as 1:4 or 1:4:2")
@click.option("--kind", default="nmos", show_default=True, help="nmos or pmos")
@click.option("--w", default="2", show_default=True, help="W of a unit in um, 0.30 to 10 um")
@click.option("--l", default="1", show_default=True,
              help="L of a unit in um, 0.45 to 10 um for the NMOS and 0.40 to 10 um for the PMOS")
@click.option("--dummies", default="1", show_default=True, help="dummy units at each row end, 0 to 10")
@click.option("--name", default="mirror", show_default=True, help="cell name and file stem")
@click.option("--out", default="build/prim", show_default=True, help="folder for the GDS and netlist")
def mirror(ratio, kind, w, l, dummies, name, out):
    """A current mirror of HV transistors in one common-centroid row."""
    draw_and_check(lambda: Mirror(ratio=ratio, kind=kind, w=w, l=l, dummies=dummies, name=name, out=out))


@prim.command()
@click.option("--type", "ring_type", default="psub", show_default=True,
              help="psub (a ptap ring) or nwell (an ntap ring in NWell)")
@click.option("--around", required=True, help="the GDS file of a cell drawn, with its netlist beside it")
@click.option("--name", default="ring", show_default=True, help="cell name and file stem")
@click.option("--out", default="build/prim", show_default=True, help="folder for the GDS and netlist")
def ring(ring_type, around, name, out):
    """A guard ring around a cell already drawn, taking over its substrate or well port."""
    draw_and_check(lambda: Ring(type=ring_type, around=around, name=name, out=out))


@prim.command()
@click.option("--c", default="5p", show_default=True,
              help="capacitance of PLUS, such as 5p or 250f, a whole number of units, at most 400 units")
@click.option("--unit", default="0.25p", show_default=True,
              help="capacitance of one unit, a square side of 2.4 to 75 um (6.18 um with --c2)")
@click.option("--centroid", is_flag=True, help="place every capacitor about the array's centre")
@click.option("--c2", default=None, help="a second capacitor PLUS2 from the same units")
@click.option("--name", default="caparray", show_default=True, help="cell name and file stem")
@click.option("--out", default="build/prim", show_default=True, help="folder for the GDS and netlist")
def caparray(c, unit, centroid, c2, name, out):
    """An array of equal MIM units in a ring of dummies, with one or two capacitors."""
    draw_and_check(lambda: CapArray(c=c, unit=unit, centroid=centroid, c2=c2, name=name, out=out))


@prim.command()
@click.option("--r", "resistance", default="1.05M", show_default=True,
              help="resistance of each string, such as 1.05M, 1.05meg, 50k or 50000, from two segments "
                   "of the shortest body, at most 400 segments in the row")
@click.option("--count", default="2", show_default=True, help="strings, 1 to 8")
@click.option("--w", default="0.5", show_default=True, help="width of the rppd body in um, 0.5 to 10 um")
@click.option("--segment", default="45", show_default=True, help="longest segment body in um, 0.5 to 200 um")
@click.option("--dummies", default="1", show_default=True, help="dummy segments at each row end, 0 to 10")
@click.option("--name", default="resarray", show_default=True, help="cell name and file stem")
@click.option("--out", default="build/prim", show_default=True, help="folder for the GDS and netlist")
def resarray(resistance, count, w, segment, dummies, name, out):
    """Equal rppd strings of straight segments in one row on a common centroid."""
    draw_and_check(lambda: ResArray(r=resistance, count=count, w=w, segment=segment, dummies=dummies,
                                    name=name, out=out))


@main.command()
@click.argument("layouts", nargs=-1, required=True)
@click.option("--dummies", default=None, help="dummy fingers asked at each row end "
                                             "(default: as the netlist beside each GDS records)")
@click.option("-v", "--verbose", is_flag=True, help="print every item with its figure")
def check(layouts, dummies, verbose):
    """Self-check GDS files already written: gate centroids, dummies and contacts."""
    if dummies is not None:
        try:
            dummies = common.integer("dummies", dummies, "a whole number from 0")
        except ParamError as error:
            fail(f"--{error}")
        if dummies < 0:
            fail(f"--dummies: {dummies} is below 0")
    plans = all_plans()
    passed = True
    for layout in layouts:
        try:
            selfcheck.present(layout)
            requested = recorded_dummies(layout) if dummies is None else dummies
            result = selfcheck.check(layout, plans, requested, ring=recorded_ring(layout))
        except selfcheck.InputError as error:
            result = selfcheck.Report(Path(layout), [selfcheck.Item("input", False, None, str(error))])
        except kit.KitError as error:
            fail(error, status=1)
        passed = report(result, verbose=verbose) and passed
    if not passed:
        sys.exit(1)


@main.group(name="build")
def build_group():
    """Rebuild cells from source."""


@build_group.command(name="prims")
@click.option("--examples", default=str(EXAMPLES), show_default=True, help="the example cells file")
@click.option("--out", default="build/prim", show_default=True)
@click.option("--check", "checked", is_flag=True, help="self-check each cell after drawing it, "
                                                      "printing one line a cell")
def build_prims(examples, out, checked):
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
        if kind == "ring":
            # a ring goes around an example cell of the table above it
            drawn = {cell.name: cell for cell in cells}
            if params.get("around") not in drawn:
                fail(f"--examples: {name}: around must name an example cell above it, "
                     f"not {params.get('around')!r}")
            params["around"] = drawn[params["around"]]
        try:
            cells.append(PRIMITIVES[kind](name=name, out=out, **params))
        except ParamError as error:
            fail(f"--examples: {name}: {error}")
        except kit.KitError as error:
            fail(error, status=1)
        except TypeError as error:
            fail(f"--examples: {name}: {error}")
    passed = True
    for cell in cells:
        build(cell, quiet=checked)
        if checked:
            passed = self_check(cell) and passed
    if not passed:
        sys.exit(1)


def job_count(value):
    try:
        jobs = common.integer("jobs", value, "a whole number from 1")
        if jobs < 1:
            raise ParamError("jobs", f"{jobs} is below 1")
    except ParamError as error:
        fail(f"--{error}")
    return jobs


@build_group.command(name="rxchain")
@click.option("--topology", default="design/rxchain/topology", show_default=True, help="folder of NAME.sp files")
@click.option("--sizes", default="design/rxchain/sizes.toml", show_default=True)
@click.option("--out", default="design/rxchain", show_default=True, help="folder for NAME.spice")
@click.option("--floorplan", default="design/rxchain/floorplan.toml", show_default=True,
              help="the placement and tracks of the cells drawn")
@click.option("--layout", "layout_out", default="build/rxchain", show_default=True,
              help="folder for the drawn cells (CELL.gds) and their parts")
@click.option("--netlists-only", is_flag=True, help="write the netlists and draw nothing")
@click.option("--as-drawn", is_flag=True, help="write each drawn cell with the fingers and resistor segments "
                                               "of its layout")
def build_rxchain(topology, sizes, out, floorplan, layout_out, netlists_only, as_drawn):
    """The subcircuits of rxchain from their topology files and the sizes, and the layout of
    every cell that the floorplan draws."""
    from alops.block import layout, writer

    parts_out = Path(layout_out) / "parts"
    try:
        paths = writer.write_all(topology, sizes, out, "alops build rxchain", floorplan if as_drawn else None,
                                 parts_out)
        if not netlists_only:
            texts = writer.render(topology, sizes, "alops build rxchain")
            paths += layout.draw_all(texts, floorplan, common.out_dir(layout_out), parts_out)
    except (writer.BlockError, layout.LayoutError, ParamError) as error:
        fail(error)
    except (kit.KitError, common.BuildError) as error:
        fail(error, status=1)
    for path in paths:
        click.echo(str(path))


@main.command(name="stages")
@click.option("--config", default="signoff/rxchain.toml", show_default=True, help="the signoff configuration")
@click.option("--jobs", default="2", show_default=True, help="benches run at once")
@click.option("--out", default="doc/stages", show_default=True, help="folder of the committed tables")
@click.option("--extracted", is_flag=True, help="run the stage and loop benches on the extracted stages and "
                                                "compare them with the schematic's table.md in --out")
def stages_command(config, jobs, out, extracted):
    """Every stage and bias bench on the schematic at tt, ss_hot and ff_cold, as one table."""
    from alops.block import stages

    jobs = job_count(jobs)
    from alops.block import writer

    if extracted:
        try:
            schematic = stages.read_table((Path(out) / "table.md").read_text())
            results = stages.run_extracted(config, jobs=jobs)
            rows = stages.compare(schematic, results)
        except OSError as error:
            fail(f"{Path(out) / 'table.md'} cannot be read ({error.strerror}); run alops stages first", status=1)
        except stages.StagesError as error:
            fail(error, status=1)
        click.echo(stages.table(results), nl=False)
        click.echo(str(stages.write(results, out, "extracted.md", "alops stages --extracted")))
        text = stages.comparison_table(rows)
        path = Path(out) / "compare.md"
        path.write_text(stages.generated("alops stages --extracted") + "\n\n" + text)
        click.echo(text, nl=False)
        click.echo(str(path))
        return
    try:
        results = stages.run_all(config, jobs=jobs)
        sizes = writer.read_sizes("design/rxchain/sizes.toml")
        stages.with_predictions(results, sizes["bandpass.c1.c_pf"] * 1e-12, sizes["bandpass.c2.c_pf"] * 1e-12)
    except (stages.StagesError, writer.BlockError, KeyError) as error:
        fail(error, status=1)
    click.echo(stages.table(results), nl=False)
    click.echo(str(stages.write(results, out)))


@main.command(name="chain")
@click.option("--config", default="signoff/rxchain.toml", show_default=True, help="the signoff configuration")
@click.option("--stages", "stage_path", default="doc/stages/table.md", show_default=True,
              help="the table that alops stages wrote")
@click.option("--jobs", default="2", show_default=True, help="cores for signoff sim")
@click.option("--out", default="build/chain", show_default=True, help="folder of the runs")
@click.option("--table", "table_path", default="doc/stages/chain.md", show_default=True,
              help="the committed table of the checks")
def chain_command(config, stage_path, jobs, out, table_path):
    """The rxchain at tt against its stages: gain, noise, current and the 40-sample offset."""
    from alops.block import chain, stages, writer

    try:
        sizes = writer.read_sizes("design/rxchain/sizes.toml")
        rows = chain.run(config, stage_path, sizes, out, job_count(jobs))
    except (stages.StagesError, writer.BlockError, KeyError) as error:
        fail(error, status=1)
    text = chain.table(rows)
    path = common.write_atomic(table_path, stages.generated("alops chain") + "\n\n" + text)
    click.echo(text, nl=False)
    click.echo(str(path))


@main.command(name="rows")
@click.option("--values", "values_path", default="build/signoff/rxchain/spec/values.csv", show_default=True,
              help="the values that a signoff run left")
@click.option("--limits", "limits_path", default="signoff/rxchain.limits.toml", show_default=True)
@click.option("--out", default="doc/rxchain_rows.rst", show_default=True)
@click.option("--run", required=True, help="words naming the run, for the first line")
def rows_command(values_path, limits_path, out, run):
    """Every row of the specification at each corner with its margin, as a table for the docs."""
    from alops.block import rows

    try:
        click.echo(str(rows.write(values_path, limits_path, out, run)))
    except rows.RowsError as error:
        fail(error, status=1)


@main.command(name="picture")
@click.argument("gds")
@click.option("--out", default=None, help="the PNG written (default: the GDS with .png)")
@click.option("--cell", default=None, help="the cell drawn (default: the one top cell)")
def picture_command(gds, out, cell):
    """A PNG of a cell: wells, activ, poly, rppd bodies, Metal1 to Metal4, MIM and TopMetal1."""
    from alops.block import views

    try:
        click.echo(str(views.picture(gds, out or Path(gds).with_suffix(".png"), cell)))
    except (views.ViewError, kit.KitError, OSError) as error:
        fail(views.first_line(error), status=1)


@main.command(name="netcap")
@click.argument("netlist")
@click.argument("nets", nargs=-1)
@click.option("--ground", default="VSS", show_default=True, help="the ground net")
@click.option("--supply", default="VDD", show_default=True, help="the supply net")
def netcap_command(netlist, nets, ground, supply):
    """Wiring capacitance of nets of an extracted netlist from its Cw lines (default: the
    high-impedance nets of a stage, OUTP OUTN OTA TP TN TC TO)."""
    from alops.block import views

    try:
        text = Path(netlist).read_text()
        rows = views.netcap_rows(text, list(nets or views.HIGH_IMPEDANCE), ground, supply)
    except (OSError, UnicodeDecodeError) as error:
        fail(f"{netlist} cannot be read ({views.first_line(error)})", status=1)
    except views.ViewError as error:
        fail(f"{netlist}: {error}", status=1)
    click.echo(views.netcap_table(rows, ground, supply), nl=False)


@main.command(name="area-fit")
@click.option("--layouts", default="build/rxchain", show_default=True, help="folder of the drawn stages")
@click.option("--compare", default="doc/stages/compare.md", show_default=True,
              help="the table that alops stages --extracted wrote")
@click.option("--scratch", default="build/area", show_default=True, help="folder for the cells drawn to fit")
@click.option("--out", default="design/rxchain/area.toml", show_default=True)
def area_fit_command(layouts, compare, scratch, out):
    """Area of each primitive fitted from cells drawn at several sizes, the drawn stages and
    their parts, and the gain lost to extraction."""
    from alops.block import layout, views, writer

    try:
        path = views.area_fit(layouts=layouts, compare=compare, scratch=scratch, out=out)
    except (views.ViewError, layout.LayoutError, writer.BlockError, ParamError, kit.KitError, common.BuildError,
            OSError) as error:
        fail(views.first_line(error), status=1)
    click.echo(str(path))


def example_names(examples):
    try:
        return list(tomllib.loads(Path(examples).read_text()))
    except (OSError, tomllib.TOMLDecodeError) as error:
        fail(f"--examples: {examples} cannot be read ({error})")


@main.command(name="kitlvs")
@click.option("--examples", default=str(EXAMPLES), show_default=True, help="the example cells file")
@click.option("--out", default="build/prim", show_default=True, help="folder of the drawn cells")
@click.option("--runs", default="build/kitlvs", show_default=True, help="one run folder a cell below it")
@click.option("--jobs", default="2", show_default=True, help="decks run at once")
@click.option("--pending", default="signoff/pending", show_default=True,
              help="the open items, whose alops:kitlvs:CELL rows name cells the deck does not pass yet")
def kit_lvs(examples, out, runs, jobs, pending):
    """The kit's own KLayout LVS deck on every example cell, against its netlist."""
    jobs = job_count(jobs)
    names = example_names(examples)
    try:
        status = kitlvs.run_all(names, out, runs, pending, jobs=jobs, echo=click.echo)
    except (kitlvs.PendingError, ValueError) as error:
        fail(error)
    sys.exit(status)


@main.group()
def size():
    """Hand sizing from the kit's models."""


@size.command(name="gmid")
@click.option("--lengths", default=None,
              help="L values in um, such as 0.45,1,4 (default: each device's shortest L to 10 um)")
@click.option("--corners", default="tt,ss,ff", show_default=True, help="corners to sweep")
@click.option("--out", default="build/gmid", show_default=True, help="folder for the tables and plots")
@click.option("--jobs", default="2", show_default=True, help="corners swept at once")
@click.option("--plot", "plots", is_flag=True, help="also plot gm/ID against ID/W, one PNG a device and corner")
def size_gmid(lengths, corners, out, jobs, plots):
    """gm/ID tables of the HV transistors, one ngspice sweep a corner."""
    # spicelib and numpy load only here, so that the other commands start without them
    from alops.size import gmid

    jobs = job_count(jobs)
    corners = [corner.strip() for corner in corners.split(",")]
    for corner in corners:
        if corner not in gmid.CORNERS:
            fail(f"--corners: {corner!r} is not one of {', '.join(gmid.CORNERS)}")
    swept = None
    if lengths is not None:
        swept = []
        for text in lengths.split(","):
            if not kit.LENGTH.fullmatch(text.strip()):
                fail(f"--lengths: {text.strip()!r} is not a length in um")
            swept.append(float(text.strip().removesuffix("u")))
    try:
        paths = gmid.sweep(out=out, corners=corners, lengths=swept, jobs=jobs, plots=plots)
    except ValueError as error:
        fail(f"--lengths: {error}")
    except (gmid.GmidError, kit.KitError, OSError) as error:
        fail(error, status=1)
    for path in paths:
        click.echo(str(path))


def whole_numbers(*options):
    """{option: value} of (option, text, least) triples; the first that is no whole number from its
    least stops the command."""
    counts = {}
    for option, text, low in options:
        try:
            counts[option] = common.integer(option, text, f"a whole number from {low}")
            if counts[option] < low:
                raise ParamError(option, f"{counts[option]} is below {low}")
        except ParamError as error:
            fail(f"--{error}")
    return counts


@size.command(name="rxchain")
@click.option("--spec", "spec_path", default="spec/rx.toml", show_default=True, help="the sizing targets")
@click.option("--hand", is_flag=True, help="size by the thesis's equations on the gm/ID tables only")
@click.option("--trials", default="150", show_default=True, help="trials of the study, the hand sizes the first")
@click.option("--seed", default="3", show_default=True, help="seed of the sampler")
@click.option("--jobs", default=None, help="ngspice runs at once (default: half the cores)")
@click.option("--batch", default="8", show_default=True, help="trials asked and run together")
@click.option("--study", "study_name", default=None, help="name of the study in the journal (default: rxchain-seedSEED)")
@click.option("--folder", default="build/size", show_default=True, help="the journal, netlists and runs")
@click.option("--tables", default="build/gmid", show_default=True, help="folder of the gm/ID tables")
@click.option("--limits", "limits_path", default="signoff/rxchain.limits.toml", show_default=True,
              help="the specification's limits")
@click.option("--fits", default="design/rxchain/area.toml", show_default=True,
              help="area fits and extraction loss of the drawn stages")
@click.option("--out", default=None, help="the sizes written (default: design/rxchain/sizes_hand.toml with "
                                          "--hand, design/rxchain/sizes.toml without)")
@click.option("--plot", default=None, help="PNG of the trials' current against area (default: FOLDER/pareto.png)")
@click.option("--wiring", "wiring_path", default="design/rxchain/wiring.toml", show_default=True,
              help="the drawn stages' wiring capacitance that the study's deck carries")
def size_rxchain(spec_path, hand, trials, seed, jobs, batch, study_name, folder, tables, limits_path, fits, out,
                 plot, wiring_path):
    """Size the chain for the targets of a spec file: the hand sizing, then an Optuna study."""
    from alops.size import gmid
    from alops.size import hand as hand_sizing

    try:
        spec = hand_sizing.read_spec(spec_path)
    except hand_sizing.SpecError as error:
        fail(f"--spec: {error}")
    swept = None
    if not hand:
        counts = whole_numbers(("trials", trials, 1), ("seed", seed, 0), ("batch", batch, 1))
        jobs = job_count(jobs) if jobs is not None else max(1, len(os.sched_getaffinity(0)) // 2)
        # a clean tree has no tables yet, so the study sweeps them as make gmid would, into a
        # scratch folder that reaches the tables' folder only once the hand step has passed
        if not all((Path(tables) / f"{model}_{process}.csv").is_file() for model in gmid.DEVICES
                   for process in gmid.CORNERS):
            swept = tempfile.TemporaryDirectory(prefix="alops-gmid-")
            try:
                gmid.sweep(out=swept.name, jobs=min(jobs, len(gmid.CORNERS)))
            except (gmid.GmidError, kit.KitError, OSError) as error:
                swept.cleanup()
                fail(error, status=1)
    try:
        result = hand_sizing.hand(spec, *hand_sizing.inputs(spec, swept.name if swept else tables))
    except hand_sizing.SpecError as error:
        fail(f"--spec: {error}")
    except ValueError as error:
        fail(f"--spec: a target lies off the gm/ID tables ({error})")
    except (gmid.GmidError, kit.KitError) as error:
        fail(error, status=1)
    command = f"alops size rxchain --spec {spec_path} --hand"
    try:
        hand_text = hand_sizing.sizes_toml(result, command, tables)
    except ValueError as error:
        fail(f"--spec: the bias bank cannot be sized ({error})")
    if swept:
        Path(tables).mkdir(parents=True, exist_ok=True)
        for path in sorted(Path(swept.name).iterdir()):
            target = Path(tables) / path.name
            if target.is_dir():
                shutil.rmtree(target)
            shutil.move(str(path), target)
        swept.cleanup()
    if hand:
        click.echo(hand_sizing.report(result, spec))
        out = Path(out or "design/rxchain/sizes_hand.toml")
        common.write_atomic(out, hand_text)
        click.echo(str(out))
        return

    from alops.block import writer
    from alops.size import optimise, wiring

    command = f"alops size rxchain --spec {spec_path} --trials {counts['trials']} --seed {counts['seed']}"
    name = study_name or f"rxchain-seed{counts['seed']}"
    try:
        area = common.read_toml(fits, optimise.SizingError)
    except optimise.SizingError as error:
        fail(f"--fits: {error}", status=1)
    try:
        sizes = writer.flatten(tomllib.loads(hand_text))
        aims = optimise.targets(spec, optimise.read_limits(limits_path), area)
        setup = optimise.prepare(spec, sizes, "design/rxchain/topology", "benches/ac.sp", folder, command, jobs,
                                 wiring.read_model(wiring_path))
        storage = optimise.storage_at(Path(folder) / "study.log")
        study = optimise.run_study(setup, sizes, aims, area, counts["trials"], counts["seed"], jobs,
                                   counts["batch"], storage, name, tables, progress=True)
        report = optimise.report(study, setup)
    except (optimise.SizingError, writer.BlockError, wiring.WiringError) as error:
        fail(error, status=1)
    except (gmid.GmidError, kit.KitError) as error:
        fail(error, status=1)
    try:
        chosen, chosen_sizes, feasible, refused, summary = optimise.choose(
            study, setup, sizes, folder, command, tables, jobs, echo=lambda line: click.echo(line, err=True), aims=aims)
        optimise.pareto_plot(study, plot or Path(folder) / "pareto.png", aims, chosen)
    except (optimise.SizingError, writer.BlockError) as error:
        fail(error, status=1)
    report += optimise.choice_text(chosen, feasible, refused, summary)
    click.echo(report, nl=False)
    (Path(folder) / "report.md").write_text(report)
    if chosen is None:
        fail("no trial is written; the sizes are left as they were", status=1)
    try:
        if not feasible:
            # the closest trial is kept for a look, never as the design's sizes
            path = Path(folder) / "least_off_sizes.toml"
            text = optimise.sizes_text(hand_text, chosen_sizes, f"{command} (trial {chosen.number}, which misses "
                                                                "a constraint)", tables)
            common.write_atomic(path, text)
            fail(f"no trial met every constraint; the sizes are left as they were, and trial {chosen.number}, "
                 f"which misses the least, is in {path}", status=1)
        text = optimise.sizes_text(hand_text, chosen_sizes, command, tables)
    except (optimise.SizingError, ValueError) as error:
        fail(error, status=1)
    out = Path(out or "design/rxchain/sizes.toml")
    common.write_atomic(out, text)
    click.echo(str(out))


@size.command(name="bench")
@click.option("--spec", "spec_path", default="spec/rx.toml", show_default=True, help="the corners")
@click.option("--sizes", "sizes_path", default="design/rxchain/sizes_hand.toml", show_default=True,
              help="the hand sizes, trial 0")
@click.option("--seed", default="3", show_default=True, help="seed of the sampler")
@click.option("--trials", default="24", show_default=True, help="trials run both ways")
@click.option("--jobs", default="1", show_default=True, help="ngspice runs at once, the same both ways")
@click.option("--folder", default="build/size/bench", show_default=True, help="the netlists and runs")
@click.option("--tables", default="build/gmid", show_default=True, help="folder of the gm/ID tables")
def size_bench(spec_path, sizes_path, seed, trials, jobs, folder, tables):
    """Time the trials through one batched ngspice a corner against a fresh ngspice a trial."""
    from alops.block import writer
    from alops.size import benchsize, gmid, optimise
    from alops.size import hand as hand_sizing

    counts = whole_numbers(("seed", seed, 0), ("trials", trials, 1))
    jobs = job_count(jobs)
    try:
        spec = hand_sizing.read_spec(spec_path)
    except hand_sizing.SpecError as error:
        fail(f"--spec: {error}")
    try:
        sizes = writer.read_sizes(sizes_path)
    except writer.BlockError as error:
        fail(f"--sizes: {error}")
    command = f"alops size bench --seed {counts['seed']} --trials {counts['trials']} --jobs {jobs}"
    try:
        report, passed = benchsize.bench(spec, sizes, counts["seed"], jobs, folder, command, tables=tables,
                                         count=counts["trials"], echo=click.echo)
    except (benchsize.BenchError, optimise.SizingError, writer.BlockError) as error:
        fail(error, status=1)
    except (gmid.GmidError, kit.KitError) as error:
        fail(error, status=1)
    click.echo(report, nl=False)
    if not passed:
        sys.exit(1)


@size.command(name="wiring")
@click.option("--config", default="signoff/rxchain.toml", show_default=True, help="the signoff configuration")
@click.option("--sizes", "sizes_path", default="design/rxchain/sizes.toml", show_default=True,
              help="the sizes the stages are drawn from")
@click.option("--floorplan", default="design/rxchain/floorplan.toml", show_default=True)
@click.option("--out", default="design/rxchain/wiring.toml", show_default=True)
@click.option("--check", "checked", is_flag=True, help="also run the stage benches on the schematic, on the study's "
                                                       "deck with and without the wiring and on the extracted stages")
@click.option("--spec", "spec_path", default="spec/rx.toml", show_default=True, help="the corners of --check")
@click.option("--jobs", default="2", show_default=True, help="runs at once for --check")
@click.option("--folder", default="build/wiring", show_default=True, help="the netlists and runs of --check")
def size_wiring(config, sizes_path, floorplan, out, checked, spec_path, jobs, folder):
    """Wiring capacitance of the drawn stages from signoff's extraction, as the study's deck
    carries it."""
    from alops.block import views, writer
    from alops.size import wiring

    jobs = job_count(jobs)
    try:
        sizes = writer.read_sizes(sizes_path)
    except writer.BlockError as error:
        fail(f"--sizes: {error}")
    missing = [f"{stage}.load.{key}" for stage in wiring.CELLS.values() for key in ("w", "l")
               if f"{stage}.load.{key}" not in sizes]
    if missing:
        fail(f"--sizes: {sizes_path} has no {', '.join(missing)}")
    try:
        segment = wiring.load_segment(floorplan)
        paths = wiring.extract(config)
        figures, lengths = {}, {}
        for cell, stage in wiring.CELLS.items():
            figures[cell] = wiring.measure(paths[cell].read_text())
            lengths[cell] = sizes[f"{stage}.load.l"]
            wiring.check_drawn(cell, figures[cell], sizes[f"{stage}.load.w"], lengths[cell], segment)
        model = wiring.fit(figures, lengths)
        path = common.write_atomic(out, wiring.model_text("alops size wiring", paths.values(), model))
    except (ValueError, views.ViewError, kit.KitError, OSError) as error:
        fail(views.first_line(error), status=1)
    click.echo(path.read_text(), nl=False)
    click.echo(str(path))
    if not checked:
        return
    try:
        result = wiring.check(wiring.read_model(path), sizes, folder, spec_path, config, jobs=jobs)
    except (ValueError, kit.KitError, OSError) as error:
        fail(views.first_line(error), status=1)
    text = wiring.check_table(result)
    click.echo(text, nl=False)
    click.echo(str(common.write_atomic(Path(folder) / "check.md", text)))


@main.group()
def study():
    """Studies printed for information; they gate nothing."""


def number_list(option, text):
    values = []
    for part in text.split(","):
        try:
            values.append(float(part))
        except ValueError:
            fail(f"--{option}: {part.strip()!r} is not a number")
    return values


@study.command(name="noise-ratio")
@click.option("--currents", default="0.25,1,4", show_default=True, help="total currents in uA")
@click.option("--corners", default="tt,ss_hot,ff_cold", show_default=True, help="corners of the spec file")
@click.option("--spec", "spec_path", default="spec/rx.toml", show_default=True, help="the sizing targets")
@click.option("--tables", default="build/gmid", show_default=True, help="folder of the gm/ID tables")
@click.option("--runs", default="build/study", show_default=True, help="one run folder a deck below it")
@click.option("--jobs", default="2", show_default=True, help="ngspice runs at once")
@click.option("--plot", "plot_path", default=None, help="write a PNG of both densities against current")
def noise_ratio(currents, corners, spec_path, tables, runs, jobs, plot_path):
    """The classic pair against the double pair at equal current and equal input devices."""
    from alops.size import gmid
    from alops.size import hand as hand_sizing
    from alops.size.stagecheck import CheckError
    from alops.study import noise

    jobs = job_count(jobs)
    try:
        spec = hand_sizing.read_spec(spec_path)
        chosen = noise.corners_of(spec, [name.strip() for name in corners.split(",")])
        amounts = noise.currents_of(number_list("currents", currents))
        spec = noise.restrict(spec, chosen)
        rows = noise.study(spec, hand_sizing.inputs(spec, tables), chosen, amounts, runs, jobs=jobs)
    except (hand_sizing.SpecError, noise.StudyError) as error:
        fail(error)
    except (gmid.GmidError, kit.KitError, CheckError) as error:
        fail(error, status=1)
    click.echo(noise.table_text(rows))
    if plot_path:
        click.echo(str(noise.plot(rows, plot_path)))


if __name__ == "__main__":
    main()
