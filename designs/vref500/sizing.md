# vref500 sizing

`sizing.json` is sized by hand, not by the search, which is not built yet. The core is the
output-fed tracking core (`doc/scheme_study.md` gives the headroom budget, the stability record
of MC and the attempts on TC). It was tuned in ngspice on the schematic netlist (the kit's
junction formulas, combined models, all five corners) outside the project's flow, and those
decks are not committed. VREF is 500.4 mV at tt, 27 C and 1.8 V on the extracted netlist (the
tc bench of the signoff run). The block's measured figures, from its testbenches on the
extracted netlist, are in `README.md` beside this file.

| Device | W/L (um) | nf | Job |
|---|---|---|---|
| M1 | 4/2 | 1 | CTAT driver from G into A; 4/2 rather than 2/4 keeps its VDSAT near 41 mV cold |
| M2 | 800/1 | 80 | PTAT device, m = 8 times M3's W/L, weak inversion |
| M2C | 1/4 | 1 | passes M2's current to G, gate on VG; in triode when cold, held to its drop |
| M3 | 100/1 | 10 | senses V(A) in weak inversion and drives M1; wide so that V(A) leaves M1 room |
| M4 | 50/1 | 5 | summing diode at G, W/L 50 for deep weak inversion |
| M5 | 100/1 | 10 | mirror output into M3, twice M4 |
| M5C | 400/0.5 | 20 | self-cascode of M5, gate on G, so M5's drain does not follow VDD |
| M6 | 50/1 | 5 | mirror output, the tracking feed into VG |
| M6C | 300/0.5 | 20 | self-cascode of M6, gate on G |
| MD | 1/10 | 1 | tracking diode from VG to VREF, VG = VREF + Vgs(MD) |
| MC | 37/10 | 4 | MOS capacitor from G to VSS, the loop's compensation, sized by the stability criterion |

The stacks R1, R2 and R_ref are 0.5 um wide and 157.5, 95.75 and 114.6 um long, that is 9, 5 and
6 segments of 17.5, 19.15 and 19.1 um, every gate on VG. They are 0.5 um wide because at ss an
nfet_01v8 of 0.42 um width stops ngspice with a negative Pclm from about 18.8 um, which the
sizing check refuses (the trap table in bortune/kit.py). The summed gate area is 2025.9 um2
(`python3 -m bortune area designs/vref500`).

The mirror is short (L = 1 um at W/L 50) on purpose. Its gate capacitance from G to VDD is then
about a quarter of the probe's L = 2 mirror, so the loop needs its compensation in MC, and the
same MC divides the supply ramp at G and starts the block. The self-cascodes take about 0.1 V
of drain voltage from M5 and M6 each, which the cold corner can spare (the op bench prints every
margin). M3 and M2 are twice the size that headroom alone would need at the same m, which lowers
V(A) by about n VT ln 2 and gives M1 its margin, at the cost of twice M2's junction leakage, which
lifts VREF by about 10 mV over the last 15 C of the tc sweep.
