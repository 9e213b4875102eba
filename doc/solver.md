# The solver and its predictions

`python3 -m bortune predict designs/vref500` solves the block's node equations at every corner of
`signoff/vref500.limits.toml` and every supply of its tc row, on the tc bench's temperature grid
(-40 to 125 C in 5 C steps), and writes `designs/vref500/predictions.json`. It reads the sizing
and the committed device tables in `data/fits/<corner>/vref500_tables.json`, and runs no ngspice:
the file says so in its `ngspice_runs` key. `make predictions-vref500` writes the same file into
`build/predictions/vref500.json`, where the tc bench's post step reads it, and signoff's rebuilt
check compares the two. `--corner NAME` (repeatable) solves only the named corners, which the
emulated-host and fault tests use to stay short. The code is in `bortune/solver/`.

## Device tables

Each device geometry of the sizing is characterised alone, with ideal sources on its terminals,
never inside the block (`bortune/solver/tables.py`, run by `python3 -m bortune fit`; see
doc/fits.md for the route and its measured error). A table holds, at temperature nodes 15 C apart,
the gate-source voltage that carries a given current per square at a grid of drain and body
biases. For the weak-inversion devices this is the thesis's eq. 3.13 read locally: the value at a
grid point is the law's threshold at that current (It pinned there) and the local n is the slope
between grid points; the saturated devices (square law, eq. 2.11) are read the same way. A stack
segment's table is in conductance per square I / (Vds W / L), on a linear grid, because in the
triode law (eq. 2.7) the gate voltage is linear in it. The junction currents of each drain and
source are tables of their own, from copies of the device with the other junction's area and
perimeter set to zero, and every table's channel current is the drain current less its drain
junction's. Temperature enters through a cubic spline over the nodes (the temperature
polynomials of Vth and n), the drain and body biases through cubic interpolation between grid
points: those are the additions to the thesis's laws, named as such in the code.

Each device has a window of biases that its place in the topology sets (`WINDOWS`). A solved
point outside its window, or next to a grid point that the device cannot reach at the solve's
temperature, is refused with a message that names the device.

The predict command reads and checks the tables of every corner before it solves anything. A
number that is not finite, an axis that does not rise, an array of the wrong shape, an unknown
gate voltage (null) between known points of the current axis, or a geometry other than the
sizing's fails at once, in one line that names the file. The fit writes null only for points
that a device cannot reach, and those lie in a run at one end of the current axis.

## Node equations

