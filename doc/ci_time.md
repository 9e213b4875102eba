# CI time

Measured by `bash .ci/run` on a clean clone of main with an empty HOME, on this 8-core machine,
at the commit "Device laws of the thesis and their fits at every corner, compared again in CI".
The whole run took 4 min 36 s of wall time and 22 min of CPU time. CI's limit is 60 minutes, on
a machine that may have only 2 cores.

| Stage | Time | Source |
|---|---|---|
| venv and pip install (NumPy, SciPy, Matplotlib, pytest) | 18 s | `CI time` line of `.ci/run` |
| unit tests (83, of which the fit tests run ngspice) | 18.5 s | pytest's closing line |
| `bortune build designs/vref500` (emit, xschem netlist, Magic probe and layout, benches) | about 3 s | make's recipe, timed by hand |
| `make fits`: own biases and device fits at five corners into build/fits (10 ngspice runs on 3 workers) | 48 s | the fit's closing line |
| `signoff run signoff/vref500.toml`, checks other than spec | drc 6 s, lvs 2 s, pex 2 s, faults 18 s (three faults, one of them re-simulating vref_high) | as signoff prints them |
| `signoff run`, spec (165 bench runs at five corners, 30 mismatch samples) | 149 s | as signoff prints it |
| `signoff extract` and the upward-sweep stand-in (15 ngspice runs) | about 30 s | timed by hand before this run |
| `make check` in all | 258 s | `CI time` line of `.ci/run` |

The spec check is about half of it, and the startup bench's 60 transient runs are most of that.
signoff spreads the runs over the cores and the fit uses at most three workers, so on 2 cores
the spec check should take about four times as long, near 10 minutes, and the whole run about
15 minutes, which leaves room for the other two blocks.
