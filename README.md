# alops

alops is a Python library and command for analog layout on IHP SG13G2 with its 3.3 V
devices (`sg13_hv_nmos`, `sg13_hv_pmos`, `cap_cmim`, `rppd`). It draws matched primitives
with KLayout on the kit's own PCells, writes their netlists from the same parameters, and
holds every cell to the kit's DRC deck, to LVS and to extraction. Its first block, `rxchain`,
is the 134.2 kHz wake-up front end of a battery ear tag, after the thesis "Low-frequency
RFID active devices for applications in the agribusiness industry", chapter 4.

## Commands

| command | what it does |
|---|---|
| `make help` | lists every target with a line each |
| `make signoff` | sets up the venv in `.venv`, rebuilds every cell from source (redrawing a GDS only where its stamp differs, section Stage layout) and runs `signoff run signoff/rxchain.toml` |
| `make test` | sets up the venv and runs the tests |
| `make check-prims` | draws every example cell from source as `make signoff` does and self-checks it, one line a cell |
| `make kitlvs` | runs the kit's own KLayout LVS deck on every example cell, each in `build/kitlvs/CELL` |
| `make gmid` | sweeps the gm/ID tables of the HV devices at tt, ss and ff into `build/gmid` |
| `make sizes` | prints the hand table and writes `design/rxchain/sizes_hand.toml` from `spec/rx.toml` |
| `make optimise` | runs the Optuna study of 600 trials after the hand step, writes `design/rxchain/sizes.toml` from its chosen trial and `doc/sizing_pareto.png` (not run by CI) |
| `make bench-size` | times the same 24 trials through one `alter` batch a case against a fresh ngspice a trial and case, and prints the ratio against the 5 sought and the analysis time a trial; it fails only when a run failed, printed no analysis time or the two ways disagree (not run by CI) |
| `make rxchain` | writes the subcircuits of rxchain in `design/rxchain` from their topology files and the sizes, and draws the stages `build/rxchain/dpamp1.gds` and `dpamp2.gds` from `design/rxchain/floorplan.toml` |
| `make stages` | runs the bias, stage and offset-loop benches on the schematic at the three corners into `doc/stages/table.md`, then the stage and loop benches on the extracted stages into `doc/stages/extracted.md`, and sets the two side by side in `doc/stages/compare.md` (not run by CI) |
| `make chain` | runs the rxchain supply, ac, noise and 40-sample offset benches at tt and checks them against `doc/stages/table.md` and a Pelgrom estimate, into `doc/stages/chain.md` (not run by CI) |
| `make area` | fits the area of the stacked pair, the rppd array, the MIM plate and the rings from cells drawn in `build/area`, measures the drawn stages and their parts, and writes them with the gain lost to extraction (from `doc/stages/compare.md`, checked before anything is drawn) into `design/rxchain/area.toml` |

The tables of doc/stages are committed with the command and the commit that wrote them on
their first line; CI reads them and does not rerun them.

Sign-off uses `signoff`, a tool the project needs on PATH beside KLayout, Magic, Netgen and
ngspice, and the kit ihp-sg13g2 under `$PDK_ROOT`. Only its last line `SIGNOFF PASS` is
signed off. What is not met yet is listed in `signoff/pending`.

## Primitives

```
alops prim pair --kind stacked --w 10 --l 4 --fingers 4 --centroid ABBA --dummies 1
```

writes `build/prim/pair.gds`, `build/prim/pair.spice` and `build/prim/pair.sim.spice` (or
under `--out DIR`). From Python,
`Pair(kind="stacked", w=10, l=4, fingers=4, centroid="ABBA", dummies=1).gds()`, `.spice()`
and `.sim()` return the same paths. Within the tree, run the command as the Makefile does,
`PYTHONPATH=src .venv/bin/python -m alops`.

| parameter | allowed |
|---|---|
| `--kind` | `nmos`, `pmos`, or `stacked` (the double pair) |
| `--w` | W per finger in um (`10` or `10u`), 0.30 to 10 um on the 0.005 um grid |
| `--l` | L in um, 0.45 to 10 um for the NMOS and 0.40 to 10 um for the PMOS |
| `--fingers` | fingers per device, even, 2 to 50 |
| `--centroid` | `ABBA` (one row) or `ABAB` (two rows, the second mirrored) |
| `--dummies` | dummy fingers at each row end, 0 to 10 |
| `--wp` | stacked only, W per finger of the PMOS rows, 0.30 to 10 um on the 0.005 um grid (default `--w`) |
| `--gap` | stacked only, space in um between the NMOS and PMOS rows, 1.5 to 20 um on the 0.005 um grid (default 1.5) |

