"""Device tables: every device geometry of a sizing characterised alone in ngspice.

The solver's device relation is the gate-source voltage that carries a given current, at a
drain and a body bias and a temperature. For the weak-inversion devices this is the thesis's
eq. 3.13, Vgs = Vth + n VT ln(Id L / (It W)), read locally: at each point k of a grid in current
per square i_k the table holds Vgs_k(T), which is the law's constant-current threshold at i_k
(It pinned at i_k), and the local n is the slope dVgs / (VT d ln i) between grid points. The same
reading holds the square law (eq. 2.11) of the saturated devices and, for the stack segments, the
triode law (eq. 2.7), whose grid is in conductance per square I / (Vds W / L), because there
the gate voltage is linear in I / Vds. Additions, named as such: the drain and body biases are
grid axes (the drain-voltage term and the body effect), temperature enters through a cubic
spline over nodes 15 C apart (the temperature polynomials of Vth and n), and the junction
leakage of each drain and source is a table of its own, taken from copies of the device with
the other junction's area and perimeter set to zero.

Each device is characterised alone with ideal sources on its terminals, at every corner, over a
window of biases that its place in the topology sets (WINDOWS); the solver refuses a point that
leaves the window. No run here holds the block.
"""

import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from bortune.fit import spice
from bortune.fit.jsonfile import read_json
from bortune.fit.spice import FitError
from bortune.kit import NFET
from bortune.reference import CAPACITORS, CORE, STACK_ENDS

GENERATOR = ("python3 -m bortune fit (device tables of the geometries of designs/vref500, "
             "generated, do not edit)")
TEMPS = tuple(float(t) for t in range(-40, 126, 15))
GATE_STEP = 0.005
# the gate sweeps past the supply so that every window point the block can reach has known
# neighbours at every temperature
GATE_MAX = 2.5
PER_DECADE = 2
JUNCTION_V = (0.0, 0.05, 0.1, 0.2, 0.35, 0.5, 0.7, 0.9, 1.2, 1.5, 1.8, 1.98)
# a point of a table counts only where the channel carries this many times its drain junction
CHANNEL_OVER_JUNCTION = 3.0
SEGMENT = "segment"


@dataclass(frozen=True)
class Window:
    """Bias window of a device: the bounds of its current axis (log10 of the current per square
    in A, or for a triode segment the conductance per square in S), its drain biases and body
    biases (magnitudes, V); a diode has its drain on its gate, so no drain axis."""
    decades: tuple
    vds: tuple = ()
    vsb: tuple = (0.0,)
    diode: bool = False
    triode: bool = False


# Each window follows from the device's place in the topology (bortune.reference): its nodes'
# ranges over corners, supplies from 1.62 to 1.98 V and -40 to 125 C, with room to spare. A
# device whose source is on its body has the single body bias 0.
WINDOWS = {
    # driver from G into A: source at A (0.25 to 0.6 V), drain-source G - A
    "M1": Window((-10, -6), (0.05, 0.12, 0.3, 0.6, 1.0, 1.4), (0.1, 0.3, 0.5, 0.7)),
    # PTAT device: source at B (0.05 to 0.2 V), drain at C near 0.55 V
    "M2": Window((-11, -7), (0.15, 0.3, 0.45, 0.6, 0.8), (0.0, 0.15, 0.3)),
    # passes M2's current to G; source at C, drain at G, which comes near C when cold at 1.62 V
    "M2C": Window((-9, -5), (0.02, 0.06, 0.15, 0.35, 0.7, 1.1), (0.35, 0.5, 0.65, 0.8)),
    # senses V(A); drain at D
    "M3": Window((-10, -6), (0.3, 0.6, 0.9, 1.2, 1.7)),
    # summing mirror's diode
    "M4": Window((-10, -6), diode=True),
    # mirror outputs, each held near VDD by its self-cascode
    "M5": Window((-10, -6), (0.02, 0.04, 0.07, 0.1, 0.14, 0.2, 0.3, 0.45)),
    "M6": Window((-10, -6), (0.02, 0.04, 0.07, 0.1, 0.14, 0.2, 0.3, 0.45)),
    # self-cascodes: source at F or E, a little below VDD
    "M5C": Window((-12, -8), (0.1, 0.3, 0.55, 0.85, 1.2, 1.6), (0.0, 0.15, 0.3)),
    "M6C": Window((-12, -8), (0.05, 0.12, 0.25, 0.45, 0.75, 1.1), (0.0, 0.15, 0.3)),
    # tracking diode from VG to VREF
    "MD": Window((-8, -4), vsb=(0.15, 0.35, 0.55, 0.75), diode=True),
    # one triode segment of a stack: its conductance per square is linear in the gate voltage
    # (eq. 2.7), so this grid is linear, from 10 to 290 uS per square; its own drain-source
    # voltage and its source's height in the stack
    SEGMENT: Window((10e-6, 290e-6), (0.005, 0.02, 0.04, 0.07, 0.1, 0.15, 0.2),
                    (0.0, 0.1, 0.2, 0.3, 0.45, 0.6), triode=True),
}


