# Stack-gate bias and start-up

The triode stacks R1, R2 and R_ref need a gate voltage VG, and the choice of VG decides both the
line row and the start-up rows. We studied four candidates, each MOS-only, with no start-up
device, M6 cascoded by M6C and the mirrors long. None holds the line row and the start-up rows
together at every corner. The supply scheme of the first cut stays in `designs/vref500`, because
no candidate does better on both, and the rows stay pending with the figures below.

Every candidate was hand-sized near 500 mV with a near-zero slope at tt, 27 C and 1.8 V and run on
its schematic netlist (the kit's junction formulas on every device) with the project's own
benches, through `signoff sim CONFIG BENCH --schematic --corner C`, at gmin = 1e-15, at tt, ss and
ff. Where a figure comes from fewer corners it says so. The candidates' netlists and run folders
were kept in scratch copies of the tree and are not committed; each candidate's changes are
listed here in enough detail to rebuild it. The dcsweep bench refuses every run of every
candidate under signoff's ngspice settings (see `signoff/pending`), so its column quotes the
default-mode stand-in, `python3 -m bortune continuation vref500`, over all five corners.

## Results

| Candidate | Worst line (mV/V) | Line at tt, -40 / 27 / 125 C | Start-up cases that fail (of 36) | Worst TC (ppm/C) | Worst supply current | Stand-in dcsweep |
|---|---|---|---|---|---|---|
| 1. supply, first cut | 46.7, ss, 125 C | 24.3 / 11.7 / 37.5 | 12: the 1 us ramp at -40 and 27 C, every corner, both ends; VREF ends at 0 to 3 uV | 339, ss, 1.62 V | 1.70 uA, ff, 1.98 V | met at 27 and 125 C (0.50 uA, 472 mV at worst); restarts at -40 C |
| 2. tracking | 34.6, ss, -40 C | 31 / 20 / 13 | 36: every case; VREF ends at 50 to 331 mV | 324, ss, 1.62 V | 1.29 uA, ff, 1.98 V | 12 of 30 met (0.494 uA, 477.6 mV at worst) |
| 3. clamp with pull-up (own) | 958, ss, 125 C | 87.5 / 100 / 956 | 36: every case; VREF ends near 0 V when cold and between 0.38 and 1.21 V when hot | 22912, ff, 1.98 V | 0.77 uA, ff, 1.98 V (ss and ff only) | not run |
| 4. small mirror, fast start (own sizing of 1) | 93.5, ss, -40 C | 86.9 / 38.6 / 5.9 | 12: every 125 C case, both ramps; VREF oscillates | 408, ss, 1.62 V | 1.64 uA, ff, 1.98 V | met at 27 and 125 C (0.459 uA, 464.5 mV at worst); restarts at -40 C |

The start-up verdicts were run again at gmin = 1e-12 for candidates 1, 2 and 4 at tt, ss and ff,
and gave the same verdict in every case. Candidate 3 was not run at 1e-12.

### 1. Supply scheme (first cut)

The stack gates and the gate of M2C are on VDD. In the zero state the stacks conduct, yet nothing
above them does. On the 1 us ramp the mirror's gate node G is held near VDD by about 13 pF of pMOS
gate capacitance to the n-well, node D is coupled up, M1 turns on and A overshoots to about 0.7 V,
and then M3 empties D within tens of nanoseconds, while G has moved only about 30 mV. After that
only leakage can pull G down, which at -40 and 27 C takes far longer than 200 us. The 1000 us ramp
follows the DC path and starts, and so does 125 C, where leakage is a thousand times larger.
The line error comes from the stacks: with their gates on VDD, each of R1, R_ref and R2 alone
moves VREF by 690, 710 and 140 to 250 mV/V at tt (runs with one stack's gate on an ideal 1.8 V,
diagnosis only), and what is left is their difference, positive when cold and negative when hot.
With every stack gate and M2C on an ideal 1.8 V, the devices alone leave about 10 mV/V.

### 2. Tracking scheme

VG = VREF + Vgs of MD, an nfet diode of 0.5/20 from VG to VREF, fed by M9, a pfet 200/2 (nf 10)
from VDD with its gate on G. The stacks and M2C are gated on VG; R1, R2 and R_ref become 270.2,
266 and 96 um (14, 14 and 5 segments). VREF is 503.2 mV at tt, 27 C and 1.8 V (slope +19.8 uV/K);
the top segment of R_ref keeps 0.27 and 0.28 V of overdrive at VREF at ss, -40 C, 1.62 V and at
ff, 125 C, 1.98 V.

It never starts, not even on the 1000 us ramp or at 125 C within 200 us (at 125 C it starts
2 to 2.4 ms after the ramp). At the end of a failing run A holds about 0.5 V, D is at 0, G within
60 mV of VDD and VG only about 0.15 V, coupled up by the ramp. R1 cannot drain A, because its top
segment needs VG near 1.1 V, so M3 keeps D at 0 and M1 off, and M2C (gate on VG, below its source)
blocks M2. A fell by 2 mV in 20 ms. Three sizing attempts (M9 up to 1000/2, MD up to 2.5/20, a
narrower M1 of 0.5/4, M2C at 20/0.5) lifted VG to at most 0.66 V and none started. VG also rises with VREF, which
lowers R1 and R2 and raises the current, so the scheme is a positive loop of gain near 0.47 at
500 mV; with R1 at 240 um it latches near VDD. Its line error is mostly M9's drain (0.19 to 0.5 V
across it), multiplied by that loop: with M9's drain held still by an ideal source the line
figure falls to 6.1, 2.7 and 2.2 mV/V at tt. The plan's 3.3 to 4.6 mV/V at 320 mV does not carry
over to 500 mV.

