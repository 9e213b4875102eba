# CI time

Measured by `bash .ci/run` on a clean clone of main with an empty HOME, at the commit "CI time:
the maths library masked for the fit and the predictions alone", confined to two cores of this
8-core AMD EPYC machine with `taskset -c 0,1`, as on a 2-core CI machine, with the other cores
idle. `make check` took 68 min 29 s and the run ended with rc 0. CI's limit is 60 minutes, so on
two cores the run is now over it; on this machine's 8 cores the final run of this issue took
1596 s at the commit "Fits and predictions the same on every host" (with the maths library masked for signoff too).

| Stage | Time | What it prints |
|---|---|---|
| venv and pip install (NumPy, SciPy, Matplotlib, pytest) | 21 s | pip's own lines only on an error |
| unit tests (429 passed, 4 expected failures) | 712 s | a dot per test; the emulated-host test (tests/test_hosts.py) and the trap bounds of tests/test_kit.py hold the dots still for minutes |
| `views-vref500`: schematic, netlist, layout | 7 s | the build's commands |
| `make fits`: own biases, device fits and device tables at five corners into build/fits (20 ngspice runs on 2 workers) | 129 s | a line per finished run, then each corner's worst budgets and condition |
| `make predictions-vref500`: the solver at five corners and three supplies (no ngspice run) | 52 s | a line per finished corner |
| `signoff extract` | 2 s | the extracted netlist's name |
| the stand-in: 30 upward and hysteresis runs, then 15 mode comparisons | 531 s and 40 s | a line per finished run, then a line per row and point and the verdict |
| `signoff run`, checks other than spec and faults | 10 s | a line per check |
| `signoff run`, spec (175 bench runs at five corners, 30 mismatch samples) | 2363 s | nothing until the check ends |
| `signoff run`, faults (five faults) | 278 s | nothing until the check ends, then the verdict |
| `make check` in all | 4109 s | |

The machine ran slower on this day than in the runs recorded before: the predict command of the
commit "Pending: the node-D fault's row gives the CI time measured with the solver", confined to
one core, took 89 s here against the 50 s recorded for it, and this issue's predict took 90 s
on the same core. Part of the rest is this issue's own: the unit tests grew from 101 s to
712 s, most of it the emulated hosts (a fit with its ngspice runs, three fits on the kept
runs and two predictions) and the trap bounds of the kit's mode (about 80 ngspice runs of 3.4 s
each, one run a bound because ngspice stops at the first failing model), and the stand-in's mode
comparisons add 40 s. A run in which signoff's ngspice also ran on the masked maths library
(the commit "Benches: how far the figures move") took 4245 s, its spec check 2516 s; ngspice
runs about 16 % slower on those variants, which is why they are now masked for the fit and the
predictions alone.

The spec check is most of the run, and the startup bench is most of that: the upward DC sweep
that gives each of its 60 runs its reference value falls back to ngspice's transient op at most
points below about 0.6 V, where the output-fed core is off at femtoampere currents. The next
issue takes that reference once per corner, temperature and supply by a bounded method.

The stack_gates_node_d fault is not in that time. It runs with `signoff run --release`, because
its 60 startup runs on the dead block took 2466 s at two runs at a time in a whole run outside
CI (where it was caught), and with it CI would pass 60 minutes further.

Earlier runs on two cores: at the commit "Docs: the solver, the device tables' route and error,
the design review's findings 1, 4, 18 to 21" `make check` took 2521 s (spec 1706 s, unit tests
101 s, faults 208 s); at "The node-D fault runs with --release" 2286 s; the first cut 577 s.
