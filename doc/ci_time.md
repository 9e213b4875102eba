# CI time

Measured by `bash .ci/run` on a clean clone of main with an empty HOME, at the commit "The node-D
fault runs with --release", confined to two cores of this 8-core AMD EPYC machine with
`taskset -c 0,1`, as on a 2-core CI machine. The whole run took 38 min 20 s of wall time and
ended with rc 0. CI's limit is 60 minutes.

| Stage | Time | Source |
|---|---|---|
| venv and pip install (NumPy, SciPy, Matplotlib, pytest) | 14 s | `CI time` line of `.ci/run` |
| unit tests (267 passed, 1 expected failure; some run ngspice, Magic and xschem) | 53 s | pytest's closing line |
| `make fits`: own biases and device fits at five corners into build/fits (15 ngspice runs on 2 workers) | 31 s | the fit's closing line |
| `signoff run`, checks other than spec | drc 7 s, lvs 2 s, pex 2 s, faults 50 s (three faults) | as signoff prints them |
| `signoff run`, spec (175 bench runs at five corners, 30 mismatch samples) | 1767 s | as signoff prints it |
| `make check` in all | 2286 s | `CI time` line of `.ci/run` |

The spec check is three quarters of the run, and the startup bench is most of that: its 60 runs
took 2437 s of ngspice time in an earlier 2-core run of the same design, because the upward DC
sweep that gives each run its reference value falls back to ngspice's transient op at most
points below about 0.6 V, where the output-fed core is off at femtoampere currents. The dcsweep
bench took 649 s there for the same reason. The rest of `make check` (the build, `signoff
extract`, the stand-in's 30 runs and signoff's own start) took about 6 minutes.

The stack_gates_node_d fault is not in that time. It runs with `signoff run --release`, because
its 60 startup runs on the dead block took 2466 s at two runs at a time in a whole run outside
CI (where it was caught), and with it CI would pass 60 minutes.

The first cut took 9 min 37 s for `make check` on two cores, with 382 s for the spec check.
