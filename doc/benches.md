# Testbenches of the reference blocks

`python3 -m bortune emit` writes one ngspice deck a figure group into `designs/<cell>/benches/`,
and `signoff` runs each deck on the extracted netlist at every corner and point its rows ask
for. The decks only simulate and write vectors with `wrdata`; `python3 -m bortune measure BENCH
CELL`, run by signoff after each run, reads them and prints the figures. The output window that
start-up is held to is read from the cell's locked limits (rows vref_low and vref_high).

| Bench | What the deck does | Figures |
|---|---|---|
| op | operating point at the run's supply and temperature; copies of M1, M2, M5, M5C, M6, M6C and M2C, each held by E sources at its nets' voltages, give VDS and VDSAT, because the extracted netlist renumbers the block's own devices | vref_mv, m1_margin_mv (and M2, M5, M5C, M6, M6C), m2c_drop_mv |
| tc | DC sweep of temperature, -40 to 125 C in 5 C steps; a copy of R_ref's top segment at its gate voltage, with its source at VREF, gives the threshold at the segment's upper end, where it would pinch off first, and so VG - VREF - Vth there | vref_min_mv, vref_max_mv, tc_ppm, idd_max_ua, rref_top_overdrive_cold_v, rref_top_overdrive_hot_v |
| line | DC sweep of VDD from 1.62 to 1.98 V in 10 mV steps | line_mv_per_v |
| dcsweep | gmin 1e-15; the first point alone, then VDD from 0 to 1.98 V in 10 mV steps | idd_min_ua, vref_min_mv, vref_corner_mv |
| startup | gmin 1e-15; an operating point at the run's supply for the value to settle to, then a transient from all nodes at 0 V with VDD ramped in ramp_us, to 300 us past the ramp | settle_us, vref_dc_mv, idd_dc_ua, vref_end_mv, op_fallback |
| psrr | AC on VDD from 100 Hz to 1 MHz | psrr_10k_db |
| stability | transient from the operating point; VDD steps up by 20 mV in 100 ns at 100 us, to 400 us, with steps of at most 100 ns | overshoot_pct, tail_swing_uv |

The TC is the box method of the thesis (section 3.4.1, equation 3.24) against VREF at 27 C,
which lies between two sweep points and is interpolated. settle_us is the time after the ramp's
end until VREF stays within 5 % of the DC value, and it is 1e6 us when that value is no working
point (below) or when VREF is outside the band at the end of the run, so that a block that
stays dead never scores 0. overshoot_pct is G's largest excursion past its final value (its mean over
the last 10 us) in the sense of its change since the step, over that change; tail_swing_uv is
the larger of G's and VREF's peak-to-peak over the last 50 us. The project's own rows in
`signoff/vref500.toml` hold them at 10 % and 1.5 uV at 125 C, and the margins at 50 mV at
-40 C and 1.62 V. The dcsweep run fails when its log shows more operating-point stepping after
the mark than the lone first point needed, that is, a restart after the first point.

