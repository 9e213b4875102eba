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
| startup | gmin 1e-15; an upward DC sweep to the final VDD for the value to settle to, then a transient from all nodes at 0 V with VDD ramped in ramp_us, to 300 us past the ramp | settle_us, vref_dc_mv, vref_end_mv |
| psrr | AC on VDD from 100 Hz to 1 MHz | psrr_10k_db |
| stability | transient from the operating point; VDD steps up by 20 mV in 100 ns at 100 us, to 400 us, with steps of at most 100 ns | overshoot_pct, tail_swing_uv |

The TC is the box method of the thesis (section 3.4.1, equation 3.24) against VREF at 27 C,
which lies between two sweep points and is interpolated. settle_us is the time after the ramp's
end until VREF stays within 5 % of the DC value, and it is 1e6 us when that value lies outside
the window or when VREF is outside the band at the end of the run, so that a block that stays
dead never scores 0. overshoot_pct is G's largest excursion past its final value (its mean over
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
shrink the spread itself, and its cost in run time has not been measured (pending row
bortune:case:bench_tolerance).
