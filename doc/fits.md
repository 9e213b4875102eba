# Device fits

The sizing tool computes its currents and gate voltages from the thesis's device laws, so we fit
those laws to ngspice sweeps of `nfet_01v8` and `pfet_01v8` from `libs.tech/combined/sky130.lib.spice`
at tt, ss, ff, sf and fs. Each deck includes its corner's section of that library line by line,
as signoff's decks do, because the `.lib` statement reads every section first and costs about
4 s a run against 0.3 s. The fits came out byte for byte the same both ways. `python3 -m bortune fit` writes `data/fits/<corner>/nfet.json` and
`pfet.json`. Both are generated files, with the generator named in their first key, every other
key sorted and every number rounded to six significant digits, so a fresh run with the same kit
gives the same bytes on any x86-64 host (`--out DIR` writes them elsewhere for comparison, and
section Reproducible fits says how that is held).

## Laws

| Law | Form | Thesis |
|---|---|---|
| saturation | Id = Kp (W/L) (Vgs - Vth)^2 | 2.1, eq. 2.11 |
| triode | Id = Kp (W/L) ((Vgs - Vth) Vds - Vds^2 / 2) | 2.1, eq. 2.7 |
| weak inversion | Vgs = n VT ln(Id L / (It W)) + Vth, It = 2 n mu Cox VT^2 | 3.3.2, eqs. 3.13 to 3.15 |
| mobility | mu(T) = mu(T1) (T1 / T)^M, T1 = 27 C | 2.2, eq. 2.12 |
| threshold | Vth(T) = Vth(T1) - Mk (T - T1) | 2.2, eq. 2.13 |

The additions are all named as such in `bortune/models`:

- a drain term (1 + lam Vds) on every law,
- the body effect Vth(Vsb) = Vth0 + gamma (sqrt(phi2 + Vsb) - sqrt(phi2)) for every device whose
  source is off its body (phi2 stands for 2 phiF),
- n as a fitted parameter, with linear and square temperature terms (nk, nk2),
- a square temperature term mk2 on the threshold,
- the triode law with the body effect integrated along the channel,
  I = Kp (W/L) * integral from Vsb to Vsb + Vds of (VG - v - Vth(v)) dv, which is eq. 2.7 when
  gamma is 0. For a stack of N equal segments from V to VSS it becomes
  I = Kp (W / (N L)) * integral from 0 to V of (VG - v - Vth(v)) dv in closed form
  (`models.stack_current`), so the solver never needs the stacks' inner nodes.

Kp is each law's own prefactor: mu Cox / 2 in eq. 2.11 and mu Cox in eq. 2.7. In the
weak-inversion law mu Cox, Vth(T1) and Mk cannot be told apart (a change of ln mu Cox is undone
exactly by a change of Vth(T1) and Mk), so we pin It at 27 C to a stated current per square and
fit the rest. Vth of a weak-inversion fit is therefore the constant-current threshold at that
current: 7 nA per square for the grid fits, and the device's own current per square at 27 C for
the own-bias fits. The test against a raw sweep relies on exactly that.

## Sweeps

Each corner runs two decks, one load of the models each, on a pool of as many workers as the
process's CPU affinity allows (or `--jobs N`), one run folder a worker, ngspice single-threaded.
The runs go into `build/fit-run`, which a failed fit keeps for its logs.

The grid deck sweeps the gate from 0.2 to 1.98 V in 10 mV steps at -40 to 125 C in 15 C steps.
The length grid is 0.5, 1, 2, 4, 8, 12, 16 and 20 um. The kit's models are binned in length at
0.5, 1, 2, 4, 8 and 20 um, and the binned parameters move with 1/L inside a bin, so a grid point
at every bin edge keeps interpolation in 1/L inside one bin. The last bin spans 8 to 20 um, where
the stacks' segments live, so it gets 12 and 16 as well. Shorter lengths are left out because no
designed device uses them.

| Set | W | Bias | Window of the fit |
|---|---|---|---|
| weak inversion, nfet and pfet | 10 L (fingers of at most 20 um) | Vds 0.5 and 1.0 V, nfet also Vsb 0.3 V | 1 to 50 nA per square |
| saturation, nfet and pfet | 10 L | as above | nfet 0.5 to 20 uA, pfet 0.2 to 5 uA per square |
| triode, nfet | 0.5 um | Vsb 0 to 0.6 V in 0.15 V steps, Vds 30 and 100 mV | gate 1.4 to 1.98 V |

