# Stack-gate bias, headroom and start-up

The block now carries the output-fed tracking core of the core probes (sections 4b to 4d). M6's
copy of the summed current flows through its self-cascode M6C into VG, through the nfet diode MD
into VREF and through R_ref to VSS, so VG = VREF + Vgs(MD) sits upstream of VREF and gates all
three stacks. M5 has a self-cascode too (M5C), M2C passes M2's current to G with its gate on VG,
and MC is the loop's compensation at G, a MOS capacitor to VSS. `bortune/reference.py` holds the
topology and `designs/vref500/sizing.md` the sizes and each device's job.

The sizing was found with plain ngspice decks on the schematic netlist (the kit's junction
formulas on every device, combined models, one thread a run, gmin = 1e-15 for every transient
and DC sweep), in scratch folders outside the flow whose decks are not committed. Each candidate
below is given by its changes from the committed sizing, which is enough to rebuild it. Figures
marked "signoff" come from the whole `signoff run` of the extracted layout in `make
signoff-vref500`; the others are schematic runs.

## Headroom and area at the cold corner

The binding point is ss or fs, -40 C, 1.62 V. On the input side, M4's diode takes about 1.0 V,
which leaves G near 0.62 V, and A sits at Vgs3 near 0.50 V, so M1 lives in G - A. On the output
side, M6 and M6C take what VG = VREF + Vgs(MD) leaves below VDD. The budget was closed with the
levers below, without a change of structure at G beyond the self-cascodes.

| Node at -40 C, 1.62 V | ss | fs |
|---|---|---|
| G | 0.621 V | 0.668 V |
| A | 0.504 V | 0.521 V |
| D | 1.215 V | 1.251 V |
| VG | 1.328 V | 1.365 V |
| VREF | 0.485 V | 0.498 V |

| Device | VDS - VDSAT, ss / fs (schematic) | Least over the five corners (signoff, op bench) |
|---|---|---|
| M1 | 75 / 106 mV | 73.8 mV (ss) |
| M2 | 438 / 456 mV | 414 mV (sf) |
| M5 | 60 / 66 mV | 57.7 mV (sf) |
| M5C | 276 / 233 mV | 231 mV (fs) |
| M6 | 73 / 80 mV | 71.1 mV (sf) |
| M6C | 150 / 105 mV | 103 mV (fs) |
| M2C (triode, its drop) | 63 / 92 mV | printed only |

The op bench prints these margins at every corner and signoff holds them at 50 mV or more at
-40 C and 1.62 V (the headroom rows of `signoff/vref500.toml`). M9 of the separate-feed form
does not exist here: M6 is the feed.

| Lever | What it did at ss and fs, -40 C, 1.62 V | Area |
|---|---|---|
| Mirror at L = 1 instead of 2 at the same W/L of 50 (M4, M5, M6 at 50/1, 100/1, 50/1) | Vsg4 unchanged; the gate capacitance from G to VDD falls about four times, which moves the loop's compensation into MC and lets MC start the block (below) | -600 um2 |
| Self-cascodes M5C 400/0.5 and M6C 300/0.5, gates on G | line from 8.2 to 2.9 mV/V (M5C); each costs M5 or M6 about 0.1 V of drain voltage | +350 um2 |
| M1 at 4/2 instead of 2/4 | VDSAT of M1 from 63 to 41 mV, so 22 mV more margin | 0 |
| M3 100/1 with M2 800/1 instead of 50/1 with 400/1 (m = 8 both) | V(A) lower by about n VT ln 2, and with the M1 change M1's drain-source voltage at ss rose from 82 to 109 mV; twice M2's junction leakage | +450 um2 |
| MD at 1/10 instead of 0.5/20 | VG about 0.14 V lower at ss, so M6C keeps 137 and 94 mV of margin at ss and fs where 0.5/20 left it -6 and -22 mV | 0 |
| Branch currents | 1.0 to 1.24 uA from VDD (signoff); the three stacks are 184 um2 at 0.5 um width, so a lower current would cost little stack area but raise the stacks' share of the box | |
| MC, sized by the stability criterion | 370 um2 | +370 um2 |

The gate area is 2025.9 um2 (`python3 -m bortune area designs/vref500`) and the layout's box
11506 um2 (signoff), inside the 15000 um2 row.

## Compensation at G

