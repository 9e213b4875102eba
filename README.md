# Bortune

Bortune sizes a start-up-free, MOS-only voltage reference for SKY130 (and a ring oscillator
clocked from it) for least gate area, and proves each result on blocks it sizes, draws and signs
off. It writes each block's xschem schematic and symbol, has xschem netlist them, and writes a
Magic Tcl script that draws the layout with the kit's device generator.

## Getting started

The flow needs `signoff`, the sign-off command of this machine, besides Magic, Netgen, ngspice,
xschem and the sky130A kit. Only `SIGNOFF PASS` from signoff means that a block is signed off.
A Python venv with the pinned NumPy and SciPy holds the rest. From a clean clone:

```
export PDK_ROOT=/opt/pdk PDK=sky130A
python3 -m venv build/venv
build/venv/bin/pip install numpy==2.4.6 scipy==1.17.1 matplotlib pytest
export PATH=$PWD/build/venv/bin:$PATH
mkdir -p ~/.xschem
make
```

`.ci/run` does the same and then runs `make check`, which took 26 minutes on two cores
(doc/ci_time.md).
The committed fits and predictions are compared byte for byte with a rebuild, so NumPy and SciPy
are pinned, and the Makefile pins the code paths of NumPy, OpenBLAS and, for the fit and the
predictions, the C maths library (doc/fits.md, section Reproducible fits). Refresh them with
`make fit` and `make predict`, which set those variables, rather than by calling the tool.

| Command | What it does |
|---|---|
| `make` | the main job on the default block, `vref500`: views, layout, device fits and tables, the predictions, `signoff extract`, the DC-sweep stand-in, then `signoff run` |
| `make check` | the device fits and tables, keeping their ngspice runs for the emulated-host test, then every unit test, then the same recipe for every block |
| `make emit` | refreshes the committed views in `designs/` from the sizings |
| `make fit` | refreshes the device fits and the device tables in `data/fits` (doc/fits.md) |
| `make predict` | refreshes the committed predictions, `designs/vref500/predictions.json`, from the sizing and `data/fits` (doc/solver.md); `make predictions-vref500` writes them into `build/predictions` for the tc bench |
| `make lock` | copies the locked specification into `signoff/` |

By default signoff, the fit and the stand-in each use every core that the process's CPU affinity
allows. `make JOBS=N` caps all three at N ngspice runs at a time, for example `make JOBS=1` on a
shared machine.

### What prints, and how long it takes

The stages of `make check` on two cores, with what each prints, from the run of doc/ci_time.md:

| Stage | Time on 2 cores | What prints |
|---|---|---|
| views, device fits and tables (`make fits`) | 1.5 min | a line per finished ngspice run, then each corner's worst figures |
| unit tests | 3 min | a dot per test |
| predictions | 1 min | a line per finished corner |
| `signoff extract` and the stand-in | 3 min | a line per finished run, then a line per row and point, then `CONTINUATION OPEN` |
| `signoff run`, checks before spec | under a minute | a line per check |
| `signoff run`, spec | 12 min | nothing until the check ends |
| `signoff run`, faults | 6 min | nothing until the check ends, then the verdict |
| `make check` in all | 26 min | |

`make` runs every stage but the unit tests. The times are from a run confined to two cores of an
8-core machine (doc/ci_time.md).

### The verdict

The last line that signoff prints is its verdict. SIGNOFF PASS means that the block is signed off.
SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI prints at
the end, and SIGNOFF FAIL means that something failed that is not listed there. When every step of
the recipe passes, the verdict is also the last line of `make`. When the stand-in or signoff fails,
make adds a line of its own after the verdict, `make: *** [Makefile:45: signoff-vref500] Error 1`,
and `make check` adds a third, `make: *** [Makefile:64: check] Error 1`. The verdict is then the
last line that starts with `SIGNOFF`. The stand-in runs just before `signoff run` and fails the
recipe on its own when one of its runs crashes, when it finds a second DC solution, or when the
kit's mode and the default mode part at a point it judges.

## The tool

Each command is `python3 -m bortune COMMAND`, run from the project's root with `PYTHONPATH=.`
(`--help` after a command lists its options).

| Command | What it does |
|---|---|
| `emit DESIGN [--out DIR]` | writes a design's schematic, symbol, netlist, layout script and benches, into the design folder unless `--out` names another |
| `build DESIGN [--out DIR]` | emits into `build/views/CELL` and draws the layout with Magic into `build/gds` and `build/mag/CELL` |
| `area DESIGN` | prints the summed gate area of a design's sizing |
| `measure BENCH CELL` | prints a bench's figures from the run folder that `SIGNOFF_DIR` names (signoff calls it) |
| `fit [--out DIR] [--biases] [--sweeps DIR] [--jobs N]` | fits the thesis's device laws to ngspice sweeps at every corner, and characterises every device geometry of `designs/vref500` alone into its tables; `--sweeps` fits again on the runs that `--keep` left |
| `predict DESIGN [--out FILE] [--fits DIR] [--jobs N] [--corner NAME]` | solves the design's node equations from its sizing and the committed device tables at every corner and supply of its limits (or at the corners named), and writes its predictions (no ngspice run) |
| `plot CELL OUT.png` | draws VREF against temperature at every corner and supply from the last signoff run's tc runs, a panel per supply, with the output window of the cell's limits |
| `continuation CELL [--jobs N]` | runs the upward DC sweep, and a sweep down and back up for hysteresis, on the extracted netlist in ngspice's default mode, and holds the block's operating point there against the kit's mode |

A design folder holds `sizing.json`, whose kit must be the one `PDK` names. Every command checks
its input first and stops with one line naming what is wrong. Its outputs are written into
`build/staging` and moved into place only when all of them exist, so a failed run leaves the
earlier outputs whole. A failed fit keeps its run folder, `build/fit-run`, for a look at the
ngspice logs.

Each block's testbenches are ngspice decks that `emit` writes next to its views
(`designs/vref500/benches/`, doc/benches.md), and `measure` turns what they wrote into the figures
that signoff judges. `continuation` is an own run of the upward DC sweep that stands in for the
rows signoff can't judge (see `signoff/pending`), with a second run that sweeps down from 1.98 V
and back up, so that a second DC solution shows as two branches, and a third that solves the block
in the kit's mode from the sweep's node voltages (doc/continuation.md). A crashed run, a second
branch or a disagreement of the two modes fails it whatever the pending list holds, while a
measured miss is open only when `signoff/pending` lists it. Every other ngspice run of the tool
reads a start-up file in the kit's mode (`ngbehavior=hsa`), as signoff does. The block's own
`stability` bench and its headroom rows are in `signoff/vref500.toml` beside the locked rows.

## Tests

`make test` runs the unit tests (`PYTHONPATH=. python3 -m pytest -q tests`); their inputs are in
`tests/cases`. `tests/faults` holds the deliberate bugs that signoff plants in a copy of the tree
to check that the benches catch them.