The unknowns are the voltage of every node but VDD and VSS (A, B, C, D, E, F, G, VG, VREF and the
stacks' 17 inner nodes) and, for each of the 10 transistors and 20 stack segments, the logarithm
of its current (or conductance) per square: 56 in all. The equations are Kirchhoff's at every node,
with every drain and source junction in the sum, and one device law per device: the table's gate
voltage at that current equals the one the nodes give. They are written from
`bortune.reference` (the topology and the stack-gate scheme), so a change of topology there reaches
the solver. A damped Newton iteration on a central-difference Jacobian solves them, each device
starting at the current that its table gives at typical node voltages; a temperature sweep starts
at 27 C and marches out both ways from each neighbour's solution.

## Slope model

`bortune/solver/slope.py`: at a solution, dx/dT = -J^-1 dr/dT. Only the tables and the junctions
hold temperature, so dr/dT has a row per device law and one per node, and each row's share of
dVREF/dT is a named term: ctat (M3), ptat (M2, with its body effect), rref_r1 and rref_r2 (the
stacks' drift, R_ref's own part split between the two ratios by the currents of R1 and R2), mirror
(M4, M5, M6, M5C, M6C), feed (M1, M2C, MD) and leakage (every junction). The predicted VREF(T) is
the level at 27 C from the direct solution plus the integral of the slope model (a cubic spline
through the slopes, integrated), so a wrong term moves the predicted curve; that is what the
ptat_slope_sign fault plants. The file also gives the slope at every temperature, the terms at
27 C, the curvature at 27 C (the slope's own derivative), the temperatures where the slope is
zero, and the balance temperature: where the slope equals the chord's slope over the span, which
is where a zero of the slope leaves the curve's two ends level (the middle of the span for a
parabola).

## Design check

`bortune/solver/check.py`, per corner at -40 C and 1.62 V, 27 C and 1.8 V, 125 C and 1.98 V:
the saturation margin of every transistor (vds less 2 Id / (gm n_w): the gm/Id estimate of
vdsat divided by the device's weak-inversion n, which gives 2 VT in weak inversion and about
(Vgs - Vth) / n in strong inversion, as BSIM's vdsat does),
its weak-inversion margin (decades of current below the point where its local n has risen to
1.2 times its weak-inversion value), the overdrive of the top segments of R_ref and R1 (the
triode law's threshold read from the segment table, at 50 mV of drain voltage as the tc bench's
copy has it), and the gain of the VG loop from the Jacobian of the circuit with the stacks' gates
moved onto a source held at VG. The start-up criterion at node D is not computed: the tables hold
no off-state currents yet (pending row bortune:solver:startup_d).

## Checks of the solver against second simulations and hand calculations

All in `tests/test_solver.py`, on the committed tables at tt:

| Figure | Solver | Against | Run |
|---|---|---|---|
| integrated VREF(T) against the directly solved one, 27 C level, 1.8 V | within 0.2 mV (the test's bar) | | unit test |
| supply current at 27 C, 1.8 V | 0.831794 uA | I4 + I5 + I6 = 0.831789 uA (the rest is well leakage) | unit test |
| V(B) at 27 C, 1.8 V | 106.8 mV | n VT ln(m I3 / I2) = 144.3 mV with M3's local n of 1.506; 0.74 of it, the body effect of M2 (finding 1) | unit test, bar 0.6 to 1.0 |
| M2's junction leakage at 125 C, 1.8 V (drain and source) | 4.98 nA | 5.04 nA, the body current of an ngspice operating point of M2 alone at the solved terminal voltages | unit test, bar 5 % |
| VG loop gain at 27 C, 1.8 V | -0.510 | -0.509, the second simulation of the core issue (doc/scheme_study.md, "The VG loop") | unit test, bar 5 % |
| R_ref's top overdrive at -40 C, 1.8 V | between 0.10 and 0.16 V | 0.127 to 0.129 V, the tc bench on the extracted block (doc/crossings.md) | unit test |

| saturation margins at ss, -40 C, 1.62 V | M1 65.6, M2 431.1, M5 38.9, M5C 243.4, M6 52.8 mV | the op bench's VDS - VDSAT on the extracted block: 73.8, 438.3, 59.3, 275.0, 72.7 mV | unit test, bar 40 mV below to 5 mV above |

Over the five corners at -40 C and 1.62 V the solver's margins of M1, M2, M5, M5C, M6 and M6C read
2 to 33 mV below the op bench's, the pMOS devices by the most. A first definition, vdsat =
2 Id / gm alone, read 1.7 to 2.7 times BSIM's vdsat (M5 96 against 35 mV at tt, -40 C, 1.8 V)
and put M5's margin near zero where the bench gives 62 mV; that comparison changed it.

The loop gain from the solver at the other points of the second simulation, from the committed
predictions: -0.120 at ss and -0.125 at fs (-40 C, 1.62 V), against -0.115 and -0.119; -0.852 at ff,
125 C, 1.98 V, against -0.864.

The triode law's threshold and BSIM's vth (which the tc bench uses) differ when hot: at 125 C the
table's threshold of R_ref's top segment at VREF is 575 mV at tt, against BSIM's 551 mV, and
cold they agree within 2 mV (700 against 701 mV). The solver's hot overdrive therefore reads
about 24 mV lower than the tc bench's.

## Run time

`python3 -m bortune predict designs/vref500 --jobs 1` took 50 s confined to one core with
`taskset -c 0`, and 21 s on five worker processes, on this machine, with no ngspice run: per
corner, three temperature sweeps of 35 solved points with the slope model at each, 21 line points
and the check at three points. Both wrote the same bytes as the committed file.

## Reproducible figures

`designs/vref500/predictions.json` is compared byte for byte with a rebuild in CI, so its bytes
must not depend on the host. On the output-fed core's first predictions they did: a Zen 3 host
wrote `curvature_27c_uv_per_k2` at tt, 1.62 V as -8.073255 where the committed file, from a host
with AVX-512, had -8.073256. Two things hold it now.

The damped Newton iteration runs on past a residual of 1e-12 for up to three steps, while they
still lower it, so every solved point is as exact as the arithmetic allows. A point that stops
early differs from host to host by as much as the iteration's last step.

The slope model and the VG loop's gain rest on a central-difference Jacobian of the node
equations. With the Newton iteration's step of 1e-6 each column carried rounding noise of about
1e-10, which the slope, a residue of terms near 3000 uV/K, passed on to the written figures
(8e-5 uV/K between hosts). Those figures now use a step of 1e-4 (`slope.FIGURE_STEP`), whose
truncation error on the cubic tables is the same on every host, and their spread fell about a
hundredfold.

Every figure is written to a fixed step of its unit (`predict.RESOLUTIONS`) rather than to
significant digits, because significant digits would write noise near a slope's zeros.
`tests/test_hosts.py` runs the predictions on two emulated hosts (doc/fits.md, section
Reproducible fits) and requires the committed bytes from each, and a spread over the hosts at
least three decades below each step. The steps, and the largest spreads over three emulated
hosts (those two and avx2-sandybridge-1) in a run of that test at the commit "Predictions: the
slope model and the loop gain on a Jacobian step of 1e-4", on this machine:

| Figures | Step | Largest spread over the hosts |
|---|---|---|
| slopes and slope terms (uV/K) | 0.01 | 7.2e-7 |
| box TC (ppm/C) | 0.001 | 6.5e-8 |
| VREF (mV), saturation margins (mV), line (mV/V) | 1e-4 | 8.5e-9, 1.6e-9, 6.1e-11 |
| curvature (uV/K2) | 0.001 | 2.7e-8 |
| zero-slope and balance temperatures (C) | 0.001 | 7.0e-8 |
| VG loop gain | 1e-5 | 3.5e-10 |
| voltages of the check (V) | 1e-7 | 1.6e-12 |
| supply current (uA) | 1e-6 | 5.9e-14 |
| n, weak-inversion margin (decades) | 1e-6, 1e-5 | 2.8e-11, 2.2e-14 |

The least margin is 11800, on VREF. The Newton solution itself spreads by about 1e-14 V in the
check's voltages, so the figures built on the slopes set the steps.

## The kit's mode

The device tables were characterised again in the kit's mode (doc/fits.md). The predictions
moved most at ss and ff, where the kit's models carry a width bias:

| Corner | box TC at 1.8 V (ppm/C) | VREF at 25 C, 1.8 V (mV) | largest supply current at 1.8 V (uA) |
|---|---|---|---|
| tt | 277.253 (277.21) | 501.6279 (501.627) | 1.133992 (1.13400) |
| ss | 263.017 (269.78) | 508.8745 (509.080) | 1.023980 (1.02055) |
| ff | 336.334 (344.32) | 493.9221 (493.810) | 1.241774 (1.24553) |
| sf | 389.523 (389.51) | 476.8388 (476.839) | 1.081622 (1.08162) |
| fs | 294.515 (294.52) | 525.6208 (525.620) | 1.180600 (1.18061) |

The figures in brackets are the committed predictions before, from tables in ngspice's default
mode. The worst predicted box TC over the 15 corner-supply points is 391.4 ppm/C (sf, 1.98 V),
as before, and at ss and ff the TC fell by 6 to 8 ppm/C.

## Figures of the committed design

From the whole `make check` of `.ci/run` on a clean clone at the commit "CI time: the maths
library masked for the fit and the predictions alone" (two cores), on the extracted block,
against the predictions of that commit, from tables in the kit's mode (rows of
signoff/vref500.limits.toml, each at most 10 %). The figures in brackets are those of the commit
"Solver and predictions", from tables in ngspice's default mode. current_prediction, the
largest error over the temperature sweep, is from the whole `make check` of `.ci/run` on a clean
clone at commit 6c54613 (eight cores), and has no bracketed figure.

| Row | Worst | Where | Least |
|---|---|---|---|
| vref_prediction | 0.475 % (0.475 %) | sf, 1.62 V | 0.134 % |
| tc_prediction | 2.25 % (4.96 %) | ss, 1.62 V (ss, 1.98 V) | 0.048 % |
| current_prediction | 0.759 % | sf, 1.62 V | 0.202 % |

The tc error at ss halved because signoff's tc bench runs the kit's mode, in which the kit's ss
and ff models give even single-finger devices other currents than the default mode
(doc/continuation.md, section Mode check). A run at the commit "Fits and predictions the same on
every host", with the maths library masked for signoff's ngspice runs too, gave 0.469 % and
2.26 % on the first two rows (doc/benches.md). In that run the faults ptat_slope_sign
(tc_prediction at 3041 to 4603 %) and ptat_slope_sign_vref (vref_prediction at 105.5 to 116.9 %)
were caught, with 15 of 15 values outside the row.
