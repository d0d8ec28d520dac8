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
| `make signoff` | sets up the venv in `.venv`, rebuilds every cell from source and runs `signoff run signoff/rxchain.toml` |
| `make test` | sets up the venv and runs the tests |

Sign-off uses `signoff`, a tool the project needs on PATH beside KLayout, Magic, Netgen and
ngspice, and the kit ihp-sg13g2 under `$PDK_ROOT`. Only its last line `SIGNOFF PASS` is
signed off. What is not met yet is listed in `signoff/pending`.

## Primitives

```
alops prim pair --kind stacked --w 10 --l 4 --fingers 4 --centroid ABBA --dummies 1
```

writes `build/prim/pair.gds` and `build/prim/pair.spice` (or under `--out DIR`). From Python,
`Pair(kind="stacked", w=10, l=4, fingers=4, centroid="ABBA", dummies=1).gds()` and
`.spice()` return the same paths. Within the tree, run the command as the Makefile does,
`PYTHONPATH=src .venv/bin/python -m alops`.

| parameter | allowed |
|---|---|
| `--kind` | `nmos`, `pmos`, or `stacked` (the double pair) |
| `--w` | W per finger in um (`10` or `10u`), 0.30 to 10 um on the 0.005 um grid |
| `--l` | L in um, 0.45 to 10 um for the NMOS and 0.40 to 10 um for the PMOS |
| `--fingers` | fingers per device, even, 2 to 50 |
| `--centroid` | `ABBA` (one row) or `ABAB` (two rows, the second mirrored) |
| `--dummies` | dummy fingers at each row end, 0 to 10 |

| kind | ports |
|---|---|
| nmos, pmos | GA GB DA DB S B |
| stacked | GNA GNB GPA GPB DA DB SN SP VSS VDD |

A bad parameter stops with one line that names it and its range, exit status 2, and
nothing written. The example cells that `make build` draws are in `design/prim/examples.toml`.
