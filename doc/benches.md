# Testbenches of the reference blocks

`python3 -m bortune emit` writes one ngspice deck a figure group into `designs/<cell>/benches/`,
and `signoff` runs each deck on the extracted netlist at every corner and point its rows ask
for. The decks only simulate and write vectors with `wrdata`; `python3 -m bortune measure BENCH
CELL`, run by signoff after each run, reads them and prints the figures. The output window that
start-up is held to is read from the cell's locked limits (rows vref_low and vref_high).

| Bench | What the deck does | Figures |
|---|---|---|
| op | operating point at the run's supply and temperature | vref_mv |
| tc | DC sweep of temperature, -40 to 125 C in 5 C steps; a copy of R_ref's top segment at its gate voltage, with its source at VREF, gives the threshold at the segment's upper end, where it would pinch off first, and so VG - VREF - Vth there | vref_min_mv, vref_max_mv, tc_ppm, idd_max_ua, rref_top_overdrive_cold_v, rref_top_overdrive_hot_v |
| line | DC sweep of VDD from 1.62 to 1.98 V in 10 mV steps | line_mv_per_v |
| dcsweep | gmin 1e-15; the first point alone, then VDD from 0 to 1.98 V in 10 mV steps | idd_min_ua, vref_min_mv, vref_corner_mv |
| startup | gmin 1e-15; an upward DC sweep to the final VDD for the value to settle to, then a transient from all nodes at 0 V with VDD ramped in ramp_us, to 300 us past the ramp | settle_us, vref_dc_mv, vref_end_mv |
| psrr | AC on VDD from 100 Hz to 1 MHz | psrr_10k_db |

The TC is the box method of the thesis (section 3.4.1, equation 3.24) against VREF at 27 C,
which lies between two sweep points and is interpolated. settle_us is the time after the ramp's
end until VREF stays within 5 % of the DC value, and it is 1e6 us when that value lies outside
the window or when VREF is outside the band at the end of the run, so that a block that stays
dead never scores 0. The dcsweep run fails when its log shows more operating-point stepping after
the mark than the lone first point needed, that is, a restart after the first point.

Each figure was checked once against a second computation. The unit tests hold the box method on
a known three-point curve, line sensitivity on a linear supply dependence in both senses, the
PSRR sign on a known divider, settle_us on a waveform that settles before the ramp ends (0) and on
one that never enters the band (1e6), and the restart count on written logs. A separate ngspice
script run once outside CI on the same extracted netlist (the combined library's tt section, not
signoff's includes) gave, against the benches' tt figures of the whole signoff run:

| Figure at tt | Bench | Separate script |
|---|---|---|
| tc_ppm at 1.62, 1.8, 1.98 V | 239.34, 76.92, 98.25 | 239.3, 76.9, 98.2 |
| idd_max_ua at 1.98 V | 1.522 | 1.522 |
| line_mv_per_v at -40, 27, 125 C | 24.24, 11.81, 37.25 | 24.2, 11.8, 37.3 |

The threshold behind the overdrive figures comes from the copy of the top segment, so the copy
was checked against the segment itself once, by an ngspice operating point on the schematic
netlist at tt, 27 C and 1.8 V, with a second copy biased at the segment's own source voltage. That
copy reads 631.712 mV and the segment's own device parameter 631.721 mV. With its source at VREF,
56 mV higher, the copy reads 643.17 mV, which is the body effect the figure is meant to include.