TRIODE_STEP = 20e-6


def grid(window):
    """The window's current axis: ln(current per square) at PER_DECADE points a decade, or for
    a triode segment conductance per square in steps of TRIODE_STEP."""
    low, high = window.decades
    if window.triode:
        return np.linspace(low, high, int(round((high - low) / TRIODE_STEP)) + 1)
    count = int(round((high - low) * PER_DECADE)) + 1
    return np.log(10.0) * np.linspace(low, high, count)


def entries(sizing):
    """Every table a sizing needs: name, kind, w, l, nf, window."""
    out = []
    for name, (model, *_) in CORE.items():
        if name in CAPACITORS:
            continue
        fet = sizing.devices[name]
        out.append((name, "nfet" if model == NFET else "pfet", fet.w, fet.l, fet.nf,
                    WINDOWS[name]))
    for name in STACK_ENDS:
        stack = sizing.stacks[name]
        out.append((name, "nfet", stack.w, stack.segment_l, 1, WINDOWS[SEGMENT]))
    return out


def _mv(value):
    return int(round(value / GATE_STEP))


def instance_lines(tag, kind, w, l, nf, vds, vsb, diode):
    """A device with its source vsb from its body, drain vds from its source, gate on the sweep."""
    sign = 1.0 if kind == "nfet" else -1.0
    lines = [f"VS_{tag} s_{tag} 0 {sign * vsb:.6g}",
             f"BG_{tag} g_{tag} 0 V = {sign:g} * ({vsb:.6g} + v(x))"]
    if diode:
        drain = f"g_{tag}"
    else:
        drain = f"d_{tag}"
        lines.append(f"VD_{tag} d_{tag} 0 {sign * (vsb + vds):.6g}")
    lines += [f"VM_{tag} {drain} dm_{tag} 0",
              spice.fet_line(tag, spice.model_name(kind), f"dm_{tag}", f"g_{tag}", f"s_{tag}",
                             "0", w, l, nf)]
    return lines


def junction_lines(tag, kind, w, l, nf, side):
    """A copy of the device, off, with drain and source on the sweep and one junction zeroed."""
    sign = 1.0 if kind == "nfet" else -1.0
    zeroed = ("as", "ps") if side == "drain" else ("ad", "pd")
    return [f"BJ_{tag} j_{tag} 0 V = {sign:g} * v(x)", f"VB_{tag} 0 b_{tag} 0",
            spice.fet_line(tag, spice.model_name(kind), f"j_{tag}", "0", f"j_{tag}", f"b_{tag}",
                           w, l, nf, zeroed)]


def device_tag(index, j, m):
    """The deck's name for table index's device at drain bias j and body bias m."""
    return f"t{index}_{j}_{m}"