### 3. Clamp with pull-up (own)

VG is clamped by two nfet diodes of 1/4 fed by M9, a quarter copy of M4, with a weak always-on
pull-up of 20 pfets of 0.42/20 in series (gates on VSS) from VDD, and M2C's gate on the clamp's
middle node. It was meant to hold VG still against VDD and to lift it in the zero state. VG falls
from 1.35 to 1.03 V over -40 to 125 C (1.9 mV/K, two thresholds), so the top segment of R_ref
pinches off above about 105 C and VREF runs towards VDD there (up to 1.89 V). The pull-up does not
lift the block out of the zero state on either ramp. A composite strong-inversion diode in place
of the two diodes (8 segments of 0.5/20) left the core in a low state near 0.07 to 0.2 V. A third
attempt along these lines, a tracking variant with a 1/10 diode, reached 6.3, 6.4 and 4.3 mV/V at
tt but only 0.10 V of top-segment overdrive and an ill-conditioned level (VREF 287 to 482 mV over
small changes), and its start-up on a retuned copy failed every case at tt.

### 4. Small mirror for the fast ramp (own sizing of the supply scheme)

Since the mirror's gate capacitance decides the race at G, the mirror was cut about 32 times
(M4, M5, M6 at 25/0.5, 50/0.5, 25/0.5), with M2 and M3 at L = 0.5 um (160/0.5 and 5/0.5) and M1 at
8/4 to keep the local loop faster than the self-biasing loop; R2 and R_ref become 410.025 and
272.3 um. VREF is 501.99 mV at tt, 27 C and 1.8 V (slope -0.2 uV/K), and the gate area falls to
800 um2. It starts on the 1 us ramp at -40 and 27 C at every corner checked (16 to 183 us), which
nothing else did. The attempts before it, one change at a time, are: the mirror at L = 1 um (one
case of four starts), at 0.75 um (the 27 C cases oscillate), at 0.5 um (every case oscillates),
and M1 or M3 resized alone (one case at most). The same capacitance at G was the pole that kept
the self-biasing loop slower than the local M1 to M3 loop, so with it gone the block oscillates at
125 C on both ramps at every corner, where the currents and the gm of M4 are largest; a stronger
M1 (16/4) makes 125 C stable again but loses the start at -40 C, 1.62 V. The short mirror devices
also turn the 50 % rise of the branch currents from 1.62 to 1.98 V into shifts of k6 and of I2,
and the line figure at -40 C is nearly four times that of the first cut.

## Choice

The first cut's supply scheme stays. Candidate 4 trades its start-up failure at the cold corners
for an oscillation at the hot one and a line figure up to four times worse, and candidates 2 and 3
fail start-up everywhere. The first cut keeps the best line figure at -40 and 27 C and the fewest
failing cases of the four, and it is already drawn, so `designs/vref500/sizing.json` is unchanged
and its whole signoff run stands (`signoff/pending` holds its figures).