The stacks are fitted at 0.5 um because an nfet of 0.42 um stops ngspice at ss above about
L = 18.5 um. A weak-inversion window of 1 to 50 nA per square covers M3 and the mirror. M2 runs at
0.3 nA per square, below the window, so it relies on its own-bias fit.

The own-bias deck holds every device of the block (the core's transistors and every stack segment;
the MOS capacitor MC carries no DC current and is left out) at its own terminal voltages, which
follow temperature through `pwl(temper, ...)` sources in one `.dc temp` sweep from -40 to 125 C in
5 C steps. Around each own bias it adds gate steps of 15 and 30 mV each way, drain steps of a
quarter of the smallest Vds (at most 0.1 V) and, for lifted sources, body steps of 50 mV. The own
biases come from an operating-point sweep over temperature of the schematic netlist
`build/views/vref500/vref500.spice` at VDD = 1.8 V. They are committed as
`data/fits/vref500_bias.json`, written by `python3 -m bortune fit --biases`, and the fit reads
them, so `make fit` does not need the built views. The same sweep classifies each device near 27 C:
triode where Vds < vdsat, weak inversion where vdsat < 2 VT, saturation otherwise. On the output-
fed core M2C and MD come out in saturation, the stack segments in triode, and every other device in
weak inversion.

Every run of the fit, the biases and the tables uses the kit's mode (`set ngbehavior=hsa` in the
run folder's `.spiceinit`), as signoff runs its benches. In ngspice's default mode a multi-finger
device carries another current than its fingers would alone: a pfet of four 2 um fingers at
L = 1 um and Vsg = 0.8 V carries 32.4 nA there and 42.1 nA in the kit's mode, where one 2 um
finger carries 10.5 nA in both. The landed core's fingers are all 9 um or wider, and the change
of mode moved its own biases by at most 1.3 mV at any node (VREF by at most 0.83 mV, at ss).

A missing ngspice, a non-zero exit, an error line in the log (a model that cannot be found or a
negative Pclm, for example), an unparsed line in a data file or a run over 600 s raises
`FitError`, and the command exits with 1.

## Fitting

`scipy.optimize.least_squares` fits each law within the parameters' bounds. The grid fits give
one parameter set per kind, corner, length and region, with residuals in gate voltage (mV) for
weak inversion and saturation and in current (%) for triode. The own-bias fits give one set per
device of the block, and one set per stack over all its segments, so the stack law applies to
the stack as a whole. The unstepped own points weigh ten times the steps, because the budgets
hold at the own bias. Every entry records its rms and worst residual, its point count, its
condition and the free parameters that ended on a bound (`bounded`).

The trust-region fit stops where its last steps are small, and where that is depends on the
host's BLAS kernels in the last few digits. Gauss-Newton steps then take each fit to the point
where the Jacobian is normal to the residuals, to rounding (`fitting.polish`). The Jacobian comes
from complex steps, which are exact to rounding because no difference is taken. The steps shrink
by a factor of 0.1 to 0.4 each, not always steadily, so they run until no parameter moves by more
than 1e-10 of its value and then three more. A fit that rises in these steps, or does not settle
in 60 of them, fails.

### Flat directions

Parameters that the data do not determine are held, not fitted:

| Parameter | Held at | Why |
|---|---|---|
| M of the weak law | 1.5 | It enters only through It (eq. 3.15), where M n VT ln(T1 / T) trades against mk, mk2, nk and nk2. Left free within 0 to 3 it ended on a bound in 72 of the 120 weak fits (0 for M2, M4, M5, M5C, M6 and M6C, 3 for M3), where the host decided its last digits (M2 at tt: 4.1e-29 on one host, 1.4e-11 on another). With wide bounds it ran from -31 (M2) to +10. 1.5 is the value the thesis takes (section 2.2, after eq. 2.12). |
| phi2 of the triode law | 10 V | Left free, phi2 ran to 14 to 36 V in the stack fits, where gamma (sqrt(phi2 + Vsb) - sqrt(phi2)) is a straight line and gamma and phi2 fit one slope between them. At 10 V the root's slope changes by 2.4 % over the stacks' 0 to 0.5 V of Vsb. The other laws keep 0.8 V, a typical 2 phiF, as before. |
| lam of the triode law | 0 | The triode law carries Vds in its own form, and the drain factor ran onto its bound of -1 in R1's fit at four corners. |