The criterion was fixed before the capacitance: after a 20 mV supply step at 125 C, node G may
overshoot its final change by at most 10 %, and a settled run may swing by no more than 1.5 uV
over its last 50 us, at every corner. No loop-break bench exists yet, so no phase margin was
measured. The project's `stability` bench holds the criterion in every signoff run.

Without MC the loop oscillates at 125 C at every corner: G swings by 209 to 266 mV peak to peak
over the last 50 us of the step run, near 120 kHz. The overshoot at ss, the worst corner, falls
with the capacitance as below (MC at L = 10 um, schematic):

| MC | 100 um2 | 200 um2 | 300 um2 | 320 um2 | 340 um2 | 360 um2 | 370 um2 |
|---|---|---|---|---|---|---|---|
| Overshoot at ss, 125 C | oscillates | 48 % | 23 % | 19 % | 15 % | 10.8 % | 8.9 % |

370 um2 is the least value on a 10 um2 step that meets the criterion at every corner (4.7 to
8.9 % on the schematic, 3.0 to 7.1 % and at most 0.12 uV of tail swing in signoff, where the
wiring adds capacitance at G). MC goes to VSS, not VDD. To VDD it would keep the mirror's gate
drive still on a supply ripple and help PSRR, but it would not divide the ramp.

Start-up was run only after that, at 370 um2: 60 of 60 cases on the schematic and 60 of 60 in
signoff (worst 146.7 us after a 1 us ramp at sf, -40 C, 1.62 V). The capacitance starts the
block because the mirror is small. On the probe's mirror at L = 2 the same criterion needs only
about 250 to 300 um2 (15 to 19 % overshoot at 200 um2, 2.5 to 6 % at 300 um2), and at 280 um2
none of the ten cold 1.62 V cases started (G stuck near 0.85 V, A charged to about 0.36 V),
because the larger gate capacitance from G to VDD then outweighs MC on the ramp.

## Ramp race and DC uniqueness

With the output feed VG always leads VREF by Vgs(MD), so the race of the separate feed is gone
by construction, and the startup bench shows both ramps at every corner.

The upward sweep cannot be judged by signoff (the 'tool:' rows of `signoff/pending`). Its
stand-in in ngspice's default mode measured 0.463 uA and 454 mV at worst where the sweep is a
continuation, and the downward sweep from 1.98 V to 0 and back found one branch at each of
those points. At -40 C at every corner, and at 27 C at four corners, ngspice restarts the sweep
while the block is still off at leakage currents, so DC uniqueness is not shown at those
points. The transient start-up passes there, which is necessary for uniqueness but does not show
it.

## The VG loop

Every stack is gated from VG, and VG follows VREF, so the core holds a second loop besides the
self-biasing one. Its gain was measured by a second simulation (diagnosis only): the stack
gates were taken off VG onto an ideal source set to VG's own value, moved 1 mV either side,
and VG's change read with the rest of the core closed.

| Point | VG | Loop gain dVG / dVgates | dVREF / dVgates |
|---|---|---|---|
| ss, -40 C, 1.62 V | 1.3275 V | -0.115 | -0.227 |
| fs, -40 C, 1.62 V | 1.3653 V | -0.119 | -0.233 |
| tt, 27 C, 1.8 V | 1.2785 V | -0.509 | -0.546 |
| ff, 125 C, 1.98 V | 1.1503 V | -0.864 | -0.834 |

The loop is negative here. Raising the gates lowers all three stacks, but R_ref, whose top
segment has the least overdrive, falls most, so VREF and VG fall. The plan expected a positive
gain near 0.56 for the probe's sizing; the solver's Jacobian is to be held against this table.

## Line

3.98 mV/V at worst (signoff, ss, -40 C), 1.59 mV/V at best. The probe's core without M5C
measured 8.2 mV/V at about 410 mV on the schematic; M5's drain, which follows VDD volt for
volt, was the term left after M6C.

## TC: analysis and attempts

The tc row is missed: 255 to 397 ppm/C at the 15 corner-supply points (signoff, worst sf at
1.98 V, 274 at tt, 1.8 V). VREF(T) is a hump: at tt and 1.8 V it rises from 482 mV at
-40 C to 500 mV near 20 C and falls to 478 mV at 110 C, with M2's junction leakage lifting the
last 15 C by about 10 mV.

