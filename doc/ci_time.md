# CI time

Measured by `bash .ci/run` on a clean clone of main with an empty HOME, at the commit "Fits on
fixed floating-point paths, written again on them", confined to two cores of this 8-core AMD EPYC
machine with `taskset -c 0,1`, as on a 2-core CI machine. The whole run took 9 min 51 s of wall
time. CI's limit is 60 minutes.

| Stage | Time | Source |
|---|---|---|
| venv and pip install (NumPy, SciPy, Matplotlib, pytest) | 14 s | `CI time` line of `.ci/run` |
| unit tests (205 passed, 1 expected failure; some run ngspice, Magic and xschem) | 74 s | pytest's closing line |
| `make fits`: own biases and device fits at five corners into build/fits (15 ngspice runs on 2 workers) | 51 s | the fit's closing line |
| `signoff run`, checks other than spec | drc 5 s, lvs 2 s, pex 2 s, faults 26 s (three faults) | as signoff prints them |
| `signoff run`, spec (165 bench runs at five corners, 30 mismatch samples) | 382 s | as signoff prints it |
| `make check` in all | 577 s | `CI time` line of `.ci/run` |

The spec check is two thirds of the run, and the startup bench's 60 transient runs are most of
that. The rest of `make check` (the build, `signoff extract`, the stand-in's 15 runs and
signoff's own start) took about 35 s.

`make` alone, on another clean clone of the same commit confined to two other cores, took
8 min 25 s from the end of the venv install to signoff's verdict, with 43 s for the fit and
392 s for the spec check.