Each figure was checked once against a second computation. The unit tests hold the box method on
a known three-point curve, line sensitivity on a linear supply dependence in both senses, the
PSRR sign on a known divider, settle_us on a waveform that settles before the ramp ends (0) and on
one that never enters the band (1e6), the restart count on written logs, and the overshoot on a
second-order step response whose first peak is known in closed form (10 % either side by a part
in a thousand). The copies of the op bench agree with the devices' own VDS - VDSAT within 14 uV
in an ngspice run on the schematic netlist at tt, 27 C, 1.8 V (tests/test_benches.py). A separate ngspice
script run once outside CI on the extracted netlist of the first cut (the combined library's tt section, not
signoff's includes) gave, against the benches' tt figures of the whole signoff run:

| Figure at tt | Bench | Separate script |
|---|---|---|
| tc_ppm at 1.62, 1.8, 1.98 V | 239.34, 76.92, 98.25 | 239.3, 76.9, 98.2 |
| idd_max_ua at 1.98 V | 1.522 | 1.522 |
| line_mv_per_v at -40, 27, 125 C | 24.24, 11.81, 37.25 | 24.2, 11.8, 37.3 |

The threshold behind the overdrive figures comes from the copy of the top segment, so the copy
was checked against the segment itself once, by an ngspice operating point on the first cut's
schematic netlist at tt, 27 C and 1.8 V, with a second copy biased at the segment's own source voltage. That
copy reads 631.712 mV and the segment's own device parameter 631.721 mV. With its source at VREF,
56 mV higher, the copy reads 643.17 mV, which is the body effect the figure is meant to include.

## The startup reference

The value that VREF must settle to is ngspice's operating point at the run's supply. It depends
only on the corner, temperature and supply, so the 1 us and the 1000 us ramp of a point solve
the same deck lines and get the same value. signoff runs every point in a folder of its own, so
the two ramps don't hand the value from one run to the other. Each solves the op itself, which
costs 0.3 to 0.5 s. The measure step takes it as the block's working
point only where three things hold: VREF lies in the output window, the block draws at least
the least current of a working block from VDD (the dc_start_current row's 0.1 uA, read from the
locked limits), and the op converged without ngspice's transient fallback, whose end state need
not be a DC solution. Otherwise settle_us is 1e6 us. A dead state carries the core's currents
at leakage level, so it can't pass for the working point even where leakage floats VREF into
the window.

Until this change each run swept VDD upward from 0 V to its final value for the reference. On
the output-fed core that sweep falls back to ngspice's transient op at most points below about
0.6 V, where the core is off at femtoampere currents. The 60 runs took 3394 s of ngspice time in
the whole signoff run of `.ci/run` at commit 9635a40, and the sweep alone took 114 s of a run at
tt, -40 C, 1.62 V, against 0.5 s for the op and 0.8 s for the transient.

The op was run once in place of the sweep in each of that run's 30 startup folders of the 1 us
ramp (the extracted netlist, the kit's mode). It lands within 53 uV of the sweep's end at every
point, well inside ngspice's reltol of about 0.5 mV, and the least supply current there is
0.463 uA (sf, 125 C, 1.62 V), 4.6 times the floor:

| Corner | Temperature | VDD | Upward sweep | Operating point | Difference | Supply current |
|---|---|---|---|---|---|---|
| tt | -40 C | 1.62 V | 481.479 mV | 481.479 mV | -0.3 uV | 1.130 uA |
| tt | -40 C | 1.98 V | 482.713 mV | 482.713 mV | +0.0 uV | 1.135 uA |
| tt | 27 C | 1.62 V | 499.694 mV | 499.694 mV | -0.0 uV | 0.829 uA |
| tt | 27 C | 1.98 V | 500.513 mV | 500.513 mV | +0.0 uV | 0.831 uA |
| tt | 125 C | 1.62 V | 487.462 mV | 487.408 mV | -53.3 uV | 0.518 uA |
| tt | 125 C | 1.98 V | 488.049 mV | 488.049 mV | -0.0 uV | 0.520 uA |
| ss | -40 C | 1.62 V | 485.107 mV | 485.107 mV | +0.0 uV | 1.019 uA |
| ss | -40 C | 1.98 V | 486.500 mV | 486.500 mV | -0.0 uV | 1.025 uA |
| ss | 27 C | 1.62 V | 506.773 mV | 506.773 mV | +0.0 uV | 0.763 uA |
| ss | 27 C | 1.98 V | 507.690 mV | 507.690 mV | -0.0 uV | 0.766 uA |
| ss | 125 C | 1.62 V | 501.054 mV | 501.054 mV | -0.0 uV | 0.493 uA |
| ss | 125 C | 1.98 V | 501.733 mV | 501.733 mV | -0.0 uV | 0.495 uA |
| ff | -40 C | 1.62 V | 476.985 mV | 476.985 mV | +0.0 uV | 1.237 uA |
| ff | -40 C | 1.98 V | 478.079 mV | 478.079 mV | +0.0 uV | 1.243 uA |
| ff | 27 C | 1.62 V | 491.831 mV | 491.831 mV | +0.0 uV | 0.890 uA |
| ff | 27 C | 1.98 V | 492.564 mV | 492.564 mV | -0.0 uV | 0.892 uA |
| ff | 125 C | 1.62 V | 473.566 mV | 473.611 mV | +44.8 uV | 0.539 uA |
| ff | 125 C | 1.98 V | 474.094 mV | 474.096 mV | +1.5 uV | 0.541 uA |
| sf | -40 C | 1.62 V | 463.152 mV | 463.152 mV | -0.0 uV | 1.074 uA |
| sf | -40 C | 1.98 V | 464.373 mV | 464.373 mV | -0.0 uV | 1.080 uA |
| sf | 27 C | 1.62 V | 474.156 mV | 474.156 mV | -0.0 uV | 0.767 uA |
| sf | 27 C | 1.98 V | 474.959 mV | 474.959 mV | +0.0 uV | 0.770 uA |
| sf | 125 C | 1.62 V | 454.283 mV | 454.283 mV | -0.0 uV | 0.463 uA |
| sf | 125 C | 1.98 V | 454.856 mV | 454.856 mV | +0.0 uV | 0.464 uA |
| fs | -40 C | 1.62 V | 498.686 mV | 498.686 mV | -0.0 uV | 1.178 uA |
| fs | -40 C | 1.98 V | 500.023 mV | 500.023 mV | -0.0 uV | 1.184 uA |
| fs | 27 C | 1.62 V | 524.456 mV | 524.456 mV | -0.1 uV | 0.887 uA |
| fs | 27 C | 1.98 V | 525.336 mV | 525.336 mV | -0.0 uV | 0.890 uA |
| fs | 125 C | 1.62 V | 519.564 mV | 519.572 mV | +7.6 uV | 0.572 uA |
| fs | 125 C | 1.98 V | 520.194 mV | 520.194 mV | -0.0 uV | 0.573 uA |

The first whole signoff run with the op (`.ci/run` at commit 81f1566, two cores) gave every one
of the 60 settle times within 0.044 us of the run at 9635a40 and every reference within 54 uV.
The slowest start is 146.715 us in both (sf, -40 C, 1.62 V, 1 us ramp). That run's spec check
took 717 s on two cores, against 2363 s in the 2-core run recorded before it.

On the schematic netlist of the stack_gates_node_d fault (every stack gated from D), the same
op gives VREF from 1 mV to 1.56 V at the 30 points, outside the window at every one, in 0.2 to
0.4 s a run, and the fault's 60 startup runs take 144 s of ngspice time in all. The unit tests
run the deck in ngspice on the clean schematic at tt, -40 C with both ramps and on the node-D
netlist (tests/test_benches.py), and hold the working-point rule at the edges of the window and
of the current floor, with a dead state in the window, a current into VDD and a transient
fallback (tests/test_measure.py).

## Figures and the maths library's code paths

ngspice calls the C maths library, whose AVX2 and FMA variants the Makefile masks for the fit
and the predictions. To see how far the benches' figures move with those paths, the spec check
of one build (a clean clone at the commit "Fits and predictions the same on every host", all 8
cores) was run once with the variants masked, as that commit's `make check` ran it, and once
more with `signoff run --only spec` and the pins unset. The largest change of each kind of
figure:

| Figure | Where | Masked | Host's own paths |
|---|---|---|---|
| box TC | sf, 1.8 V | 398.345 ppm/C | 395.660 ppm/C |
| VREF, largest | sf, 1.8 V | 476.97 mV | 476.76 mV |
| line | fs, 27 C | 2.545 mV/V | 3.134 mV/V |
| startup | tt, 1 us ramp, 27 C, 1.98 V | 14.43 us | 7.55 us |
| tc_prediction | sf, 1.8 V | 2.22 % | 1.56 % |
| supply current, headroom | every point | equal to the printed digits | |

ngspice accepts a solution once every node has moved by less than reltol (1e-3) of its value,
so two code paths can stop at points up to about 0.5 mV apart on VREF. A figure that is a
difference of two VREF values (line, TC) carries that spread, and so does a settling time read
at a band's edge. No row changed its verdict, but a figure within that spread of its limit
would. Masking the variants for signoff's runs too would hold every CI host to one path, but
ngspice runs about 16 % slower on them (a tc run at tt: 7.8 to 8.3 s against 9.1 to 9.6 s), and
the 2-core CI run of the commit "Benches: how far the figures move" ran over its hour with it.
signoff's runs therefore take the host's own variants. A tighter reltol in the benches would
shrink the spread itself, and its cost in run time has not been measured. No test holds the
spread, and no row fails on it.
