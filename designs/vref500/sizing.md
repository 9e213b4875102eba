# vref500 first cut

`sizing.json` is sized by hand, not by the search, which is not built yet. It starts from the
first cut of the plan and was tuned in ngspice on the schematic netlist (combined models, all
five corners) until VREF came to 499.3 mV at tt, 27 C and 1.8 V with the slope of VREF(T) near
zero at 27 C (+7.6 uV/K). Those hand-sizing runs were made outside the project's flow and their
decks are not committed. The block's measured figures, from its testbenches on the extracted
netlist, are in `README.md` beside this file.

| Device | W/L (um) | nf | Role |
|---|---|---|---|
| M1 | 2/4 | 1 | follower from G into A |
| M2 | 320/1 | 32 | PTAT device, 32 units of M3 |
| M2C | 4/1 | 1 | cascode of M2, gate on VG |
| M3 | 10/1 | 1 | senses A in weak inversion |
| M4 | 200/2 | 10 | summing diode |
| M5 | 400/2 | 20 | mirror output into M3, twice M4 |
| M6 | 200/2 | 10 | mirror output into R_ref |
| M6C | 100/1 | 5 | cascode of M6 |
| M7 | 2.5/1 | 1 | feed of the cascode bias, a quarter of M3 |
| M8 | 0.42/18 | 1 | cascode bias diode, gate of M6C |

The stacks R1, R2 and R_ref are 0.5 um wide and 360, 229.8 and 229.2 um long, that is 18, 12 and
12 segments of 20, 19.15 and 19.1 um. They are 0.5 um wide rather than 0.42 um because at ss an
nfet_01v8 of 0.42 um width stops ngspice with a negative Pclm already at L = 19 um, which would
cap a stack at 240 um. For the same reason M8 is 0.42/18 and not 0.42/20. The sizing check
refuses every single-finger size that stops ngspice at ss (the trap table in bortune/kit.py,
which holds the 0.42 um nfet from 18.805 um and the 0.42 um pfet from 19.97 um). The summed
gate area is 2461.56 um2 (`python3 -m bortune area designs/vref500`).

The stack gates and the gate of M2C are on VDD (the supply scheme). Of the schemes the plan
studied, this is the only one that started in most ramp cases on the first cut. The
internal-node scheme has a stable zero state, the tracking scheme did not start from all-zero,
and the tracking scheme with a pull-up kept a second stable state, so the supply scheme is the
one to carry the first layout. It is known to miss the line row. The scheme study in
`doc/scheme_study.md` set three other candidates against it, and it stays.

The hand-sizing decks gave the kit's devices no junction areas. The xschem netlist, whose kit
symbols carry ad, as, pd and ps, and the extracted netlist agree with each other to 0.5 mV at tt
and 1.8 V, and both sit about 13 mV above the hand-sizing runs at 125 C, where junction leakage
counts.

On the 1 us ramp, node A overshoots to about 0.7 V while the ramp couples D up, then M3 pulls D
to ground while the mirror's gate capacitance still holds G near VDD, and only leakage is left to
pull G down. With its gate on VDD, M2C does not saturate at any corner (its drain G sits below
VDD - Vth of M2C), so it carries M2's leakage in the zero state but does nothing for line.
