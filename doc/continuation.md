# Hysteresis check of the stand-in

`python3 -m bortune continuation CELL` makes two ngspice runs at each corner and temperature
that the dc_start rows name: the upward sweep of the built dcsweep deck, as before, and a
hysteresis run. Its deck is the dcsweep deck's lines up to `.control` (title, DUT, gmin, VSUP,
load) with a control section of its own, written by `bortune/continuation.py`:

```
alter VSUP dc = 1.98
op                       the working point at 1.98 V
dc VSUP 1.98 0 -0.01     downward, each point from the last
alter VSUP dc = 0
op
dc VSUP 0 1.98 0.01      return, each point from the last
```

with a mark before each `op` and each `dc`. The progress lines count both runs (30 for vref500).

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