The PCells take at most 10 um a finger, so a wider transistor is drawn as more fingers
(a W of 30.2 um is `--w 3.775 --fingers 8`). A stacked pair places its NMOS rows below its
PMOS rows, 1.5 um apart unless `--gap` asks for more (room for an nwell guard ring, for
example). The gap is measured between the row outlines. An outline takes in the activ, poly
and metal of its row and, for a PMOS row, the well margin of 0.8 um, so the NMOS rows stay at
least the gap away from the PMOS well. Only the Metal3 joins at the right end cross the gap.
`--wp` and `--gap` are refused for kinds nmos and pmos, even at their defaults. With `--wp`,
the `--w` of a stacked pair sets its NMOS rows alone.

| kind | ports |
|---|---|
| nmos, pmos | GA GB DA DB S B |
| stacked | GNA GNB GPA GPB DA DB SN SP VSS VDD |

NAME.spice is the LVS netlist that the kit's LVS deck and signoff's LVS read. It writes each
device as an `M`, `R` or `C` line on the kit's model, with the bulk on `sub!` or `well` and a
ptap1 or ntap1 tap device from that node to its port, a form that plain ngspice cannot run.
Beside it, every primitive writes NAME.sim.spice for simulation. It holds the same subcircuit
with the same ports, so one instance line serves both, and its devices are X instances of the
kit's subcircuits `sg13_hv_nmos`, `sg13_hv_pmos`, `rppd` and `cap_cmim`, each bulk terminal on
the port that its tap ties it to (B, or VSS and VDD of a stacked pair), without the tap
devices. A deck includes it after the kit's corner libraries (`cornerMOShv.lib mos_tt`,
`cornerRES.lib res_typ`, `cornerCAP.lib cap_typ`), with the OSDI models that the kit's
`.spiceinit` loads. `.sim()` writes both netlists and returns the path of NAME.sim.spice. A
line of the LVS netlist that the conversion does not know, or a bulk node that no tap ties to
a port, stops the build with one line.

### Mirror

```
alops prim mirror --ratio 1:4 --l 8
```

draws a current mirror in one row, `Mirror(ratio="1:4", l=8)` from Python. Each unit is one
finger of `--w` by `--l`, with the same limits as the pair, and every gate is the
diode-connected reference. The units are placed symmetrically about the row's centre, so
the reference and every output share one centroid (1:4 gives O O R O O, and 1:4:2 gives
1 2 1 R 1 2 1), with `--dummies` at each row end tied to B.

| parameter | allowed |
|---|---|
| `--ratio` | unit counts, the reference first, whole numbers from 1 (`1:4`, `1:4:2`), 1 to 8 outputs and at most 50 units; at most one count may be odd, because only one can take the centre |
| `--kind` | `nmos` (default) or `pmos` |
| `--w`, `--l` | of a unit, as for the pair (default 2 and 1) |
| `--dummies` | dummy units at each row end, 0 to 10 (default 1) |

Its ports are REF OUT1 ... OUTn S B.

### ResArray

```
alops prim resarray --r 1.05M --count 2 --w 0.5 --segment 45 --dummies 1
```

draws `--count` equal rppd resistors in one row, `ResArray(r="1.05M", count=2, w=0.5,
segment=45, dummies=1)` from Python. Each resistor is a string of equal straight segments of
the kit's rppd PCell without bends, one device a segment, joined head to head in Metal1. A
string takes the fewest segments whose body is at most `--segment` long, and always an even
number, so that every string starts and ends at the bottom heads (a single string too). The
body length is then set on the 0.005 um grid so that the segments add up to `--r` by the
kit's model at typ:

R = Rsh l / (w + dw) + 2 rzspec / w

