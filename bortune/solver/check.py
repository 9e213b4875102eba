"""The design check in the solver's report: margins, overdrive and the VG loop's gain.

Per corner, at the three points that bound the block (cold at the lowest supply, typical, hot
at the highest supply):

- saturation margin of every transistor, vds - vdsat, with vdsat = 2 Id / (gm n_w): the gm/Id
  estimate 2 Id / gm (2 n VT in weak inversion, Vgs - Vth in strong inversion) divided by the
  device's weak-inversion slope factor n_w, which gives 2 VT in weak inversion and about
  (Vgs - Vth) / n in strong inversion, as BSIM's vdsat, which the op bench's headroom rows use,
  does; gm is the local slope of its table, n_w its least local n along the table's axis at
  its own biases,
- weak-inversion margin, in decades of current: how far the device's current per square lies
  below the point where its local n (dVgs / (VT d ln I)) has risen to 1.2 times its
  weak-inversion value, at its own drain and body bias,
- the overdrive of the top segments of R_ref and R1: gate - source - Vth, with Vth the triode
  law's threshold read from the segment table (the straight line of gate voltage against
  conductance per square between 30 and 70 uS, extended to zero, less Vds / 2), at
  Vds = 50 mV as the tc bench's copy of R_ref's top segment has it,
- the gain of the VG loop (finding 21 of the design review): the stacks' gates are moved off VG
  onto a source held at VG's solved value, and the gain is dV(VG) / dV(source) from the
  Jacobian of that circuit at the same point.
"""

import numpy as np

from bortune.fit import FitError
from bortune.models import thermal_voltage
from bortune.solver import SolverError, circuit, slope

POINTS = {"cold_1v62": (-40.0, 1.62), "typical_1v8": (27.0, 1.8), "hot_1v98": (125.0, 1.98)}
WEAK_RISE = 1.2
TOP_VDS = 0.05
G_LINE = (30e-6, 70e-6)
GAIN_STEP = 1e-4


def local_slope(table, u, vds, vsb, step=1e-3):
    """dVgs / d ln I of a table at a point, by central differences."""
    return float((table.gate(u + step, vds, vsb) - table.gate(u - step, vds, vsb))[0]
                 / (2 * step))


def weak_slope(table, u, vds, vsb):
    """The least local slope dVgs / d ln I along the table's axis at the device's own biases
    (n VT of its weak inversion), and the decades from its current up to where the slope has
    risen to WEAK_RISE times that."""
    axis = np.linspace(table.axis[0], table.axis[-1], 81)
    slopes = np.array([local_slope(table, a, vds, vsb) for a in axis])
    known = np.isfinite(slopes) & (slopes > 0)
    if known.sum() < 3:
        raise SolverError(f"the table of {table.name} gives no slope at its own biases")
    lowest = int(np.argmin(np.where(known, slopes, np.inf)))
    least = float(slopes[lowest])
    risen = np.flatnonzero(known & (slopes > WEAK_RISE * least) & (axis > axis[lowest]))
    top = axis[risen[0]] if len(risen) else axis[-1]
    return least, float((top - u) / np.log(10.0))


def threshold(table, vds, vsb):
    """The triode law's threshold of a segment at vds and vsb, from its table."""
    low, high = (table.gate(np.log(g), vds, vsb)[0] for g in G_LINE)
    intercept = low - G_LINE[0] * (high - low) / (G_LINE[1] - G_LINE[0])
    return float(intercept - vds / 2)


def loop_gain(block, x):
    """dV(VG)/dV(stack gates) with the stacks' gates on a source at VG's solved value."""
    vg = x[block.index["VG"]]
    opened = circuit.Circuit(block.sizing, block.data, block.t_c, block.vdd, gate_override=vg)
    if opened.nodes != block.nodes:
        raise SolverError("the opened loop has other nodes than the closed one")
    jacobian = opened.jacobian(x, step=slope.FIGURE_STEP)
    rows = []
    for sign in (1.0, -1.0):
        opened.gate_override = vg + sign * GAIN_STEP
        rows.append(opened.residual(x))
    d_residual = (rows[0] - rows[1]) / (2 * GAIN_STEP)
    dx = -np.linalg.solve(jacobian, d_residual)
    return float(dx[opened.index["VG"]])


def report(sizing, data, block, x):
    """Every margin of one solved point, the top overdrives and the loop gain."""
    v = block.voltages(x)
    vt = float(thermal_voltage(block.t_c))
    devices = {}
    for k, element in enumerate(block.elements):
        if element.table != element.name:
            continue
        table = block.library[element.table]
        u = x[block.n_nodes + k]
        vgs, vds, vsb = block.terminals(element, v)[:3]
        slope = local_slope(table, u, vds, vsb)
        least, weak = weak_slope(table, u, vds, vsb)
        vdsat = 2 * slope / (least / vt)
        devices[element.name] = {
            "vds_v": float(vds), "vdsat_v": vdsat, "saturation_margin_mv": (vds - vdsat) * 1e3,
            "n_local": slope / vt, "n_weak": least / vt, "weak_margin_decades": weak}
    tops = {}
    for stack, node in (("RREF", "VREF"), ("R1", "A")):
        table = block.library[stack]
        source = v[node]
        try:
            vth = threshold(table, TOP_VDS, source)
        except (FitError, IndexError) as error:
            raise SolverError(f"no threshold for {stack}'s top segment: {error}") from None
        tops[f"{stack.lower()}_top_overdrive_v"] = float(v["VG"] - source - vth)
    return {"devices": devices, **tops, "vg_loop_gain": loop_gain(block, x),
            "startup_d": "not computed: the tables hold no off-state currents yet"}
