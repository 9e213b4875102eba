# CI time

Measured by `bash .ci/run` on a clean clone of main with an empty HOME, on this 8-core machine,
at the commit "Scheme study of the stack-gate bias, overdrive at the top of R_ref, rref_double
fault with an explicit segment count". The whole run took 3 min 25 s of wall time and 19 min of
CPU time. CI's limit is 60 minutes, on a machine that may have only 2 cores.

| Stage | Time | Source |
|---|---|---|
| venv and pip install (NumPy, SciPy, Matplotlib, pytest) | 16 s | `CI time` line of `.ci/run` |
| unit tests (65) | 6.1 s | pytest's closing line |
| `bortune build designs/vref500` (emit, xschem netlist, Magic probe and layout, benches) | about 3 s | make's recipe, timed by hand |
| `signoff run signoff/vref500.toml`, checks other than spec | drc 7 s, lvs 2 s, pex 2 s, faults 20 s (three faults, one of them re-simulating vref_high) | as signoff prints them |
| `signoff run`, spec (165 bench runs at five corners, 30 mismatch samples) | 134 s | as signoff prints it |
| `signoff extract` and the upward-sweep stand-in (15 ngspice runs) | about 30 s | timed by hand before this run |
| `make fits`: own biases and device fits at five corners into build/fits (10 ngspice runs on 3 workers) | 52 s | the fit's closing line, in a `make check` run after this table's CI run |
| `make check` in all | 189 s | `CI time` line of `.ci/run` |

The spec check is nearly all of it, and the startup bench's 60 transient runs are most of that.
signoff spreads the runs over the cores, so on 2 cores the spec check should take about four
times as long, near 10 minutes, which leaves room for the other two blocks.