These attempts point at the lever. Any scheme that starts on the fast ramp must move G by most of
its working |Vgs| within the few microseconds that A takes to decay through R1, and the gate
capacitance at G that stops that is also what keeps the self-biasing loop stable. Two directions
were not tried: compensating the loop at A instead of at G, and a scheme in which G keeps its
capacitance but the ramp does not couple G to VDD. For line, the one fix that worked with ideal
elements is a stack gate that does not move with VDD; a gate for M2C near 0.9 V that is still
lifted in the zero state would take about 4 mV/V more off at -40 C.

## The solver's view of the supply scheme

The solver needs three groups of equations for the chosen scheme. They are written here in the
thesis's terms, with the additions that the fits must carry named as such.

### Stacks and VG

With the supply scheme VG = VDD, so the gate voltage needs no equation of its own. A stack of N
equal segments from node X to VSS, every gate on VG and every body on VSS, carries one current
through all its segments. Each segment follows the triode law (thesis, section 2.1, equation 2.7)
with a threshold that rises with the local channel potential V, an addition for the body effect:

    Vth(V) = Vth0 + gamma (sqrt(2 phiF + V) - sqrt(2 phiF))
    I_X = Kp (W / (N L)) * integral from 0 to V_X of (VG - V - Vth(V)) dV

The integral holds for the series as a whole while every segment stays in triode, so the solver
never solves for the stack's inner nodes. R1 = V(A) / I(V(A)), R2 = V(B) / I(V(B)) and
R_ref = VREF / I(VREF). The top segment of R_ref stays in triode while VG - VREF - Vth(VREF) > 0,
and the plan asks for at least 0.2 V of it at ss, -40 C, 1.62 V and at ff, 125 C, 1.98 V.

### Start-up criterion at node D

In the zero state M1 is off and V(A) = V(B) = 0. The mirror diode M4 carries only what leaks out of
G: I1 (M1 off, Vgs1 = V(D) near 0, Vds1 = V(G)), I2 (M2 off, through M2C, which is on with its
gate on VDD) and the reverse leakage of the n+ drains at G. V(G) settles where M4's weak-inversion
current (thesis, section 3.3.2, equations 3.13 to 3.15) equals that sum. M5 pushes k5 times it
into D, and M3 pulls its off current at Vgs3 = 0 and Vds3 = V(D), with D's junction leakage:

    start when k5 (I1 + I2 + I_junction,G) > 3 (I3,off + I_junction,D)

This criterion is static, and candidate 1 shows its limit: it holds where the 1000 us ramp
starts, yet the 1 us ramp leaves G held near VDD by the mirror's gate capacitance, which the
criterion cannot see. It is necessary and not sufficient, and the search must still run the
startup transients on its finalists.

### Drain terms and line sensitivity

With the stack gates on VDD the line sensitivity has a stack part and a drain part. With
w_C = I_CTAT / (I_CTAT + I_PTAT), w_P = I_PTAT / (I_CTAT + I_PTAT), and
1 / Vov_X = d ln I_X / d VG at fixed V_X = V_X / integral from 0 to V_X of (VG - V - Vth(V)) dV:

    (1 / VREF) dVREF / dVDD = w_C (1/Vov_R1 - 1/Vov_Rref) + w_P (1/Vov_R2 - 1/Vov_Rref) + drain terms

The stack part vanishes only when the three stacks see the same overdrive profile, which they do
not, because R2 drops about 0.15 V where R1 and R_ref drop about 0.5 V; each term alone is about
fifty times the limit, so the solver must carry the body effect and the integral exactly. The
drain terms are additions to the thesis's square and weak-inversion laws, each a fitted
channel-length modulation times a drain voltage that moves with VDD:

| Device | Drain voltage that follows VDD | Path into VREF |
|---|---|---|
| M5 | Vsd5 = VDD - V(D), volt for volt | k5, so I3, so V(A) by n VT d ln I3, so I_CTAT |
| M2 | Vds2 = V(C) - V(B), volt for volt, because M2C is in triode | I2 at fixed Vgs, so V(B) and I_PTAT |
| M6C | Vsd6C = V(E) - VREF, volt for volt, while M6's own drain is held by the cascode | the cascode's output conductance into R_ref |
| M4 | none, Vsd4 = Vsg4 | |