A triode stack's resistance rises with temperature at about the mobility's rate, 5400 ppm/K
here, less the relative rise of its overdrive, (dVov/dT) / Vov. R2's nodes sit near B and
R_ref's at a flat VREF, so their overdrive barely moves and they rise at 5409 and 5084 ppm/K. R1
spans 0 to V(A), and V(A) falls by 1.35 mV/K, so R1's mean overdrive (about 0.5 V) rises by about
0.68 mV/K and R1 rises at only 3425 ppm/K. R_ref/R1 therefore rises by about 1650 ppm/K while
V(A) falls by 3340 ppm/K, and their product, the CTAT part of VREF, has a curvature of about
-2.2 uV/K2 (the product's cross term alone is -1.7). The PTAT part, V(B) R_ref/R2, is straight
within -0.04 uV/K2. Balanced at its best, a curvature of -2.25 uV/K2 leaves about 15 mV over
-40 to 125 C, near 190 ppm/C at 500 mV, before corners and supply. The slope also differs by
corner: sf at 1.98 V tilts one way while ss at 1.62 V tilts the other.

| Attempt | Change from the committed sizing | Result |
|---|---|---|
| 1 | the probe's S8 sizing (mirror at L = 2, MD 0.6/20, R1, R2, R_ref 11, 5 and 7 segments) | 211 to 398 ppm/C; the same hump |
| 2 | half the pair (M3 50/1, M2 400/1) against leakage, MD strong at 0.42/20, R1 10 x 19.5, R_ref 7 x 19.1 | 155 ppm/C at tt, 1.8 V, the best of 18 R1/R2 pairs; MD at 0.42/20 stops ngspice at ss with its model check on (the kit's trap) and M6C runs out of compliance at fs, -40 C, 1.62 V (line 67 mV/V there) |
| 3 | MD from 0.5/10 to 0.5/20 and 1/10 with R1 and R_ref on a grid (16 sizings), then a Nelder-Mead search over R1, R2, R_ref, MD's length and M3 (44 sizings) | worst of seven corner-supply points 297 ppm/C or more, and those sizings had VREF under 400 mV or margins under 60 mV; a stronger MD cuts the curvature (-3.0 against -4.5 ppm/K2 of VREF at 0.5/20) but costs the compliance of M6C |
| 4 | the stacks as nfet_01v8_lvt, 12 segment counts | the hump stays at 12 to 17 mV, best 185 ppm/C at tt, 1.8 V |
| 5 | R1 alone gated from D (D - A = Vgs1, which falls with temperature) with M1 in stronger inversion, R2 two segments of 9 to 18 um, R_ref five of 17 um; 45 sizings over M1 (0.42/8 to 6/4), M3 and M2 (25/1 to 100/1, 200/1 to 800/1) | the hump is gone: R1's overdrive now falls with temperature and its cross term with V(A) turns positive. With M3 50/1, M2 400/1, M1 2/4 the worst of six corner-supply points is 127 ppm/C (78 to 127), but M1 keeps -10 mV of margin and line is 10.3 to 10.9 mV/V at -40 C. With M3 100/1, M2 400/1, M1 4/4 M1 keeps 35 mV, line is 1.1 to 1.9 mV/V at -40 C and TC 127 to 248 ppm/C, VREF flat within 1 mV to 110 C at tt and then lifted 14 mV by 125 C, 8 mV of it by M2's junctions. A Nelder-Mead search over R1, R2, R_ref and M2 (20 sizings, M1 4/4, M3 100/1) then met the slope at one corner only: sf and ff tilt one way while ss and fs tilt the other, and the worst of eight corner-supply points stayed at 205 ppm/C or more, with M1 at 16 to 46 mV of margin. Stability, start-up and DC uniqueness were not run on these |

The tc row stays open with this analysis. Attempt 5 shows the lever: a CTAT resistor whose
overdrive does not rise as V(A) falls. What it still needs is M1's headroom at the cold corner,
less junction area on M2 (a lower m) for the hot end, a new MC by the stability criterion, and
the start-up and upward-sweep runs, since R1 on D is also what kept the core probes' section 4d
dead on the ramp. That is work for the next sizing, not done here. The m3_half_width fault waits
for a passing tc row.

## PSRR

2.96 dB at worst (signoff, ss, 125 C, 1.98 V), 6.5 dB at best. MC draws jwC times the ripple
through M4, so PSRR at 10 kHz is about I4 / (VREF w C): with I4 near 0.25 uA, VREF 0.5 V and
about 3 pF of MC this is near 8 dB by hand. The stretch row stays missed while MC is there.

## First study: four schemes on the first cut

The triode stacks R1, R2 and R_ref need a gate voltage VG, and the choice of VG decides both the
line row and the start-up rows. We studied four candidates, each MOS-only, with no start-up
device, M6 cascoded by M6C and the mirrors long. None holds the line row and the start-up rows
together at every corner. The supply scheme of the first cut stayed in `designs/vref500` until the output-fed core
above replaced it.

Every candidate was hand-sized near 500 mV with a near-zero slope at tt, 27 C and 1.8 V and run on
its schematic netlist (the kit's junction formulas on every device) with the project's own
benches, through `signoff sim CONFIG BENCH --schematic --corner C`, at gmin = 1e-15, at tt, ss and
ff. Where a figure comes from fewer corners it says so. The candidates' netlists and run folders
were kept in scratch copies of the tree and are not committed; each candidate's changes are
listed here in enough detail to rebuild it. The dcsweep bench refuses every run of every
candidate under signoff's ngspice settings (see `signoff/pending`), so its column quotes the
default-mode stand-in, `python3 -m bortune continuation vref500`, over all five corners.

### Results

| Candidate | Worst line (mV/V) | Line at tt, -40 / 27 / 125 C | Start-up cases that fail (of 36) | Worst TC (ppm/C) | Worst supply current | Stand-in dcsweep |
|---|---|---|---|---|---|---|
| 1. supply, first cut | 46.7, ss, 125 C | 24.3 / 11.7 / 37.5 | 12: the 1 us ramp at -40 and 27 C, every corner, both ends; VREF ends at 0 to 3 uV | 339, ss, 1.62 V | 1.70 uA, ff, 1.98 V | met at 27 and 125 C (0.50 uA, 472 mV at worst); restarts at -40 C |
| 2. tracking | 34.6, ss, -40 C | 31 / 20 / 13 | 36: every case; VREF ends at 50 to 331 mV | 324, ss, 1.62 V | 1.29 uA, ff, 1.98 V | 12 of 30 met (0.494 uA, 477.6 mV at worst) |
| 3. clamp with pull-up (own) | 958, ss, 125 C | 87.5 / 100 / 956 | 36: every case; VREF ends near 0 V when cold and between 0.38 and 1.21 V when hot | 22912, ff, 1.98 V | 0.77 uA, ff, 1.98 V (ss and ff only) | not run |
| 4. small mirror, fast start (own sizing of 1) | 93.5, ss, -40 C | 86.9 / 38.6 / 5.9 | 12: every 125 C case, both ramps; VREF oscillates | 408, ss, 1.62 V | 1.64 uA, ff, 1.98 V | met at 27 and 125 C (0.459 uA, 464.5 mV at worst); restarts at -40 C |

The start-up verdicts were run again at gmin = 1e-12 for candidates 1, 2 and 4 at tt, ss and ff,
and gave the same verdict in every case. Candidate 3 was not run at 1e-12.

#### 1. Supply scheme (first cut)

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

#### 2. Tracking scheme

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

#### 3. Clamp with pull-up (own)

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

#### 4. Small mirror for the fast ramp (own sizing of the supply scheme)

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

### Choice at the time

The first cut's supply scheme stayed. Candidate 4 trades its start-up failure at the cold corners
for an oscillation at the hot one and a line figure up to four times worse, and candidates 2 and 3
fail start-up everywhere. The first cut keeps the best line figure at -40 and 27 C and the fewest
failing cases of the four, and it was already drawn, so it kept its layout until the output-fed
core replaced it.

These attempts point at the lever. Any scheme that starts on the fast ramp must move G by most of
its working |Vgs| within the few microseconds that A takes to decay through R1, and the gate
capacitance at G that stops that is also what keeps the self-biasing loop stable. Two directions
were not tried: compensating the loop at A instead of at G, and a scheme in which G keeps its
capacitance but the ramp does not couple G to VDD. For line, the one fix that worked with ideal
elements is a stack gate that does not move with VDD; a gate for M2C near 0.9 V that is still
lifted in the zero state would take about 4 mV/V more off at -40 C.

### The solver's view of the supply scheme

These equations were written for the supply scheme of the first cut. The output-fed core needs
its own (VG from MD, the self-cascodes, the VG loop), which the solver will carry. They are
written here in the thesis's terms, with the additions that the fits must carry named as such.

#### Stacks and VG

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

#### Start-up criterion at node D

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

#### Drain terms and line sensitivity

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
