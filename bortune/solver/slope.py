"""The slope model: dVREF/dT as the total derivative of the solved operating point.

At a solution x of r(x, T) = 0 the implicit function theorem gives dx/dT = -J^-1 dr/dT, with J
the Jacobian of the node equations. Only the device tables and the junction leakage hold
temperature, so dr/dT has one row per device law (the temperature slope of its gate voltage at
fixed current and biases) and one per node (the temperature slope of the leakage into it). The
contribution of each row to dVREF/dT is a named term:

- ctat: M3's gate voltage (V(A) = Vgs3, the thesis's CTAT voltage),
- ptat: M2's gate voltage, whose source sits at B, so its body effect is in it; with ctat it
  gives d(Vgs3 - Vgs2)/dT, the PTAT voltage across R2,
- rref_r1, rref_r2: the drift of R_ref against R1 and against R2 (the stacks' segments),
- mirror: M4, M5, M6 and their self-cascodes M5C and M6C,
- feed: M1, M2C and the tracking diode MD,
- leakage: the junction currents of every drain and source.

The level at 27 C comes from the direct solution; the curve VREF(T) is the level plus the
integral of the slope model, so a wrong term moves the predicted curve.
"""

import numpy as np

# Step of the central differences behind every figure that rests on the Jacobian. A step of
# 1e-6 left rounding noise of about 1e-10 in each column, which the slope's residue of terms
# near 3000 uV/K carried into the written figures; the cubic tables' truncation error at 1e-4
# is the same on every host.
FIGURE_STEP = 1e-4
TERMS = ("ctat", "ptat", "rref_r1", "rref_r2", "mirror", "feed", "leakage")
T_LEVEL = 27.0
ROLE = {"M3": "ctat", "M2": "ptat", "M4": "mirror", "M5": "mirror", "M6": "mirror",
        "M5C": "mirror", "M6C": "mirror", "M1": "feed", "M2C": "feed", "MD": "feed"}
STACK_TERM = {"R1": "rref_r1", "R2": "rref_r2", "RREF": "rref"}


def term_of(element):
    if element.table in STACK_TERM:
        return STACK_TERM[element.table]
    return ROLE[element.name]


def sensitivities(circuit, x, output="VREF"):
    """d(output)/d(row) for every row of the node equations: one row of -J^-1."""
    jacobian = circuit.jacobian(x, step=FIGURE_STEP)
    unit = np.zeros(circuit.size)
    unit[circuit.index[output]] = 1.0
    return -np.linalg.solve(jacobian.T, unit)


def terms(circuit, x, output="VREF"):
    """The slope of output (V/K) split into named terms.

    R_ref's own drift is one physical term split between the two ratios it enters: the
    thesis writes VREF = R_ref (V(A) / R1 + (Vgs3 - Vgs2) / R2) k, so R_ref's share is put with
    R1 and R2 in the proportion of their currents.
    """
    weights = sensitivities(circuit, x, output)
    rows = circuit.temperature_rows(x)
    out = {term: 0.0 for term in TERMS}
    rref = 0.0
    flows = circuit.point(x)["currents"]
    for k, element in enumerate(circuit.elements):
        value = float(weights[circuit.n_nodes + k] * rows[circuit.n_nodes + k])
        term = term_of(element)
        if term == "rref":
            rref += value
        else:
            out[term] += value
    out["leakage"] = float(np.dot(weights[:circuit.n_nodes], rows[:circuit.n_nodes]))
    i1, i2 = flows["M1"], flows["M2"]
    out["rref_r1"] += rref * i1 / (i1 + i2)
    out["rref_r2"] += rref * i2 / (i1 + i2)
    return out


def total(parts):
    return float(sum(parts.values()))


def integrate(temps, slopes, t_level, level):
    """VREF(T) from its level at t_level and its slope at each temperature: the integral of a
    cubic spline through the slopes, taken from t_level."""
    from scipy.interpolate import CubicSpline

    temps = np.asarray(temps, float)
    spline = CubicSpline(temps, np.asarray(slopes, float))
    antiderivative = spline.antiderivative()
    return level + antiderivative(temps) - antiderivative(t_level)


def zero_slope(temps, slopes):
    """Temperatures (C) where the slope changes sign, by linear interpolation between points."""
    temps, slopes = np.asarray(temps, float), np.asarray(slopes, float)
    out = []
    for k in range(len(temps) - 1):
        a, b = slopes[k], slopes[k + 1]
        if a == 0.0:
            out.append(float(temps[k]))
        elif a * b < 0:
            out.append(float(temps[k] + (temps[k + 1] - temps[k]) * a / (a - b)))
    if slopes[-1] == 0.0:
        out.append(float(temps[-1]))
    return out


def balance_temperature(temps, slopes, values):
    """Where the slope must be zero for the curve's two ends to stand level: adding a constant
    slope a to the curve makes its ends level when a = -(V(t_high) - V(t_low)) / (t_high -
    t_low), and the new curve's slope is zero where the old one equals the chord's slope. For
    a parabola that is the middle of the span, whatever its curvature. The first such point
    from the cold end, by linear interpolation; None if the slope never meets the chord's."""
    temps, slopes, values = (np.asarray(a, float) for a in (temps, slopes, values))
    chord = (values[-1] - values[0]) / (temps[-1] - temps[0])
    found = zero_slope(temps, slopes - chord)
    return found[0] if found else None