The condition of a fit is its Jacobian's largest over least singular value, with each column
scaled to unit length. A flat direction shows as a large figure, and a parameter that runs onto
a bound shows in `bounded`. Over all 265 fits the condition is 1271 at worst (M5C at sf) and no
parameter ends on a bound. `tests/test_fit.py` holds every committed fit below 1e5 and with none
on a bound, so a new flat direction fails a test.

Holding M costs the n budget. With M free in wide bounds the worst n error over the corners
was 3.6 %, against 9.5 % with M held at 1.5 and 5.6 % before (M on its bound of 3 or 0). M3's
dVgs/dT, which met its 3 uV/K budget at 2.1 to 2.5 uV/K with M on its bound of 3, is 3.2 to
3.7 uV/K with M held. M = 2.0, the top of the thesis's range, gives 2.3 to 3.3 uV/K for M3 but
12 % on n. We hold 1.5, because a fitted M of -31 or of 3 on a bound describes no mobility.

## Budgets

The budgets are figured at each device's own bias over temperature, model against ngspice:

| Budget | Limit | Figure |
|---|---|---|
| dVgs/dT | 3 uV/K | worst slope of the model's gate-voltage error along the own bias, central differences over 10 K |
| n | 0.3 % | worst relative error of the model's n against ngspice's, from the 15 mV gate steps (weak inversion only) |
| Vth | 2 mV | worst error of the model's gate voltage at the own current, which is where a threshold error shows |
| Kp | 2 % | worst relative error of the model's current at the own gate voltage (saturation and triode only; in weak inversion Kp only enters through It, and its error is the Vth figure) |

