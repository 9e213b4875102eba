# vref500

A start-up-free, MOS-only voltage reference for SKY130 at 500 mV, built on the output-fed
tracking core: every stack is gated from VG = VREF + Vgs(MD), which the mirror's self-cascoded
output feeds, and MC compensates the loop at G (`sizing.md` gives the sizes and each device's
job, `doc/scheme_study.md` the budget and the records). Every figure below is from the whole
signoff run that `bash .ci/run` made on a clean clone at commit 9635a40, where `make check` runs
`signoff run signoff/vref500.toml`. They are taken on the extracted netlist at the five corners
of the specification, as signoff reported them in its `spec/table.md`. The same run at commits
0078288 and 6c54613 gave the same table. current_prediction, the largest error over the
temperature sweep, is from the run at 6c54613.

| Port | Direction | Range |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | 0 V |
| VREF | output | 400 to 600 mV, at most 1 pF, no DC load |

VREF drives at most 1 pF and no DC load. It is the top of the R_ref stack, fed through MD by
M6's current, so a DC load moves it, and a larger capacitance slows the start-up and can take it
past the startup row's 200 us. Every bench loads VREF with 1 pF alone.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| vref_low | at least 400 mV | 445.4 mV | sf, 1.62 V | met |
| vref_high | at most 600 mV | 525.6 mV | fs, 1.98 V | met |
| tc | at most 150 ppm/C | 396.6 ppm/C | sf, 1.98 V (273.6 at tt, 1.8 V) | missed |
| supply_current | at most 3 uA | 1.244 uA | ff, 1.98 V | met |
| line | at most 10 mV/V | 3.98 mV/V | ss, -40 C | met |
| startup | at most 200 us | 146.7 us | sf, 1 us ramp, -40 C, 1.62 V | met, 60 of 60 |
| dc_start_current | at least 0.1 uA | not judged | every corner | open (tool) |
| dc_start_vref | at least 400 mV | not judged | every corner | open (tool) |
| area | at most 15000 um2 | 11506 um2 | layout | met |
| vref_prediction | at most 10 % | 0.475 % | sf, 1.62 V | met |
| tc_prediction | at most 10 % | 2.25 % | ss, 1.62 V | met |
| current_prediction | at most 10 % | 0.759 % | sf, 1.62 V | met |
| vref_sigma (stretch) | at most 0.015 | 0.045 | tt, 30 mismatch samples | missed |
| psrr (stretch) | at least 40 dB | 2.96 dB | ss, 125 C, 1.98 V | missed |

The project adds its own rows beside the locked ones:

| Row | Limit | Worst | Where |
|---|---|---|---|
| stability_overshoot, G after a 20 mV supply step at 125 C | at most 10 % | 7.09 % | ss |
| stability_tail, swing over the last 50 us | at most 1.5 uV | 0.118 uV | sf |
| headroom of M1, M2, M5, M5C, M6, M6C at -40 C, 1.62 V | at least 50 mV | 57.7 mV (M5) | sf |

The prediction rows compare the solver's VREF, box TC and supply current, worked out from the
sizing and the committed device tables, with the tc bench's runs at each corner and supply.

From commit 81f1566 on, the startup bench settles VREF against the operating point at the run's
supply, where it used to take the upward DC sweep. At 0078288 the slowest start is still 146.7
us, and every one of the 60 settle times lies within 0.044 us of the sweep's (doc/benches.md).

The dc_start rows are not judged under signoff's ngspice settings (see `signoff/pending`).
The stand-in that the same `.ci/run` ran in ngspice's default mode measures at least 0.463 uA
and 454 mV where the sweep is a continuation (every corner at 125 C, ff at 27 C), where the
sweep down and back finds one branch, and it finds restarts at -40 C at every corner and at
27 C at four corners.

![VREF against temperature at the five corners and the three supplies](vref500_tc.png)

The curves are the 15 tc runs of the same signoff run, one panel per supply, and the dashed
lines are the output window of the cell's locked limits. The command
`python3 -m bortune plot vref500 designs/vref500/vref500_tc.png` draws the figure from the runs
under `build/signoff` of the tree it is started in, and the committed PNG is the one it draws
from that run's tree.

Every curve is a hump with its top between 5 and 25 C and 21 to 31 mV between its highest and
lowest point, which is why the tc row is missed (doc/scheme_study.md traces it to R1's overdrive
following V(A)). VREF bottoms out at 105 to 110 C and rises again by 8 to 13 mV up to 125 C at
every corner, through the junction leakage of M2's drain and source. Going from 1.62 to 1.98 V
raises each curve by 0.6 to 1.4 mV, so the three panels look alike, and every curve keeps at
least 45 mV from the edges of the window.
