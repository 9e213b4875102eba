# Bortune

Bortune sizes a start-up-free, MOS-only voltage reference for SKY130 (and a ring oscillator
clocked from it) for least gate area, and proves each result on blocks it sizes, draws and signs
off. It writes each block's xschem schematic and symbol, has xschem netlist them, and writes a
Magic Tcl script that draws the layout with the kit's device generator.

| Command | What it does |
|---|---|
| `make` | the main job on the default block, `vref500`: emit, netlist, layout, `signoff run` |
| `make check` | every unit test, then `signoff run` on every block, whole |

The flow needs `signoff`, the sign-off command of this machine, besides Magic, Netgen, ngspice,
xschem and the sky130A kit under `$PDK_ROOT`, and a Python with NumPy, SciPy and Matplotlib
(`.ci/run` makes one under `build/venv`; put its `bin` first on PATH). A block is signed off only when the last line of
its `signoff run` says SIGNOFF PASS. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`, which CI prints at the end.

Each block's testbenches are ngspice decks that `bortune emit` writes next to its views
(`designs/vref500/benches/`); `python3 -m bortune measure` turns what they wrote into the figures
that `signoff` judges. `make check` also runs `python3 -m bortune continuation`, an own run of
the upward DC sweep that stands in for the rows signoff can't judge (see `signoff/pending`).

`make emit` refreshes the committed views in `designs/` from the sizings, `make fit` refreshes the
device fits in `data/fits` (doc/fits.md), and `make lock` copies the locked specification into
`signoff/`.
