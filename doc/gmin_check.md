# gmin check of the start-up benches

The start-up benches run with gmin = 1e-15, because at -40 C ngspice's default gmin of 1e-12 S
on every junction feeds node D more current than M3 really leaks. The plan asks that the
verdicts be the same at 1e-12. We ran `dcsweep` and the 1000 us `startup` once more with
gmin = 1e-12 at tt and -40 C, outside CI, on the extracted first cut, with decks that differ from
the built ones only in that option (`signoff sim` on a scratch configuration under `build/`).

| Bench | Where | gmin = 1e-15 | gmin = 1e-12 | Verdicts |
|---|---|---|---|---|
| startup, 1000 us ramp | tt, -40 C, 1.62 V | settle_us = 0 (VREF 488.6 mV) | settle_us = 0 (VREF 488.7 mV) | agree |
| startup, 1000 us ramp | tt, -40 C, 1.98 V | settle_us = 0 (VREF 497.3 mV) | settle_us = 0 (VREF 497.4 mV) | agree |
| dcsweep under signoff (ngbehavior=hsa) | tt, -40 C | 109 restarts after the first point, no figure | 71 restarts, no figure | agree (both refused) |
| dcsweep stand-in, ngspice's default mode | tt, -40 C | 4 restarts after the first point, no figure | no restart; idd_min_ua = 1.054, vref_min_mv = 488.7 | differ |

The start-up transient gives the same verdict at both values. The upward sweep does not: in
ngspice's default mode the sweep at -40 C is a clean continuation at 1e-12 and restarts below 1 V
at 1e-15, where the block is still off and its node currents are at leakage level. This is the
difficulty the plan expected at the cold corner, and it leaves the dc_start rows at -40 C
unmeasured (the continuation rows of `signoff/pending`). Under signoff's ngspice settings the
sweep restarts at most points at both values, so there the rows can't be judged at all.

The stand-in's restart count in the last row was taken when it stored ngspice's stdout and then
its stderr, so the first point's own stepping counted as a restart too. It now reads them in
ngspice's order (doc/continuation.md). On the schematic netlist of the first cut, which gives
the same 4 under the old count, the sweep at tt, -40 C restarts 2 times; the verdict (refused)
stands.

On the output-fed core the start-up verdict was checked again on its schematic netlist with plain
ngspice decks of the startup bench's conditions, outside the flow: all 60 cases (five corners,
-40, 27 and 125 C, 1.62 and 1.98 V, both ramps) start at gmin = 1e-12 as at 1e-15, the slowest
settling 106 us after its ramp.