def plan(sizing):
    """The instances of one corner's deck: (tag, table, vds, vsb) and junction tags."""
    devices, junctions = [], []
    for index, (name, kind, w, l, nf, window) in enumerate(entries(sizing)):
        drains = (None,) if window.diode else window.vds
        for j, vds in enumerate(drains):
            for m, vsb in enumerate(window.vsb):
                devices.append((device_tag(index, j, m), name, vds, vsb))
        for side in ("drain", "source"):
            junctions.append((f"j{index}_{side[0]}", name, side))
    return devices, junctions


def job(sizing, corner, library, folder):
    specs = {entry[0]: entry for entry in entries(sizing)}
    devices, junctions = plan(sizing)
    body = ["VX x 0 0"]
    vectors = []
    for tag, name, vds, vsb in devices:
        _, kind, w, l, nf, window = specs[name]
        body += instance_lines(tag, kind, w, l, nf, vds, vsb, window.diode)
        vectors.append(f"i(vm_{tag})")
    for tag, name, side in junctions:
        _, kind, w, l, nf, _ = specs[name]
        body += junction_lines(tag, kind, w, l, nf, side)
        vectors.append(f"i(vb_{tag})")
    analysis = (f"dc vx 0 {GATE_MAX} {GATE_STEP} temp {TEMPS[0]:g} {TEMPS[-1]:g} "
                f"{TEMPS[1] - TEMPS[0]:g}")
    text, names = spice.deck(f"device tables of {sizing.cell} at {corner}, each device alone",
                             library, corner, body, analysis, vectors, "table")
    return (text, names, Path(folder) / f"tables_{sizing.cell}_{corner}", vectors)


def split(scale, values, vectors):
    """Each vector as a (temperature, sweep) array, with the sweep checked."""
    count = len(TEMPS)
    steps = _mv(GATE_MAX) + 1
    if len(scale) != count * steps:
        raise FitError(f"the table sweep holds {len(scale)} rows, expected {count * steps}")
    sweep = np.asarray(scale, float).reshape(count, steps)
    if not np.allclose(sweep, np.arange(steps) * GATE_STEP, atol=1e-6):
        raise FitError("the table sweep's gate steps are not the planned ones")
    return {vector: np.abs(np.asarray(values[vector], float)).reshape(count, steps)
            for vector in vectors}


def invert(gate, current, targets):
    """Gate voltages at which a rising current reaches each target; NaN outside its reach."""
    out = np.full(len(targets), np.nan)
    good = current > 0
    if good.sum() < 2:
        return out
    log = np.log(np.where(good, current, 1.0))
    # the last stretch over which the current rises at every step
    rising = np.diff(log) > 0
    start = len(rising)
    while start > 0 and rising[start - 1] and good[start - 1]:
        start -= 1
    x, y = log[start:], gate[start:]
    if len(x) < 2:
        return out
    inside = (targets >= x[0]) & (targets <= x[-1])
    out[inside] = np.interp(targets[inside], x, y)
    return out


