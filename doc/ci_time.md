# CI time

Measured by `bash .ci/run` on a clean clone of main with an empty HOME, on this 8-core machine,
at the commit "Companion note of the first cut, second-review cases, CI stage times". The whole
run took 53 s of wall time; CI's limit is 60 minutes, on a machine that may have only 2 cores.

| Stage | Time | Source |
|---|---|---|
| venv and pip install (NumPy, SciPy, Matplotlib, pytest) | 23 s | `CI time` line of `.ci/run` |
| unit tests (32) | 7.4 s | pytest's closing line |
| `bortune build designs/vref500` (emit, xschem netlist, Magic probe and layout) | about 3 s | make's recipe, timed by hand |
| `signoff run signoff/vref500.toml` | about 20 s | drc 9 s, lvs 3 s, pex 2 s, faults 10 s, as signoff prints them |
| `make check` in all | 30 s | `CI time` line of `.ci/run` |

No bench runs yet. The plan's estimate for the benches of the three blocks is about 360 ngspice
runs of 4 to 6 s each, which is what this table must make room for.
