# CI time

Measured by `bash .ci/run` on a clean clone of main with an empty HOME, at the commit "Docs: the
solver, the device tables' route and error, the design review's findings 1, 4, 18 to 21",
confined to two cores of this 8-core AMD EPYC machine with `taskset -c 0,1`, as on a 2-core CI
machine. `make check` took 42 min 1 s and the run ended with rc 0. CI's limit is 60 minutes.

| Stage | Time | Source |
|---|---|---|
| venv and pip install (NumPy, SciPy, Matplotlib, pytest) | 14 s | `CI time` line of `.ci/run` |
| unit tests (301 passed, 1 expected failure; some run ngspice, Magic and xschem, one the predict command on a patched copy) | 101 s | pytest's closing line |
| `make fits`: own biases, device fits and device tables at five corners into build/fits (20 ngspice runs on 2 workers) | 73 s | the fit's closing line |
| `make predictions-vref500`: the solver at five corners and three supplies (no ngspice run) | 32 s on 2 worker processes | predict's closing line |
| `signoff run`, checks other than spec | drc 5 s, lvs 2 s, pex 2 s, faults 208 s (five faults) | as signoff prints them |
| `signoff run`, spec (175 bench runs at five corners, 30 mismatch samples) | 1706 s | as signoff prints it |
| `make check` in all | 2521 s | `CI time` line of `.ci/run` |

`python3 -m bortune predict designs/vref500 --jobs 1`, confined to one core with `taskset -c 0`,
took 50 s on the idle machine and made no ngspice run (its file says `"ngspice_runs": 0`). The
two ptat_slope_sign faults each rebuild the predictions and run the tc bench at five corners and
three supplies; with the three layout and sizing faults they took 208 s on two cores.

The unit test count of that run is before the commits that added the check's margin tests and the
slope-sensitivity cases (tests/test_solver.py).

The spec check is three quarters of the run, and the startup bench is most of that: its 60 runs
took 2437 s of ngspice time in an earlier 2-core run of the same design, because the upward DC
sweep that gives each run its reference value falls back to ngspice's transient op at most
points below about 0.6 V, where the output-fed core is off at femtoampere currents. The dcsweep
bench took 649 s there for the same reason. The rest of `make check` (the build, `signoff
extract`, the stand-in's 30 runs and signoff's own start) took about 6 minutes.

The stack_gates_node_d fault is not in that time. It runs with `signoff run --release`, because
its 60 startup runs on the dead block took 2466 s at two runs at a time in a whole run outside
CI (where it was caught), and with it CI would pass 60 minutes.

Before the solver, at the commit "The node-D fault runs with --release", the same run took 38 min
20 s (`make check` 2286 s, spec 1767 s, three faults in 50 s). The first cut took 9 min 37 s
for `make check` on two cores, with 382 s for the spec check.
