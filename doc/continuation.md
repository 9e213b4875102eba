# Hysteresis and mode checks of the stand-in

`python3 -m bortune continuation CELL` makes three ngspice runs at each corner and temperature
that the dc_start rows name: the upward sweep of the built dcsweep deck, as before, a hysteresis
run and a mode comparison. The first two run in ngspice's default mode and the third in the
kit's mode (`ngbehavior=hsa`), as signoff runs its decks. Each run folder gets its start-up file
from `bortune.kit.spice_environment`. The hysteresis deck is the dcsweep deck's lines up to
`.control` (title, DUT, gmin, VSUP, load) with a control section of its own, written by
`bortune/continuation.py`:

```
alter VSUP dc = 1.98
op                       the working point at 1.98 V
dc VSUP 1.98 0 -0.01     downward, each point from the last
alter VSUP dc = 0
op
dc VSUP 0 1.98 0.01      return, each point from the last
```

with a mark before each `op` and each `dc`. The upward runs go first (15 for vref500, counted
on `continuation:` progress lines), then the hysteresis runs and the mode comparisons together
(`hysteresis and modes:`). Each deck includes its corner's section of the kit's model library
line by line, because ngspice's `.lib` statement reads every section of the library first and
costs about 4 s a run against 0.3 s.

A hysteresis run is left out where the upward sweep is refused and ran ngspice's transient op.
Its points then need not be DC solutions, so no leg can show a second one (see the verdicts
below), and the rows stay refused whatever the legs give. The line then reads `hysteresis ...:
not compared: not run, ...`. On vref500 that drops the five runs at -40 C, which took 71 to 141
s each in the whole run of `.ci/run` at commit 9635a40 and were all refused.

## Hysteresis check

**Verdict.** From 1.62 to 1.98 V, each point of the downward and the return sweep is compared
with the upward sweep at the same supply. They agree when VREF is within 1 mV and the supply
current within 1 % of the upward value plus 1 nA. The tolerance comment in `continuation.py`
gives the reasons: twice ngspice's Newton bound on VREF, and 15 times the largest difference
seen on the first cut. Each corner and temperature prints a `hysteresis` line after its two
rows:

- `one branch`: both sweeps agree and neither restarted after its first point.
- `two branches`: the line names the worst point's supply and its two values, and both rows at
  that point read `failed`. This fails the check whatever `signoff/pending` holds, because a
  second DC solution is a fault of the block, not of the tool.