def build(sizing, corner, scale, values, vectors):
    """The tables of one corner, as a dictionary for the fit file."""
    columns = split(scale, values, vectors)
    specs = {entry[0]: entry for entry in entries(sizing)}
    _, junctions = plan(sizing)
    gate = np.arange(_mv(GATE_MAX) + 1) * GATE_STEP
    leak = {}
    for tag, name, side in junctions:
        leak.setdefault(name, {})[side] = columns[f"i(vb_{tag})"]
    out = {}
    for index, (name, (_, kind, w, l, nf, window)) in enumerate(specs.items()):
        drains = (None,) if window.diode else window.vds
        axis = grid(window)
        squares = w / l
        table = np.full((len(TEMPS), len(axis), len(drains), len(window.vsb)), np.nan)
        for j, vds in enumerate(drains):
            for m, vsb in enumerate(window.vsb):
                drain = columns[f"i(vm_{device_tag(index, j, m)})"]
                for t in range(len(TEMPS)):
                    if window.diode:
                        # a diode's drain sits on its gate, vsb above the body
                        shifted = np.clip(np.arange(len(gate)) + _mv(vsb), 0, len(gate) - 1)
                        junction = leak[name]["drain"][t][shifted]
                    else:
                        junction = np.full(len(gate), leak[name]["drain"][t][_mv(vsb + vds)])
                    channel = drain[t] - junction
                    channel = np.where(channel > CHANNEL_OVER_JUNCTION * junction, channel, 0.0)
                    per_square = channel / squares
                    if window.triode:
                        per_square = per_square / vds
                    targets = np.log(axis) if window.triode else axis
                    table[t, :, j, m] = invert(gate, per_square, targets)
        points = [_mv(v) for v in JUNCTION_V]
        out[name] = {
            "kind": kind, "w": w, "l": l, "nf": nf,
            "law": "triode" if window.triode else ("diode" if window.diode else "channel"),
            "window": list(window.decades),
            "axis": "conductance per square, linear" if window.triode
                    else "ln current per square",
            "points": len(axis),
            "vds": list(window.vds) if not window.diode else [],
            "vsb": list(window.vsb),
            "vgs": known_or_none(table),
            "junction_v": list(JUNCTION_V),
            "junction_drain": leak[name]["drain"][:, points],
            "junction_source": leak[name]["source"][:, points],
        }
    return {"temps": list(TEMPS), "tables": out}


def known_or_none(values):
    """Nested lists of an array, with None where the value is unknown (NaN)."""
    array = np.asarray(values, float)
    if array.ndim == 0:
        return None if not np.isfinite(array) else float(array)
    return [known_or_none(item) for item in array]


# reading the tables back

