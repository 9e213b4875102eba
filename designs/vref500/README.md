# vref500

A start-up-free, MOS-only voltage reference for SKY130 at 500 mV, in its hand-sized first cut
(`sizing.md` says how it was sized). The stack gates sit on VDD. Every figure below is from the
whole `signoff run signoff/vref500.toml` (through `make all`) of the commit that carries this page,
on the extracted netlist, at the five corners of the specification. The worst figure is the one
that `signoff` reported in its `spec/table.md`.

| Port | Direction | Range |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | 0 V |
| VREF | output | 400 to 600 mV, 1 pF load |

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| vref_low | at least 400 mV | 469.5 mV | sf, 1.98 V | met |
| vref_high | at most 600 mV | 537.4 mV | fs, 1.62 V | met |
| tc | at most 150 ppm/C | 414.4 ppm/C | fs, 1.62 V (76.9 at tt, 1.8 V) | missed |
| supply_current | at most 3 uA | 1.70 uA | ff, 1.98 V | met |
| line | at most 10 mV/V | 54.4 mV/V | fs, 125 C (11.8 at tt, 27 C) | missed |
| startup | at most 200 us | no settle (1e6) | 1 us ramp at -40 and 27 C, every corner | missed |
| dc_start_current | at least 0.1 uA | not judged | every corner | open (tool) |
| dc_start_vref | at least 400 mV | not judged | every corner | open (tool) |
| area | at most 15000 um2 | 13492 um2 | layout | met |
| vref_prediction, tc_prediction, current_prediction | at most 10 % | not measured | | open (no solver yet) |
| vref_sigma (stretch) | at most 0.015 | 0.0125 | tt, 30 mismatch samples | met |
| psrr (stretch) | at least 40 dB | 10.5 dB | fs, 125 C, 1.62 V | missed |

The dc_start rows are not judged under signoff's ngspice settings (see `signoff/pending`). Their
stand-in in ngspice's default mode measures at least 0.50 uA and 472 mV where the sweep is a
clean continuation, and finds restarts at -40 C at every corner and at 27 C at ss, ff and sf.

![VREF against temperature at the five corners, 1.8 V](vref500_tc.png)

The curves come from the tc runs of the same signoff run, drawn by
`python3 -m bortune plot vref500 designs/vref500/vref500_tc.png`. Above about 105 C VREF rises
again at every corner. The schematic netlist with the kit's junction areas shows the same rise,
and the hand-sizing runs without junction areas did not, so it comes from junction leakage.