The table gives each budget's worst figure per corner and the device that set it, from the files
that `make fit` wrote into `data/fits` in the kit's mode with the held parameters (the commit
"Fits and predictions the same on every host"). The figure in brackets is the one before, from
the default mode with M, phi2 and the triode lam free (the commit "Output-fed tracking core for
vref500"). The stack law column is the worst current error of the closed-form stack law against
the stacks' own currents.

| Corner | dVgs/dT (uV/K) | n (%) | Vth (mV) | Kp (%) | stack law (%) | condition |
|---|---|---|---|---|---|---|
| tt | 99.3, R1 (126, R1) | 8.63, M6C (5.46, M6) | 1.73, RREF (2.19, R1) | 0.813, M2C (0.811) | 0.12 (0.11) | 997 (M5C) |
| ss | 122, R1 (151, R1) | 8.98, M6C (5.35, M6) | 2.28, R1 (2.78, R1) | 0.786, M2C (0.792) | 0.093 (0.11) | 935 (M5C) |
| ff | 82.1, R1 (106, R1) | 8.19, M6C (5.56, M6) | 1.59, RREF (1.82, RREF) | 0.841, M2C (0.836) | 0.10 (0.10) | 1060 (M5C) |
| sf | 83.7, R1 (97.8, R1) | 7.72, M6C (5.47, M6) | 2.46, RREF (1.74, RREF) | 0.882, M2C (0.884) | 0.13 (0.12) | 1271 (M5C) |
| fs | 117, R1 (156, R1) | 9.46, M6C (5.45, M6) | 2.42, R1 (3.0, R1) | 0.742, M2C (0.741) | 0.075 (0.12) | 918 (M1) |

The devices at tt, as an example of how the figures spread, with the figure before in brackets:

| Device | Law | dVgs/dT (uV/K) | n (%) | Vth (mV) | Kp (%) | condition |
|---|---|---|---|---|---|---|
| M1 | weak | 10.8 (10.2) | 0.616 (0.721) | 0.0836 (0.0809) | | 896 |
| M2 | weak | 37.9 (36.6) | 1.96 (1.62) | 0.304 (0.285) | | 431 |
| M2C | saturation | 26.6 (26.8) | | 0.322 (0.322) | 0.813 (0.811) | 775 |
| M3 | weak | 3.44 (2.31) | 0.241 (0.216) | 0.0288 (0.0226) | | 821 |
| M4 | weak | 41.0 (38.6) | 6.37 (5.38) | 0.363 (0.349) | | 617 |
| M5 | weak | 39.6 (36.9) | 6.42 (5.43) | 0.349 (0.332) | | 330 |
| M5C | weak | 52.8 (53.1) | 4.91 (3.6) | 0.553 (0.549) | | 997 |
| M6 | weak | 39.2 (37.0) | 6.51 (5.46) | 0.345 (0.333) | | 310 |
| M6C | weak | 74.5 (67.1) | 8.63 (4.5) | 0.753 (0.65) | | 451 |
| MD | saturation | 17.1 (17.3) | | 0.145 (0.144) | 0.199 (0.198) | 657 |
| R1 | triode | 99.3 (126) | | 1.71 (2.19) | 0.380 (0.399) | 235 |
| R2 | triode | 43.0 (44.3) | | 0.521 (0.544) | 0.0796 (0.0829) | 270 |
| RREF | triode | 69.1 (78.3) | | 1.73 (1.98) | 0.284 (0.327) | 232 |

### What is missed

The dVgs/dT budget is missed at every corner by every device. M3 comes closest, at 3.2 to 3.7 uV/K
(it met the budget at 2.1 to 2.5 uV/K while M sat on its bound of 3). M2 is at 37 to 39 uV/K and
the stacks reach 82 to 122 uV/K. The error curves are smooth, so this is not noise: the thesis's
forms, even with the square temperature terms added, do not follow the kit's Vgs(T) to 3 uV/K over
165 K for devices away from M3's bias.

The n budget is met by M3 (0.23 to 0.26 %) and missed by the other weak-inversion devices: M1 at
0.58 to 0.66 %, M2 at 1.9 to 2.0 % and the pMOS mirror at 4.3 to 9.5 %, because ngspice's n for the
mirror falls steeply with temperature, and with M held the law's quadratic n(T) also carries the
part of It's drift that M took before.

The Vth budget is met by every transistor (0.77 mV at worst, M6C) and missed by the
stacks (R1 and RREF up to 2.5 mV). For a triode segment this figure is the current error times
the overdrive, so a current error of a few tenths of a percent already reads as 2 mV. The Kp
budget is met everywhere (0.88 % at worst, M2C at sf).

No budget has been loosened. The misses are in `signoff/pending` with the figures above.

## Device tables for the solver

The solver (doc/solver.md) does not use the laws above. The probes found that the thesis's forms
cannot follow the kit's Vgs(T) to 3 uV/K for devices in moderate inversion, and that own-bias fits
hold only near their bias, while a search needs predictions for sizings that were never simulated.
So the fit also characterises every device geometry of `designs/vref500`'s sizing alone and writes
`data/fits/<corner>/vref500_tables.json` (bortune/solver/tables.py): one deck a corner, every
device with ideal sources on its terminals and its gate swept from 0 to 2.5 V in 5 mV steps at -40
to 125 C in 15 C steps, in the kit's mode. The gate sweeps past the supply so that every grid point
the block can reach has known neighbours at every temperature. The tables hold the gate voltage at
grid points of current per square (two a decade over a window of four decades), of drain bias and
of body bias, each device's window following from its place in the topology; a stack segment's grid
is conductance per square, linear from 10 to 290 uS in 20 uS steps. The junction currents of each
drain and source come from copies of the device with the other junction's area and perimeter set to
zero, and the drain junction's current is taken off the channel's before the table is read
backwards. These are ngspice's numbers rounded to six digits; there is no least-squares step, so
the files are the same bytes on every run of the same ngspice and on every host that the test of
section Reproducible fits emulates.

The route was chosen by the error of the predictions it gives, held against the tc runs of the
last whole signoff run before the solver (the output-fed core, extracted, five corners and three
supplies). Worst over the 15 points:

| Grid | VREF | box TC | supply current |
|---|---|---|---|
| three points a decade; drain grids of 6 to 8 points, the mirror outputs' from 20 to 450 mV; segments 20 to 300 uS in 20 uS | 0.35 % | 4.4 % (ff, 1.98 V) | 0.39 % |
| as above but with coarser drain and body grids, the mirror outputs' drain grid 20, 50, 100, 170, 280, 450 mV (run at tt and sf, 1.8 V only) | 2.0 % | 14.3 % (sf, 1.8 V) | 2.3 % |
| two points a decade, fine mirror drain grid, segments 10 to 280 uS in 30 uS with five drain and body points | 0.45 % | 7.5 % (tt, 1.98 V) | 0.4 % |
| two points a decade, fine mirror drain grid, fine segment grid (the committed route) | 0.48 % | 5.0 % | 0.36 % |

The mirror outputs M5 and M6 sit 100 to 140 mV from their sources, where the weak-inversion
drain factor 1 - exp(-Vds / VT) still bends, so their drain grid must be fine there; the stacks'
segments need the fine conductance grid. The committed tables are about 370 kB a corner, 1.8 MB
in all, most of it the three stacks' segment tables.

Held against the extracted block in the whole signoff run of the commit "Solver and
predictions" (`make signoff-vref500 JOBS=7`), the committed route gives at worst 0.48 % on VREF
(sf, 1.62 V), 4.96 % on the box TC (ss, 1.98 V) and 0.36 % on the supply current (ff, 1.62 V).
Not measured: the error on a sizing other than the committed one. The windows are wide enough
for the devices to move by a decade or more, but no second sizing has been characterised and
simulated yet.

## In CI

A fit takes under a minute, so CI fits again on every landing rather than trusting the committed
files. `make fits` regenerates the own biases from the built schematic netlist and the fits from
them into `build/fits`, and signoff's rebuilt check compares every file there with `data/fits`.
A change of the design or of the kit therefore shows as a failed rebuilt item until `make fit`
refreshes the committed files.

### Reproducible fits

The committed fits must come out byte for byte the same on any x86-64 host that runs CI. Before
the parameters above were held, they did not: a fit on a Zen 3 host gave other last digits than
the committed files, written on a host with AVX-512, in 10 of the 11 files, and some parameters in
flat directions differed by 30 % or more. Pinning OpenBLAS's kernels and the C maths library's
variants was not enough. Three changes together hold it now:

- the flat directions are held (section Flat directions), so every fitted parameter has one
  well-defined value,
- every fit is polished to rounding, so its last digits do not depend on where the first fit
  stopped,
- the Makefile and `.ci/run` keep NumPy off its AVX-512 code (`NPY_DISABLE_CPU_FEATURES` masks
  X86_V4, AVX512_ICL and AVX512_SPR, so a host runs NumPy's AVX2 or SSE4 code, both tested) and
  pin OpenBLAS to its Prescott kernels (`OPENBLAS_CORETYPE`) on one thread, which every x86-64
  host runs. The fit and the predictions also run with the C maths library's AVX2 and FMA
  variants masked (`GLIBC_TUNABLES`, only in those recipes, because ngspice runs about 16 %
  slower on the masked variants). A host with AVX-512 thus takes no path that the test below
  does not cover. CI pins NumPy and SciPy to the versions that wrote the files.

`tests/test_hosts.py` runs the fit (on one kept set of ngspice runs, with `fit --sweeps`) under
the pins and under three other hosts emulated on one machine, and the predictions under two of
them (the predictions take most of the test's time):

| Variant | NumPy | OpenBLAS | BLAS threads | maths library |
|---|---|---|---|---|
| pins (the fit only) | AVX2 (X86_V3) here | Prescott | 1 | AVX2 and FMA masked |
| avx2-haswell-4 | AVX2 (X86_V3) | Haswell | 4 | host's own |
| avx2-sandybridge-1 (the fit only) | AVX2 (X86_V3) | Sandybridge | 1 | AVX2 and FMA masked |
| sse4-nehalem-4 | SSE4 (X86_V2) | Nehalem | 4 | host's own |

It requires the same bytes from every one, and the committed predictions from every variant. It
also dumps every figure unrounded (`tests/hosts.py`) and requires the spread over the variants to
lie at least three decades below the step of the last written digit. On the machine of
doc/ci_time.md (an AMD EPYC of the Zen 3 generation, AVX2 and FMA, no AVX-512) the fits' worst
relative spread was 6.1e-12 (the stack law figure of R2 at ff), and the least margin below the
sixth digit a factor of 2.0e5. The AVX-512 paths themselves can't be run here, which is why the
pins keep every host off them.

## Run time

`make fit`, confined to two cores with `taskset`, took 40 s on 2 workers before the device
tables were added: five operating-point runs for the biases, then the 10 sweep runs and the
fitting. With the five table decks (15 to 25 s of ngspice each) it took 39 s on all 8 cores of
this machine, for the commit "Solver and predictions". In the kit's mode, with the polish and
on the pinned code paths, `make fit JOBS=6` took 111 s while other ngspice runs shared the
machine, and the fitting alone on kept runs (`fit --sweeps`) takes 12 s on one core.
