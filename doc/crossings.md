# Crossings of the corner ranges

The locked corners pair slow devices with high resistance and capacitance (ss) and fast devices
with low (ff). We ran the `tc` bench and the `startup` bench once more outside CI on the
extracted output-fed core with the pairings crossed: ss devices with res and cap low, and ff
devices with res and cap high (`signoff sim` on a scratch configuration under `build/` that adds
the two corners to `signoff/vref500.toml`). Those runs came before the solver: the tc bench's
post step now also prints the prediction figures and fails on a corner that
`build/predictions/vref500.json` lacks, so a new crossings run of the tc bench needs
predictions for the crossed corners first (signoff/pending, bortune:crossings).

| Corner | VDD (V) | VREF min to max (mV) | TC (ppm/C) | IDD max (uA) | Overdrive of R_ref's top segment at VREF, -40 / 125 C (V) |
|---|---|---|---|---|---|
| ss, res and cap low | 1.62 | 485.36 to 507.21 | 261.19 | 1.020 | 0.129 / 0.150 |
| ss, res and cap low | 1.8 | 486.20 to 507.76 | 257.41 | 1.024 | 0.129 / 0.150 |
| ss, res and cap low | 1.98 | 486.80 to 508.19 | 255.27 | 1.026 | 0.129 / 0.151 |
| ff, res and cap high | 1.62 | 465.99 to 493.02 | 332.93 | 1.238 | 0.127 / 0.144 |
| ff, res and cap high | 1.8 | 466.31 to 493.44 | 333.84 | 1.242 | 0.127 / 0.144 |
| ff, res and cap high | 1.98 | 466.59 to 493.81 | 334.72 | 1.244 | 0.127 / 0.144 |

| Corner | Case | settle_us |
|---|---|---|
| ss, res and cap low | -40 C, 1.62 V, 1 us ramp | 126.26 |
| ss, res and cap low | -40 C, 1.62 V, 1000 us ramp | 87.15 |
| ff, res and cap high | 125 C, 1.62 V, 1 us ramp | 18.36 |
| ff, res and cap high | 125 C, 1.62 V, 1000 us ramp | 1.77 |

Every figure equals that of the locked ss or ff corner to the digits printed (the whole signoff
run of `make signoff-vref500`: 261.19 and 334.72 ppm/C, 126.258 and 18.3624 us). The block holds
no resistor or capacitor device of the kit, only MOS devices and the wiring capacitance that
Magic extracts as fixed values, so the res and cap parameters reach nothing in it, in DC or in a
transient. No new row or pending entry follows. The tc row's misses at ss and ff stand as they
are in `signoff/pending`, and the top segment's overdrive (0.127 V at worst) is the one the
pending row bortune:case:rref_top_overdrive names.
