# CI time

Measured by `bash .ci/run` on a clean clone of main with an empty HOME, at the commit "CI time:
the fit first, keeping its runs for the emulated-host test" (0078288), confined to two cores of
this 8-core AMD EPYC machine with `taskset -c 0,1`, as on a 2-core CI machine, with the other
cores nearly idle. `make check` took 1581 s (26 min 21 s) and the run, venv included, 26 min
38 s. It ended with rc 0 and the verdict SIGNOFF OPEN. CI's limit is 60 minutes, and this issue's
bound for one block is 30 minutes, so that a second block fits in the hour.

The stage times come from the times at which the run's lines appeared, read every 5 s.

| Stage | Time | Share of the hour | What it prints |
|---|---|---|---|
| venv and pip install (NumPy, SciPy, Matplotlib, pytest) | 16 s | 0.4 % | pip's own lines only on an error |
| views, own biases, device fits and tables (`make fits`, 20 ngspice runs on 2 workers, runs kept in build/fit-run) | 90 s | 2.5 % | a line per finished run, then each corner's worst budgets and condition |
| unit tests (545 passed, 4 expected failures) | 176 s | 4.9 % | a dot per test |
| predictions at five corners and three supplies (no ngspice run) | 55 s | 1.5 % | a line per finished corner |
| `signoff extract` | 5 s | 0.1 % | the extracted netlist's name |
| the stand-in: 15 upward runs, then 9 hysteresis runs and 15 mode comparisons | 166 s and 25 s | 5.3 % | a line per finished run, then a line per row and point and the verdict |
| `signoff run`, checks other than spec and faults | 6 s | 0.2 % | a line per check |
| `signoff run`, spec (175 bench runs at five corners, 30 mismatch samples) | 707 s | 19.6 % | nothing until the check ends |
| `signoff run`, faults (six faults, the node-D fault among them) | 359 s | 10.0 % | nothing until the check ends, then the verdict |
| `make check` in all | 1581 s | 43.9 % | |

The spec check's ngspice time by bench, summed over its runs: dcsweep 902 s (15 runs), line
154 s, tc 137 s, startup 100 s (60 runs), op 26 s, psrr 23 s and stability 22 s. The dcsweep
runs are most of it, because under the kit's mode the upward sweep restarts with gmin stepping
at most of its points (pending rows vref500:spec:dc_start_current and dc_start_vref). Each fault
copies the tree, builds what its patch touches and runs its check. From start to end, with the
faults running side by side, ptat_slope_sign took 226 s and ptat_slope_sign_vref 196 s (each
rebuilds the predictions and runs 15 tc runs), stack_gates_node_d 155 s (60 startup runs on the
dead block), rref_double 67 s and the two layout faults 4 to 10 s.

## What changed since the run before

The run recorded before this one (the commit "CI time: the maths library masked for the fit and
the predictions alone", on a day when the machine ran about 1.7 times slower) took 4109 s
without the node-D fault, which then ran only with `--release`. These changes brought it down:

| Change | Stage | Before | After |
|---|---|---|---|
| The startup bench takes its reference from an op, not an upward sweep (doc/benches.md) | spec | 2363 s | 717 s (run at 81f1566) |
| The node-D fault runs in CI; its 60 startup runs on the dead block no longer sweep | faults | 278 s, without it | 359 s, with it |
| Every deck includes its corner's section of the model library, not the `.lib` statement (doc/fits.md) | trap tests, fit | 132 s, 129 s | 5 s, 90 s |
| The stand-in leaves out a hysteresis run that can't change a verdict (doc/continuation.md) | stand-in | 571 s | 191 s |
| The emulated-host test refits on the fit's kept runs, and it and the fault test predict one corner | unit tests | 712 s | 176 s |

The intermediate runs, each on two cores of the same machine while another run used two other
cores: at 81f1566 (the op reference only) `make check` took 2477 s, and at eac50bb (with the
model library's sections and the stand-in's order) 1728 s.

## A second block

`vref300` will add its own predictions, stand-in, spec check and faults. With the figures above,
a block of the same benches costs about 1320 s (22 minutes) and the shared stages (venv, fits,
unit tests) about 280 s, so two blocks come to about 49 minutes on two cores, inside the hour
with 11 minutes to spare. The dcsweep runs (about 450 s of each block's
spec check) are the largest single item, and the device fits of a second sizing will add their
own runs.