- `refused`: a sweep restarted after its first point (the dcsweep deck's rule, read on each
  leg's part of the log). The rows read `refused` and are open only if pending lists them.
- `crashed`: a missing or garbled output or log. This fails the check, like a crashed upward
  run.

A restart refuses a pass but does not excuse a difference. Every point that Newton, gmin
stepping or source stepping gives is a converged DC solution, so two different values at one
supply are two solutions. The one exception is ngspice's transient op, which keeps the state
at the end of a 10 us transient and need not be a DC solution. A difference in a run that used
it is therefore refused instead of failed.

**What ngspice does.** `dc` solves its first point from fresh junction guesses (MODEINITJCT in
`dctrcurv.c`), whatever ran before. The downward sweep therefore starts from the solution that
ngspice finds afresh at 1.98 V, and the `op` before it is that same solve (same stepping),
there for the restart rule. If the fresh solution is not the point the upward sweep reached,
the two already differ at 1.98 V. The return sweep starts at 0 V, where every node is at 0 V,
so it usually retraces the upward sweep exactly. At ss, -40 C it took another path below 1 V,
because ngspice's predictor starts from the states left by the downward sweep.

**Log order.** ngspice writes its stepping notes to stderr and the marks to stdout. An earlier
version of the stand-in stored stdout followed by stderr, so every note landed after the mark,
and the first point's own stepping counted as a restart. Both runs read one pipe in ngspice's
order.
On the schematic netlist of the first cut at the 15 points, this turns tt, ff and sf at -40 C
from 4 restarts into 2, and changes no verdict. A sweep whose only stepping is at its first
point is no longer refused.

**First cut, before the output-fed core** (designs/vref500/vref500.spice at 49f5547, schematic netlist, not the extracted
one, 8 cores, 32 s). The upward sweep meets both rows at 10 of the 15 points. The hysteresis
run agrees at 7 of them: tt, ss and fs at 125 C, and ff and sf at 27 and 125 C. It is refused
at tt, ss and fs at 27 C (the downward sweep restarts once or twice; at tt it restarts at
1.96 V) and at every -40 C point. At all 15 points the legs stayed within 65 uV and 0.0023 % of
the upward sweep from 1.62 to 1.98 V. Result: `CONTINUATION OPEN: 14 met, 16 open`.

**Dead state** (tests/cases/continuation/vref500_dead_state.spice: the first cut with the
stack and M2C gates on node D, as in doc/dead_state.md; tt, 27 C). The upward sweep stays dead
(13.8 pA at 1.98 V). The downward sweep starts from a second solution that draws 0.26 uA with
VREF 42 mV lower, and keeps it down to 1.62 V: `two branches`, and the check fails.

**Output-fed core** (the extracted netlist of `make signoff-vref500`, 7 jobs). The upward sweep
meets both rows at 6 of the 15 points: every corner at 125 C and ff at 27 C, with 0.463 uA and
454 mV at worst (sf, 125 C). At each of those 6 the hysteresis run finds one branch. At -40 C
every corner restarts (21 to 48 times on the upward sweep, below the supply where the block
turns on), and so do tt, ss, sf and fs at 27 C (once to four times), so those points are
refused. Result: `CONTINUATION OPEN: 12 met, 18 open`.

## Mode check

signoff runs every deck in the kit's mode, and the stand-in can't, because the upward sweep
restarts there. The two modes give a multi-finger device different currents, so the check makes
sure at each point that the default mode gives the kit's working point.

**What runs.** The upward deck also writes every vector of its sweep (`wrdata nodes.txt all`,
right after its `dc` line). After the upward runs, a third deck solves the block
in the kit's mode at 1.62, 1.71, 1.80, 1.89 and 1.98 V. It holds the bench's DUT, supply and
load once for each supply, as copies of one subcircuit, and each copy gets the upward sweep's
node voltages at its supply as `.nodeset` lines. One `op` solves all five copies, in about 5 s
at tt, 27 C. The nodesets hold every node at the default mode's solution for the first Newton
iterations and then let go, so the kit's op starts on the state that the upward sweep reached.

This matters on a block with two DC states. On the dead-state netlist above, a fresh op in the
kit's mode finds the working state (0.26 uA) while the upward sweep stays dead, which would read
as a mode difference of 42 mV. From the nodesets the kit's op stays on the dead state and agrees
with the upward sweep within 18 uV. The nodesets do not pull a solution either: at ss, 125 C on
vref500 a fresh op in the kit's mode (gmin stepping, no nodesets) lands within 2.7 uV and
0.0004 % of the op from the nodesets.

**Verdict.** At each supply, VREF and the supply current of the kit's op are compared with the
upward sweep's. They agree when VREF is within 2 mV and the current within 1 % of the upward
value plus 1 nA. The tolerance comment in `continuation.py` gives the reasons: ngspice's Newton
bound (0.5 mV and 0.1 %) plus the largest difference measured on vref500 (0.86 mV and 0.33 %),
with room to spare. Each point prints a `modes` line after its `hysteresis` line:

- `agree`: the line gives both differences at each supply.
- `disagree`: the line names the worst supply with both modes' values, and both rows at that
  point read `failed`. This fails the check whatever `signoff/pending` holds.
- `crashed`: a missing or garbled node table, modes table or log. This fails the check.
- `not compared`: the upward run crashed, which fails the check already.

A note at the end of the line says when the kit's op needed gmin or source stepping from the
nodesets. It has not on vref500.

**The modes at ss and ff.** The modes differ even for single-finger devices at ss and ff, while
tt, sf and fs agree within 0.001 %. The table gives the current of one device in the kit's mode
against the default one, at 27 C with |VGS| = 0.55 V and |VDS| = 0.9 V.

| device | ss | ff |
| --- | --- | --- |
| nfet W = 10 um, L = 1 um | +0.21 % | -0.19 % |
| nfet W = 1 um, L = 10 um | -1.9 % | +1.8 % |
| nfet W = 9.25 um, L = 10 um | 0 | 0 |
| pfet W = 10 um, L = 1 um | +0.05 % | -0.07 % |
| pfet W = 15 um, L = 0.5 um | -0.62 % | +0.74 % |

**Output-fed core** (the extracted netlist of `signoff extract -j 3 --out
build/signoff-extract/vref500 signoff/vref500.toml`, then `python3 -m bortune continuation
vref500 --jobs 3`, 6 min 16 s against 5 min 39 s without the mode check). The modes agree at all
15 points, and no kit's op needed stepping. The table gives the largest difference over the five
supplies at each point, and the supply where it is.

| corner | -40 C | 27 C | 125 C |
| --- | --- | --- | --- |
| tt | 5.6 uV, 0.0023 % (1.62 V) | 0.5 uV, 0.00016 % (1.62 V) | 0.2 uV, 0.00007 % (1.71 V) |
| ss | 360 uV, 0.33 % (1.98 V) | 223 uV (1.62 V), 0.15 % (1.98 V) | 855 uV, 0.068 % (1.62 V) |
| ff | 374 uV, 0.33 % (1.98 V) | 149 uV (1.62 V), 0.16 % (1.98 V) | 763 uV, 0.064 % (1.62 V) |
| sf | 7.5 uV, 0.0032 % (1.62 V) | 0.22 uV, 0.00008 % (1.62 V) | 0.21 uV, 0.00008 % (1.62 V) |
| fs | 5.3 uV, 0.0019 % (1.62 V) | 1.9 uV, 0.00065 % (1.62 V) | 0.37 uV, 0.00009 % (1.62 V) |

At tt, sf and fs the differences are Newton's own. At ss and ff they are the device differences
above, smooth over the supply. The default-mode runs now also set `ng_nomodcheck`, as every
start-up file of the tool does. Every other line and the verdict are as before:
`CONTINUATION OPEN: 12 met, 18 open`.

**Multi-finger mirror** (tests/cases/continuation/multi_finger_mirror.spice; tt, 27 C). A pfet of
one 2 um finger mirrors into a pfet of four 2 um fingers at L = 1 um, which feeds a long nfet in
triode. The kit's mode raises VREF from 499 to 625 mV at 1.62 V and from 861 to 1093 mV at
1.98 V, and the supply current by 7 to 10 %. The upward sweep meets both rows and the hysteresis
run finds one branch, but the modes disagree and the check fails.
