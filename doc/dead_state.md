# Dead-state case: stack gates on node D

With the gates of the triode stacks (and of M2C) on node D, D is low in the zero state, so R1,
R2 and R_ref are open and nothing can start the loop. We ran a copy of the first cut with every
stack gated from D through the whole build (it is clean in DRC and LVS, 13405 um2) and then
through `dcsweep` and both ramps of `startup` at tt, at -40, 27 and 125 C, outside CI, with
`signoff sim` on that copy, and through the default-mode stand-in
`python3 -m bortune continuation vref500` at every corner. The copy lives under `build/` and is
not committed. It must fail, and it does. The startup bench of that time took its reference
from an upward DC sweep.

| Bench | -40 C | 27 C | 125 C |
|---|---|---|---|
| startup, 1 us, 1.62 V | no settle (DC 606 mV, end 92 mV) | no settle (DC 1577 mV, end 93 mV) | no settle (DC 1619 mV, end 141 mV) |
| startup, 1 us, 1.98 V | no settle (DC 1610 mV, end 110 mV) | no settle (DC 1937 mV, end 111 mV) | no settle (DC 1979 mV, end 169 mV) |
| startup, 1000 us, 1.62 V | no settle (end 92 mV) | no settle (end 93 mV) | no settle (end 332 mV) |
| startup, 1000 us, 1.98 V | no settle (end 110 mV) | no settle (end 111 mV) | no settle (end 376 mV) |
| dcsweep under signoff | refused, 141 restarts | refused, 96 restarts | refused, 82 restarts |
| dcsweep stand-in | refused, 18 restarts | 0.0000022 uA, VREF 1619 mV | refused, 1 restart |

"No settle" is the failing value 1e6 us that the bench prints. Every start-up case fails: the
DC value lies outside the output window and VREF ends far from it. The DC values of VREF near VDD
show where the dead state goes. With R_ref open, the junction leakage of M6C's drain pulls VREF
up towards VDD, which is why the upward sweep ends at 1.58 to 1.98 V.

That has a consequence for the fault that the plan holds against `spec:dc_start_vref`. That row
has a lower bound only (400 mV), and the dead state's VREF passes it. At tt, ff, sf and fs at
27 C, and at sf and fs at 125 C, the stand-in measures VREF of 1617 to 1619 mV, which meets
dc_start_vref, while dc_start_current reads 0.0000016 to 0.0094 uA against its 0.1 uA bound. The
fault, when it is added with the part it tests, has to be held against `spec:dc_start_current`
or `spec:startup`, both of which fail here. This is entered in `doc/design_review.rst`.

The output-fed core with its three stacks gated from D (M2C stays on VG) is now the
stack_gates_node_d fault of `signoff/vref500.toml`: a patch that the faults check applies to a
copy of the tree, changing the one constant that gives the stacks' gate net to every emitter
(`STACK_GATE` in `bortune/reference.py`) from VG to D. It runs in CI and must fail
`spec:startup`. With the operating-point reference of the startup bench (doc/benches.md), that
block's op on its schematic netlist lies outside the window at all 30 points of the bench, from
1 mV to 1.56 V.