with Rsh 260 ohm per square from cornerRES.lib, and dw 0.012 um (the subcircuit's weff
offset and the model's XW) and rzspec 35e-6 ohm m from resistors_mod.lib. Each head is
rzspec / w, 70 ohm at 0.5 um. `kit.rppd_resistance(w, l)` gives the formula, and
`resarray.string_segments(r, w, segment, count)` the segment count and length, which the
block writer uses for the schematic. The example is 46 segments of 44.675 um a string on a
0.68 um pitch (the PCell's own 0.18 um between stripes), 64.8 by 51.4 um in all.

One string is a plain serpentine. Two or more strings are interleaved in the mirrored order
A B B A A B B A (A B C C B A A B C C B A for three), so all of them share the row's centroid.
The joins of each string then alternate between top and bottom and nest, and they are drawn
at levels above and below the heads, the inner join nearest. A plain A B A B row would
neither share a centroid nor let its joins pass each other in Metal1, and the build stops
with one line where joins would cross. Both heads of the `--dummies` segments at each end are
tied to SUB by a Metal1 rail down to the tap, and every body lies on the substrate.

| parameter | allowed |
|---|---|
| `--r` | resistance of each string (`1.05M`, `1.05meg`, `50k`, `50000`, where M is mega) that an even count of equal segments draws, each body from the PCell's shortest 0.5 um to `--segment` after rounding to the grid (from 785.3 ohm at w 0.5), at most 400 segments in the row |
| `--count` | strings, 1 to 8 (default 2) |
| `--w` | body width in um, 0.5 to 10 um on the 0.005 um grid (default 0.5) |
| `--segment` | longest segment body in um, 0.5 to 200 um (default 45) |
| `--dummies` | dummy segments at each row end, 0 to 10 (default 1) |

| port | drawn as |
|---|---|
| Pk | the bottom head of the leftmost segment of string k, on a Metal2 track below the row to the cell's right edge, labelled on Metal2 |
| Nk | the bottom head of the rightmost segment of string k, on a track of its own like Pk |
| SUB | a ptap1 strip below the tracks across the whole width, its Metal1 reaching the right edge, labelled on Metal1 |

The ports are in the order P1 N1 ... Pk Nk SUB, and the tracks run in that order from the
top. The cell uses Metal1 and Metal2 only, so a block can route over it, and no other Metal2
lies to the right of a track's end. The netlist writes every segment as its own device,
`R1_1 P1 S1_1 sub! rppd w=0.5u l=44.675u`, with the substrate as its third terminal, the
dummies as `RX1 SUB SUB sub! rppd ...` and the tap as `RT SUB sub! ptap1 A= P=`. Signoff's
LVS, the kit's LVS deck and `signoff sim` read that form, where 18 segments of 1.91 um come
within 0.01 % of the formula (test_string_against_the_simulator in tests/test_resarray.py).
Plain ngspice takes the simulation netlist, with every segment `XR1_1 P1 S1_1 SUB rppd ...`,
where two strings of 300 kOhm, 30 segments of 19.415 um each, come within 0.01 % of the
formula too (test_resarray_against_its_resistance in tests/test_simnet.py).

The self-check traces each string from Pk to Nk through the heads, because the bodies on
PolyRes conduct nothing in its extraction. It fails a string that is open or branches, strings
of unequal segment count or size (naming the longest and the shortest), string centroids of
the body areas more than 5 nm apart, and row ends without the requested dummies tied to SUB.
A psub Ring can enclose the array, and it takes over SUB.

### Ring

```
alops prim ring --type psub --around build/prim/pair.gds
```

draws a guard ring around a cell already written, whose netlist must lie beside its GDS
(`Ring(type="psub", around=Pair(...))` from Python). A `psub` ring is p+ tap diffusion and
an `nwell` ring is n+ tap diffusion in an NWell that also covers the enclosed cell, so an
nwell ring encloses PMOS devices only. The ring lies 1 um clear of every shape of the
enclosed cell, is 0.78 um wide and is contacted all round on one 0.34 um pitch. Its ports
are the enclosed cell's ports. The ring takes over the port that the enclosed cell taps to
the substrate (B, or VSS of a stacked pair) or to the well, and its metal is joined to that
port, because Magic extracts the ring and that port as one net.

### CapArray

```
alops prim caparray --c 5p --unit 0.25p --centroid
```

draws `--c` as equal cmim units in a ring of dummy units, `CapArray(c="5p", unit="0.25p",
centroid=True)` from Python. The unit is a square whose side comes from the cap_cmim model
of the kit (its area and perimeter terms at tt), on the 0.005 um grid, so a 0.25 pF unit is
12.855 um and 249.93 fF. `--c2` draws a second capacitor PLUS2 from the same units, and
`--centroid` places every capacitor in pairs of units about the array's centre, the odd one
of them in the centre unit. Both plates of every dummy are on MINUS, the shared bottom
plate on Metal5. PLUS is joined in TopMetal2 above the array, and PLUS2 below it, by one
TopMetal2 strip a column for each. The dummies' top plates are joined in TopMetal1, each to
its neighbouring dummies and the bottom row down to the MINUS bus, so a centroid never leaves
a dummy walled in by capacitors (14 units take a 4 by 4 core rather than 3 by 5). Where a
column carries both strips and the units are wide enough, a MINUS strip runs between them.
The gap between units grows beyond 1.6 um where the strips or the top plates need it.

| parameter | allowed |
|---|---|
| `--c`, `--c2` | a capacitance with its unit (`5p`, `250f`), a whole number of units, at most 400 units in all |
| `--unit` | within the cmim PCell's 1 fF to 8 pF, and a side of at most 75 um (MIM.g) and at least 2.4 um (9.1 fF), or 6.18 um (58.3 fF) with `--c2`, so that the PCell's top plate holds the TopVia2 cuts of the strips |
| `--centroid` | at most one of the two counts may be odd |

Its ports are PLUS (PLUS2) MINUS, and each unit is written `C... PLUS MINUS cap_cmim w= l=`
with its top plate first, the form that the kit's LVS deck and signoff's LVS read; ngspice
takes cap_cmim as a subcircuit. `signoff extract` of the 5 pF example adds about 56 fF from
PLUS to MINUS to its 20 units, 1.1 %, which test_readme_array_against_extraction in
tests/test_caparray.py holds within 2 %, and of the band-pass pair 5.9 fF between PLUS and
PLUS2, where the centre unit faces C1 units on four sides.

A bad parameter, an option without its value or a missing `--around` stops with one line
that names the option and its range, exit status 2, and nothing written, not even the `--out`
folder. Where `--segment` is short, the values between what n segments and n + 2 segments can
draw are refused with both bounds and the segment that would draw the value (at w 0.5 and
`--segment 0.6`, two segments reach 891.9 ohm and four start at 1570.5 ohm). The example cells that `make build` draws are in `design/prim/examples.toml`,
and `signoff/rxchain.toml` lists the same cells. A ring there names the example it
encloses.

## Sizing

`alops size gmid` sweeps sg13_hv_nmos and sg13_hv_pmos of the kit's cornerMOShv.lib at tt
(27 C), ss (85 C) and ff (-40 C), one batch ngspice a corner through spicelib, over L from
0.45 um (NMOS) or 0.40 um (PMOS) to 10 um, and writes tables of gm/ID, ID/W, gm/gds, fT and
the inversion coefficient, with the slope factor n and UT of the same run (`--plot` adds
PNG plots of gm/ID against ID/W). `alops size rxchain --spec spec/rx.toml --hand` evaluates
the thesis's equations on those tables, prints the sizes and figures of every stage at every
corner and writes `design/rxchain/sizes_hand.toml`. The equations, their derivation and the
hand table are in doc/sizing.rst. A spec file that cannot be read, an unknown key or a target
the tables cannot reach stops with one line and exit status 2.

```
alops size rxchain --spec spec/rx.toml --trials 600 --seed 3
```

runs the hand step and then an Optuna study whose trial 0 is the hand sizing. The block
writer writes the chain with every size of the search as a `.param`
(`build/size/rxchain_param.spice`), with the drawn stages' wiring capacitance of
`design/rxchain/wiring.toml` (`--wiring`, written by `alops size wiring` from signoff's
extraction of dpamp1 and dpamp2). Each batch of trials (`--batch`, 8) runs as ngspice runs
through spicelib that load the corner's models once and apply each trial by `alter` on the
device instances, every operating point from a cold start, at most `--jobs` runs at once
(default: half the cores). Every trial is judged at tt, ss_hot and ff_cold with VOUT unloaded
and with 0.1 pF, and its supply current at the crossings of `spec/rx.toml`. The two objectives
are the worst supply current and the area estimate, and every figure is a constraint at the
margins of `spec/rx.toml`, the specification's limits and the estimates of doc/sizing.rst. The
study is kept in the Optuna journal `build/size/study.log`, and the same command with the same
seed resumes it. The study's summary with its Pareto front goes to `build/size/report.md` and
the plot of current against area to `--plot` (default `build/size/pareto.png`). Before sizes
are written, the chosen trial's chain is run as the benches run it at every corner and crossing,
and its ac bench over 40 mismatch samples at ff_cold; a trial that reaches an operating point
only through ngspice's transient fallback, or whose least sample gains under the gain limit plus
the extraction loss, is passed over for the next (at most ten), with a line on stderr before
each run. The feasible trial of least current that passes is written to
`design/rxchain/sizes.toml`, the file that `make rxchain` reads. A trial that does not converge
or prints a garbled figure has no figures, with its reason in the study. When no trial is
feasible, the sizes are left as they were, the least-off trial that passes goes to
`build/size/least_off_sizes.toml` for a look, and the command exits 1.
That is the outcome today: the 600-trial study meets every margin but the area estimate at best
(66,864 against 64,000 um2), and its least-off trials need the fallback on some mismatch
samples, so the committed sizes are the hand step's (doc/sizing.rst, section Result).
`alops size wiring` writes `design/rxchain/wiring.toml` from signoff's extraction of the drawn
stages, and `--check` runs the stage benches on the study's deck with and without it against
the extracted stages.

`alops study noise-ratio` compares the input noise of the thesis's classic pair with the
double pair at equal current and equal input devices, at 0.25, 1 and 4 uA and the three
corners, beside the ratio of its equations (4.5) and (4.8); the result is in doc/study.rst
and gates nothing.

## Stage layout

`alops build rxchain` writes the netlists of design/rxchain and draws every cell that
design/rxchain/floorplan.toml lists (today `dpamp1` and `dpamp2`) into build/rxchain. The
floorplan names the parts of a cell from the bottom up, each a primitive (`pair`, `mirror`,
`resarray`, or `row` for a one-finger pair) with the topology file's devices that it draws, the
Metal3 track of every net, the nets labelled besides the ports, and the cmim drawn as the plate
over the parts. The parts are drawn into build/rxchain/parts under names made from their
parameters, such as `pair_stacked_w3p775_wp7p91_l4_f8_abba_d1_g5`. A device wider than 10 um
becomes the fewest fingers (an even count in a pair or a mirror) on the 0.005 um grid, and an
rppd becomes a ResArray string of the same resistance. `--as-drawn` writes the netlists with
those fingers and segments, `--netlists-only` draws nothing, and a floorplan that names a device
the cell does not hold, or leaves one undrawn, stops with one line and exit status 2.

Every GDS, of a primitive, a part or a stage, is written with a stamp CELL.gds.key beside it: a
digest of the generator and every module of src that it imports, its parameters, the GDS files
that the parameters name (a stage's parts, a ring's cell) and the kit's path, followed by the
digest of the GDS itself. A build draws a cell again only where the stamp is missing or differs,
or the GDS has changed since, so a patched generator redraws exactly the cells it draws.

`alops picture GDS --out PNG` draws a cell's layers to a PNG, and `alops netcap NETLIST NET...`
prints the wiring capacitance of named nets from an extracted netlist.

## Self-check

Extraction gives resistance and capacitance only, so a pair whose A and B gates no longer
share a centroid still passes LVS and simulates as well as a matched one. The self-check
reads the written GDS, finds the nets of the layout's own shapes with KLayout's
LayoutToNetlist, assigns each gate (GatPoly over Activ) to a port by the top cell's labels and
judges the items below. A mirror's units all share the gate REF, so they are told apart by
drain, and every output is held to the reference's centroid.

| item | passes when | failure prints |
|---|---|---|
| centroid | the area centroids of the A and B gates lie within 5 nm of each other in x and in y, for the NMOS and the PMOS pair of a stacked pair each; in an array, each capacitor's top-plate centroid lies within 5 nm of the array's centre | `centroid off by N nm`, the larger distance |
| dummies | each row end carries the requested dummy gates, with gate, source and drain on the row's rail (B, or VSS and VDD of a stacked pair); in an array, every unit of the outer ring has both plates on MINUS | `dummy missing` and the end or side |
| contacts | the source, drain and tap contacts of each diffusion lie on one pitch (within one 0.005 um grid step) and no two are closer than the kit's Cnt_b, or Cnt_b1 in arrays of more than four rows and columns that are closer than Cnt_b1 both ways | `contact pitch` and the place |
| ring | the outermost tap diffusion around the gates and its Metal1 each close all round, and every side carries the same rows of contacts from end to end (judged on a ring cell, and wherever such a diffusion is found) | `ring open` and where |

`alops prim pair`, `mirror` and `ring` check the cell after writing it and exit with status 1
when the check fails. `alops check FILE.gds ...` checks cells already written, reading the requested dummies
from the netlist beside each GDS unless `--dummies N` is given, and `-v` prints each item with
its figure. From Python, `.check()` of a primitive returns a report with `ok`, `items` and `lines()`.
A missing, empty or unreadable GDS, one without the port labels, or a top cell without gates
fails with one line and is never a pass. `alops check` judges the ring of a cell whose netlist
records a ring on its first line, and a netlist beside the GDS whose first line records no cell
written by alops fails with one line too, because a ring cell would then go unjudged.

The kit's LVS deck exits 0 on a mismatch too, so `make kitlvs` judges each run by the deck's
own output, which must report that the netlists match with a summary status of PASS. A cell
that fails stays open as a row `alops:kitlvs:CELL` in `signoff/pending`, and `make kitlvs`
exits non-zero for a failing cell without such a row and for a row whose cell passes.