def _weights(axis, points):
    """Indices and weights of cubic Lagrange interpolation (fewer points on a shorter axis)."""
    axis = np.asarray(axis, float)
    points = np.asarray(points, float)
    order = min(4, len(axis))
    if order == 1:
        return np.zeros((len(points), 1), int), np.ones((len(points), 1))
    start = np.clip(np.searchsorted(axis, points) - order // 2, 0, len(axis) - order)
    index = start[:, None] + np.arange(order)[None, :]
    nodes = axis[index]
    weights = np.ones_like(nodes)
    for i in range(order):
        for j in range(order):
            if i != j:
                weights[:, i] *= (points - nodes[:, j]) / (nodes[:, i] - nodes[:, j])
    return index, weights


def _bracket(axis, point):
    """Indices of the grid points on either side of a point (one on a single-point axis)."""
    if len(axis) == 1:
        return slice(0, 1)
    low = int(np.clip(np.searchsorted(axis, point) - 1, 0, len(axis) - 2))
    return slice(low, low + 2)


def _continued(values):
    """The table with each unknown run at either end of the current axis (axis 1) continued
    straight from the two known points next to it, so that a cubic stencil can lean on it."""
    out = np.array(values, float)
    moved = np.moveaxis(out, 1, -1)
    flat = moved.reshape(-1, moved.shape[-1])
    for row in flat:
        known = np.flatnonzero(np.isfinite(row))
        if len(known) < 2 or len(known) == len(row):
            continue
        first, last = known[0], known[-1]
        if not np.all(np.isfinite(row[first:last + 1])):
            continue
        slope_low = row[first + 1] - row[first]
        slope_high = row[last] - row[last - 1]
        for k in range(first):
            row[k] = row[first] - slope_low * (first - k)
        for k in range(last + 1, len(row)):
            row[k] = row[last] + slope_high * (k - last)
    return np.moveaxis(flat.reshape(moved.shape), -1, 1)


def _spline(temps, values, t_c):
    """Value, first and second temperature derivative at t_c of a cubic spline through the
    temperature nodes, for every column of values whose nodes are all known (else NaN)."""
    from scipy.interpolate import CubicSpline

    flat = values.reshape(len(temps), -1)
    known = np.all(np.isfinite(flat), axis=0)
    out = [np.full(flat.shape[1], np.nan) for _ in range(3)]
    if known.any():
        spline = CubicSpline(np.asarray(temps, float), flat[:, known], axis=0)
        for order in range(3):
            out[order][known] = spline(t_c, order)
    return tuple(item.reshape(values.shape[1:]) for item in out)


class DeviceTable:
    """One device's table at one temperature: gate voltage against ln(current per square) (or
    ln(conductance per square) for a triode segment), drain bias and body bias, and its
    temperature derivative; the junction currents of its drain and source."""

    def __init__(self, name, entry, temps, t_c):
        from scipy.interpolate import CubicSpline

        self.name = name
        self.kind = entry["kind"]
        self.w, self.l, self.nf = entry["w"], entry["l"], entry["nf"]
        self.squares = entry["w"] / entry["l"]
        self.law = entry["law"]
        low, high = entry["window"]
        count = entry["points"]
        self.linear = self.law == "triode"
        # the axis in the solver's unknown, ln of current (or conductance) per square; a
        # linear table axis is read at exp(u)
        self.table_axis = (np.linspace(low, high, count) if self.linear
                           else np.log(10.0) * np.linspace(low, high, count))
        self.axis = np.log(self.table_axis) if self.linear else self.table_axis
        self.vds = np.asarray(entry["vds"], float)
        self.vsb = np.asarray(entry["vsb"], float)
        vgs = np.asarray(entry["vgs"], float)
        expected = (len(temps), count, max(1, len(self.vds)), len(self.vsb))
        if vgs.shape != expected:
            raise FitError(f"the table of {name} has the shape {vgs.shape}, expected {expected}")
        # a point of the window that the device cannot reach (its gate would pass 2.5 V, or
        # its junction hides the channel) is unknown; a stencil next to one leans on a straight
        # continuation of the known points, but no solved point may lie beside one at the
        # temperature nodes on either side of its own temperature
        nodes = _bracket(np.asarray(temps, float), t_c)
        self.known = np.all(np.isfinite(vgs[nodes]), axis=0)
        self.vgs, self.dvgs_dt, self.d2vgs_dt2 = _spline(temps, _continued(vgs), t_c)
        self.junction_v = np.asarray(entry["junction_v"], float)
        junctions = {}
        for side in ("drain", "source"):
            values = np.asarray(entry[f"junction_{side}"], float)
            side_spline = CubicSpline(np.asarray(temps, float), values, axis=0)
            junctions[side] = (side_spline(t_c), side_spline(t_c, 1))
        self.junctions = junctions

    def inside(self, u, vds, vsb):
        """True where a point lies within the characterised window (1 mV of slack on the
        biases) and the grid points around it are all known."""
        u, vds, vsb = (np.atleast_1d(np.asarray(a, float)) for a in (u, vds, vsb))
        ok = (u >= self.axis[0] - 1e-9) & (u <= self.axis[-1] + 1e-9)
        drains = self.vds if len(self.vds) else np.zeros(1)
        if len(self.vds):
            ok &= (vds >= self.vds[0] - 1e-3) & (vds <= self.vds[-1] + 1e-3)
        ok &= (vsb >= self.vsb[0] - 1e-3) & (vsb <= self.vsb[-1] + 1e-3)
        for n in np.flatnonzero(ok):
            box = self.known[_bracket(self.axis, u[n]), :, :]  # the axis is monotone in u
            box = box[:, _bracket(drains, vds[n]), :][:, :, _bracket(self.vsb, vsb[n])]
            ok[n] = bool(box.all())
        return ok

    def _interpolate(self, table, u, vds, vsb):
        iu, wu = _weights(self.table_axis, np.exp(u) if self.linear else u)
        iv, wv = _weights(self.vds if len(self.vds) else np.zeros(1), vds)
        ib, wb = _weights(self.vsb, vsb)
        values = table[iu[:, :, None, None], iv[:, None, :, None], ib[:, None, None, :]]
        return np.einsum("nabc,na,nb,nc->n", values, wu, wv, wb)

    def gate(self, u, vds, vsb):
        """Gate-source voltage (a magnitude) at ln(per-square current), drain and body bias."""
        return self._interpolate(self.vgs, np.atleast_1d(u), np.atleast_1d(vds),
                                 np.atleast_1d(vsb))

    def current(self, vgs, vds, vsb, steps=60):
        """ln(per-square current) at which the gate voltage is vgs: the table read backwards,
        by bisection over the window (clamped to its ends)."""
        vgs, vds, vsb = np.broadcast_arrays(*(np.atleast_1d(np.asarray(a, float))
                                              for a in (vgs, vds, vsb)))
        low = np.full(vgs.shape, self.axis[0])
        high = np.full(vgs.shape, self.axis[-1])
        for _ in range(steps):
            middle = (low + high) / 2
            above = self.gate(middle, vds, vsb) > vgs
            high = np.where(above, middle, high)
            low = np.where(above, low, middle)
        return (low + high) / 2

    def gate_dt(self, u, vds, vsb, order=1):
        table = self.dvgs_dt if order == 1 else self.d2vgs_dt2
        return self._interpolate(table, np.atleast_1d(u), np.atleast_1d(vds),
                                 np.atleast_1d(vsb))

    def junction(self, side, v, derivative=False):
        """Reverse current of the drain or source junction at the bias v (V, a magnitude)."""
        values, slope = self.junctions[side]
        v = np.clip(np.atleast_1d(np.asarray(v, float)), 0.0, self.junction_v[-1])
        return np.interp(v, self.junction_v, slope if derivative else values)


def load_corner(path):
    """The tables of one corner, as written by the fit."""
    data = read_json(path)
    for key in ("temps", "tables", "corner", "cell"):
        if key not in data:
            raise FitError(f"{path} has no '{key}'")
    check(data, path)
    return data


# checks on a tables file as read

LAWS = ("channel", "diode", "triode")
ENTRY_KEYS = ("kind", "w", "l", "nf", "law", "window", "points", "vds", "vsb", "vgs",
              "junction_v", "junction_drain", "junction_source")


def _shown(value):
    if isinstance(value, dict):
        return "an object"
    text = json.dumps(value)
    return text if len(text) <= 24 else text[:21] + "..."


def _walk(value, where, unknown):
    """Shape and flat values of nested lists, each leaf checked."""
    if not isinstance(value, list):
        if value is None and unknown:
            return (), [math.nan]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise FitError(f"{where} is {_shown(value)}, not a number")
        if not math.isfinite(value):
            raise FitError(f"{where} is {_shown(value)}, not a finite number")
        return (), [float(value)]
    shapes, flat = set(), []
    for k, item in enumerate(value):
        shape, items = _walk(item, f"{where}[{k}]", unknown)
        shapes.add(shape)
        flat += items
    if len(shapes) > 1:
        raise FitError(f"{where} is ragged: its items have different lengths")
    return (len(value), *next(iter(shapes), ())), flat


def numbers(value, where, unknown=False):
    """A number or nested lists of numbers as a float array. With unknown, a null is read as
    NaN. Anything else fails, naming where it sits."""
    shape, flat = _walk(value, where, unknown)
    return np.array(flat, float).reshape(shape)


def _axis(entry, key, where, least):
    values = numbers(entry[key], f"{where}, {key}")
    if values.ndim != 1 or len(values) < least or np.any(np.diff(values) <= 0):
        raise FitError(f"{where}, {key} is not a rising list of at least {least} numbers")
    return values


def _holes(vgs):
    """Index of the first unknown gate voltage that lies between known ones on its current
    axis, or None."""
    known = np.isfinite(vgs)
    after_first = np.cumsum(known, axis=1) > 0
    before_last = np.flip(np.cumsum(np.flip(known, axis=1), axis=1) > 0, axis=1)
    holes = np.argwhere(after_first & before_last & ~known)
    return tuple(int(k) for k in holes[0]) if len(holes) else None


def check_entry(name, entry, temps):
    """Fails on a device table that the fit could not have written."""
    where = f"the table of {name}"
    if not isinstance(entry, dict):
        raise FitError(f"{where} is {_shown(entry)}, not an object")
    for key in ENTRY_KEYS:
        if key not in entry:
            raise FitError(f"{where} has no '{key}'")
    if entry["kind"] not in ("nfet", "pfet"):
        raise FitError(f"{where} has the kind {_shown(entry['kind'])}, not nfet or pfet")
    if entry["law"] not in LAWS:
        raise FitError(f"{where} has the law {_shown(entry['law'])}, not one of "
                       f"{', '.join(LAWS)}")

    # geometry
    for key in ("w", "l"):
        value = numbers(entry[key], f"{where}, {key}")
        if value.ndim != 0 or not value > 0:
            raise FitError(f"{where}, {key} is {_shown(entry[key])}, not a positive length")
    nf = entry["nf"]
    if isinstance(nf, bool) or not isinstance(nf, int) or nf < 1:
        raise FitError(f"{where}, nf is {_shown(nf)}, not a whole number of at least 1")

    # axes
    window = numbers(entry["window"], f"{where}, window")
    if window.shape != (2,) or not window[0] < window[1]:
        raise FitError(f"{where}, window is not a rising pair of numbers")
    if entry["law"] == "triode" and not window[0] > 0:
        raise FitError(f"{where}, window starts at {window[0]:g}, but a triode table's "
                       "conductance axis must be positive")
    points = entry["points"]
    if isinstance(points, bool) or not isinstance(points, int) or points < 2:
        raise FitError(f"{where}, points is {_shown(points)}, not a whole number of at least 2")
    vds = _axis(entry, "vds", where, 0)
    if (entry["law"] == "diode") != (len(vds) == 0):
        raise FitError(f"{where}: a {entry['law']} table has {len(vds)} drain biases")
    vsb = _axis(entry, "vsb", where, 1)
    junction_v = _axis(entry, "junction_v", where, 1)

    # arrays
    expected = (temps, points, max(1, len(vds)), len(vsb))
    vgs = numbers(entry["vgs"], f"{where}, vgs", unknown=True)
    if vgs.shape != expected:
        raise FitError(f"{where} has the shape {vgs.shape}, expected {expected}")
    hole = _holes(vgs)
    if hole is not None:
        raise FitError(f"{where} has an unknown (null) gate voltage at "
                       f"vgs{''.join(f'[{k}]' for k in hole)}, between known points of its "
                       "current axis")
    for side in ("drain", "source"):
        key = f"junction_{side}"
        if numbers(entry[key], f"{where}, {key}").shape != (temps, len(junction_v)):
            raise FitError(f"{where}, {key} is not one row of {len(junction_v)} currents for "
                           f"each of the {temps} temperatures")


def check(data, path):
    """Fails, naming path, on a tables file that the fit could not have written: every number
    finite, every axis rising, every array of its table's shape, and an unknown gate voltage
    (null) only in a run at either end of the current axis."""
    try:
        temps = numbers(data["temps"], "temps")
        if temps.ndim != 1 or len(temps) < 2 or np.any(np.diff(temps) <= 0):
            raise FitError("temps is not a rising list of at least two temperatures")
        tables = data["tables"]
        if not isinstance(tables, dict) or not tables:
            raise FitError(f"tables is {_shown(tables)}, not a mapping of devices to their "
                           "tables")
        for name, entry in tables.items():
            check_entry(name, entry, len(temps))
    except FitError as error:
        raise FitError(f"{path}: {error}") from None


def library(data, t_c):
    """Every device table of a corner's file at one temperature."""
    temps = data["temps"]
    if not temps[0] <= t_c <= temps[-1]:
        raise FitError(f"{t_c} C lies outside the tables' {temps[0]} to {temps[-1]} C")
    out = {}
    for name, entry in data["tables"].items():
        try:
            out[name] = DeviceTable(name, entry, temps, t_c)
        except (KeyError, TypeError, ValueError) as error:
            raise FitError(f"the table of {name} cannot be read: {error}") from None
    return out
