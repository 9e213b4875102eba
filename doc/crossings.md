# Crossings of the corner ranges

The locked corners pair slow devices with high resistance and capacitance (ss) and fast devices
with low (ff). We ran the `tc` bench once more outside CI on the extracted first cut with the
pairings crossed: ss devices with res and cap low, and ff devices with res and cap high, at all
three supplies (`signoff sim` on a scratch configuration under `build/` that adds the two
corners). The ff crossing covers 125 C and 1.62 V inside its temperature sweep.

| Corner | VDD (V) | VREF min to max (mV) | TC (ppm/C) | IDD max (uA) | Overdrive of R_ref's top segment at VREF, -40 / 125 C (V) |
|---|---|---|---|---|---|
| ss, res and cap low | 1.62 | 492.45 to 520.80 | 336.58 | 0.922 | 0.411 / 0.526 |
| ss, res and cap low | 1.8 | 497.75 to 509.49 | 140.47 | 1.142 | 0.584 / 0.720 |
| ss, res and cap low | 1.98 | 499.07 to 505.76 | 80.18 | 1.347 | 0.759 / 0.906 |
| ff, res and cap high | 1.62 | 484.17 to 496.67 | 152.96 | 1.193 | 0.449 / 0.587 |
| ff, res and cap high | 1.8 | 485.02 to 492.32 | 89.84 | 1.458 | 0.625 / 0.776 |
| ff, res and cap high | 1.98 | 482.94 to 492.70 | 120.26 | 1.704 | 0.800 / 0.960 |

These equal the figures of the locked ss and ff corners to the digits printed (336.58 and
152.96 ppm/C at 1.62 V in the whole signoff run). That is expected: the block holds no resistor
or capacitor device, only extracted wiring capacitance, and a DC sweep ignores capacitance. The
crossings can only matter to the transient benches (`startup`, and `psrr` above DC), which were
not run crossed. No new row or pending entry follows from this run. The tc row's misses at ss
and ff stand as they are in `signoff/pending`.
