"""Least-squares fits of the laws to the sweeps, and the budgets at each device's own bias."""

import numpy as np
from scipy.optimize import least_squares

from bortune import models
from bortune.fit import spice
from bortune.fit.sweeps import GATE_STEPS, GRID_TEMPS, LENGTHS, OWN_TEMPS

# current windows of the grid fits, in A per square (W/L)
WEAK_WINDOW = (1e-9, 5e-8)
SATURATION_WINDOW = {"nfet": (5e-7, 2e-5), "pfet": (2e-7, 5e-6)}
TRIODE_GATE_MIN = 1.4
# It of a grid fit is pinned to this current per square at 27 C, see doc/fits.md
GRID_IT = 7e-9
# Parameters that the data do not determine are held (doc/fits.md, section Flat directions).
# The weak law meets mobility only through It (eq. 3.15), where its exponent M trades against mk,
# mk2, nk and nk2: left free it ran from -31 to +10, or onto whichever bound the host's last
# steps picked. We hold it at 1.5, the value that the thesis takes (section 2.2).
WEAK_MOBILITY_EXPONENT = 1.5
# The stacks' data ask for a body effect that is straight in Vsb: left free, phi2 ran to 14 to
# 36 V, where gamma (sqrt(phi2 + Vsb) - sqrt(phi2)) is a straight line and gamma and phi2 fit one
# slope between them. The triode fits hold it at 10 V, where the root's slope changes by 2.4 %
# over the stacks' 0 to 0.5 V of Vsb, and the other laws at a typical 2 phiF. The triode law
# carries Vds in its own form, and a drain factor there ran onto its bound of -1 in R1's fit, so
# the triode law has none.
PHI2 = 0.8
TRIODE_PHI2 = 10.0
# the budgets hold at the device's own bias, so its unstepped points weigh most
OWN_WEIGHT = 10.0
STEP_WEIGHTS = {"g": 1.0, "d": 0.3, "b": 0.3}
POINT_MIN = 12
# A fit whose condition exceeds this, or that leaves a free parameter on a bound, is a new flat
# direction; tests/test_fit.py holds every committed fit to it.
CONDITION_MAX = 1e5

BUDGETS = {"dvgs_dt_uv_per_k": 3.0, "n_percent": 0.3, "vth_mv": 2.0, "kp_percent": 2.0}

# name: start, low, high
PARAMETERS = {
    "kp": (1e-4, 1e-7, 1e-2), "m": (1.5, 0.0, 3.0), "vth": (0.5, -0.5, 1.5),
    "mk": (1e-3, -5e-3, 5e-3), "n": (1.4, 1.0, 3.0), "nk": (0.0, -5e-3, 5e-3),
    "mk2": (0.0, -2e-5, 2e-5), "nk2": (0.0, -5e-5, 5e-5),
    "lam": (0.02, -1.0, 5.0), "gamma": (0.4, 0.0, 2.0),
}


def free_names(law, lifted):
    names = {"weak": ["vth", "mk", "mk2", "n", "nk", "nk2", "lam"],
             "saturation": ["kp", "m", "vth", "mk", "mk2", "lam"],
             "triode": ["kp", "m", "vth", "mk", "mk2"]}[law]
    if lifted:
        names.append("gamma")
    return names


def pinned_kp(p, it_t1):
    """mu Cox at 27 C that puts It at it_t1 (thesis 3.3.2, eq. 3.15, read backwards)."""
    return it_t1 / (2 * p["n"] * models.thermal_voltage(models.T1_C) ** 2)


def on_bound(names, x):
    """The free parameters that ended on or next to one of their bounds."""
    out = []
    for name, value in zip(names, x):
        _, low, high = PARAMETERS[name]
        if min(value - low, high - value) <= 1e-6 * (high - low):
            out.append(name)
    return out


def solve(law, data, lifted, start=None, it_t1=None, residual="gate"):
    """Fits one law; data holds w, l, vgs, vds, vsb, t and id arrays of equal length.

    The trust-region fit finds the minimum inside the bounds, and Gauss-Newton steps with an
    exact Jacobian then take it to full precision (polish), so that the last digits do not hang
    on where the first fit stopped on this host. A fit that ends with a parameter on a bound
    keeps the first fit's result and reports the parameter.
    """
    names = free_names(law, lifted)
    start = dict(start or {})
    guess = [start.get(name, PARAMETERS[name][0]) for name in names]
    low = [PARAMETERS[name][1] for name in names]
    high = [PARAMETERS[name][2] for name in names]
    guess = [min(max(g, lo + 1e-12), hi - 1e-12) for g, lo, hi in zip(guess, low, high)]

    weight = data.get("weight", 1.0)

    def parameters(x):
        p = {"law": law, "phi2": TRIODE_PHI2 if law == "triode" else PHI2, "gamma": 0.0,
             "lam": 0.0, "nk": 0.0, "nk2": 0.0, "mk2": 0.0, "kp": 1e-4,
             "m": WEAK_MOBILITY_EXPONENT}
        p.update(zip(names, x))
        if law == "weak":
            p["kp"] = pinned_kp(p, it_t1)
        return p

    def residuals(x):
        p = parameters(x)
        if residual == "gate":
            model = models.gate_voltage(p, data["w"], data["l"], data["id"], data["vds"],
                                        data["vsb"], data["t"])
            return (model - data["vgs"]) * 1e3 * weight
        model = models.current(p, data["w"], data["l"], data["vgs"], data["vds"], data["vsb"],
                               data["t"])
        return (model / data["id"] - 1) * 1e2 * weight

    result = least_squares(residuals, guess, bounds=(low, high), x_scale="jac", method="trf",
                           xtol=1e-12, ftol=1e-12, gtol=1e-12, max_nfev=4000)
    if not result.success:
        raise spice.FitError(f"the {law} fit did not converge: {result.message}")
    x, bounded = result.x, on_bound(names, result.x)
    if not bounded:
        x = polish(residuals, x, law)
        bounded = on_bound(names, x)
        if np.sum(residuals(x) ** 2) > 2 * result.cost * (1 + 1e-9):
            raise spice.FitError(f"the {law} fit rose in its Gauss-Newton steps")
    p = parameters(x)
    p["condition"] = condition(jacobian(residuals, x))
    p["bounded"] = bounded
    error = residuals(x) / weight
    unit = "mv" if residual == "gate" else "percent"
    p[f"residual_rms_{unit}"] = float(np.sqrt(np.mean(error ** 2)))
    p[f"residual_max_{unit}"] = float(np.max(np.abs(error)))
    p["points"] = int(len(error))
    return p


def jacobian(residuals, x, step=1e-30):
    """d(residuals)/dx by complex steps: exact to rounding, as no difference is taken."""
    columns = []
    for k in range(len(x)):
        shifted = np.asarray(x, complex)
        shifted[k] += 1j * step
        columns.append(np.imag(residuals(shifted)) / step)
    return np.array(columns).T


def polish(residuals, x, law, iterations=60, settled=1e-10, more=3):
    """Gauss-Newton steps that leave the fit where the Jacobian is normal to the residuals, to
    rounding: until a step changes no parameter by more than settled of its value, then more
    steps, which only move it within rounding. The steps shrink by 0.1 to 0.4 each on these
    fits, and not always steadily, so no step's size decides the end but settled."""
    x = np.asarray(x, float).copy()
    for _ in range(iterations):
        step = np.linalg.lstsq(jacobian(residuals, x), -residuals(x), rcond=None)[0]
        size = float(np.max(np.abs(step) / np.maximum(np.abs(x), 1e-6)))
        x = x + step
        if size < settled:
            for _ in range(more):
                x = x + np.linalg.lstsq(jacobian(residuals, x), -residuals(x), rcond=None)[0]
            return x
    raise spice.FitError(f"the {law} fit did not settle in {iterations} Gauss-Newton steps "
                         f"(last relative step {size:.2g})")


def condition(jacobian):
    """Largest over least singular value of the Jacobian with each column scaled to unit length;
    a flat direction of the fit shows as a large figure."""
    scaled = jacobian / np.linalg.norm(jacobian, axis=0)
    values = np.linalg.svd(scaled, compute_uv=False)
    return float(values[0] / values[-1])


def grid_fits(kind, table, instances):
    """Weak-inversion, saturation and triode fits of one device kind at every grid length."""
    out = {}
    for k, l in enumerate(LENGTHS):
        entry = {}
        core = [d for d in instances if d["kind"] == kind and d["set"] == "core" and d["l"] == l]
        entry["weak"] = grid_region(core, table, "weak", kind)
        entry["saturation"] = grid_region(core, table, "saturation", kind)
        if kind == "nfet":
            triode = [d for d in instances if d["set"] == "triode" and d["l"] == l]
            entry["triode"] = grid_region(triode, table, "triode", kind)
        out[f"{l:g}"] = entry
    return out


def grid_region(devices, table, law, kind):
    columns = {key: [] for key in ("w", "l", "vgs", "vds", "vsb", "t", "id")}
    for device in devices:
        gate, temps, id_a = table[device["name"]]
        squares = device["w"] / device["l"]
        if law == "weak":
            low, high = WEAK_WINDOW
            keep = (id_a / squares >= low) & (id_a / squares <= high)
        elif law == "saturation":
            low, high = SATURATION_WINDOW[kind]
            keep = (id_a / squares >= low) & (id_a / squares <= high)
        else:
            keep = gate >= TRIODE_GATE_MIN - 1e-9
        vgs = gate - (device["vsb"] if device["set"] == "triode" else 0.0)
        count = int(keep.sum())
        columns["w"] += [device["w"]] * count
        columns["l"] += [device["l"]] * count
        columns["vgs"] += list(vgs[keep])
        columns["vds"] += [device["vds"]] * count
        columns["vsb"] += [device["vsb"]] * count
        columns["t"] += list(temps[keep])
        columns["id"] += list(id_a[keep])
    data = {key: np.asarray(value, float) for key, value in columns.items()}
    if len(data["id"]) < POINT_MIN:
        raise spice.FitError(f"the {kind} {law} fit at L = {devices[0]['l']:g} um has only "
                             f"{len(data['id'])} points in its window")
    lifted = bool(np.any(data["vsb"] > 0))
    start = {"vth": 0.45 if kind == "nfet" else 0.7, "kp": 1e-4 if law == "saturation" else 2e-4}
    if law == "triode":
        return solve(law, data, lifted, start, residual="current")
    return solve(law, data, lifted, start, it_t1=GRID_IT)


def own_data(record, device, law):
    """Every own-bias step over temperature as fit data."""
    steps, currents = record["steps"], record["currents"]
    columns = {key: [] for key in ("vgs", "vds", "vsb", "t", "id", "weight")}
    for (terminal, step), id_a in zip(steps, currents):
        vgs, vds, vsb = record["vgs"].copy(), record["vds"].copy(), record["vsb"].copy()
        {"g": vgs, "d": vds, "b": vsb}[terminal][:] += step
        columns["vgs"] += list(vgs)
        columns["vds"] += list(vds)
        columns["vsb"] += list(vsb)
        columns["t"] += list(OWN_TEMPS)
        columns["id"] += list(id_a)
        columns["weight"] += [STEP_WEIGHTS[terminal] * (OWN_WEIGHT if step == 0 else 1.0)] * len(id_a)
    data = {key: np.asarray(value, float) for key, value in columns.items()}
    data["w"] = np.full_like(data["id"], device["w"])
    data["l"] = np.full_like(data["id"], device["l"])
    return data


def own_current(record):
    """Current of the unstepped instance."""
    return record["currents"][record["steps"].index(("g", 0.0))]


def own_it(record, device):
    """It of an own-bias weak fit: the device's own current per square at 27 C."""
    id_a = np.interp(models.T1_C, OWN_TEMPS, own_current(record))
    return id_a * device["l"] / device["w"]


def own_fit(records, devices, law, lifted, start=None):
    """One parameter set over one or more devices at their own biases."""
    parts = [own_data(records[name], devices[name], law) for name in records]
    data = {key: np.concatenate([part[key] for part in parts]) for key in parts[0]}
    if law == "weak":
        (name,) = records
        return solve(law, data, lifted, start, it_t1=own_it(records[name], devices[name]))
    if law == "triode":
        start = {"kp": 2e-4, "vth": 0.55, "gamma": 0.5, "lam": 0.0, **(start or {})}
        return solve(law, data, lifted, start, residual="current")
    return solve(law, data, lifted, start)


def budgets(p, record, device):
    """Each budget's worst figure over temperature at the device's own bias."""
    w, l = device["w"], device["l"]
    temps = np.asarray(OWN_TEMPS)
    id_own, vgs, vds, vsb = own_current(record), record["vgs"], record["vds"], record["vsb"]
    error = models.gate_voltage(p, w, l, id_own, vds, vsb, temps) - vgs
    slope = (error[2:] - error[:-2]) / (temps[2:] - temps[:-2])
    out = {"vth_mv": float(np.max(np.abs(error))) * 1e3,
           "dvgs_dt_uv_per_k": float(np.max(np.abs(slope))) * 1e6}
    if p["law"] == "weak":
        up = record["currents"][record["steps"].index(("g", GATE_STEPS[3]))]
        down = record["currents"][record["steps"].index(("g", GATE_STEPS[1]))]
        n_spice = (GATE_STEPS[3] - GATE_STEPS[1]) / (models.thermal_voltage(temps)
                                                     * np.log(up / down))
        n_model = models.slope_factor(p, temps)
        out["n_percent"] = float(np.max(np.abs(n_model / n_spice - 1))) * 1e2
    else:
        id_model = models.current(p, w, l, vgs, vds, vsb, temps)
        out["kp_percent"] = float(np.max(np.abs(id_model / id_own - 1))) * 1e2
    return out


def worst(figures):
    """Largest figure of each budget over named entries, with the entry that gave it."""
    out = {}
    for name in sorted(figures):
        for budget, value in figures[name].items():
            if budget not in out or value > out[budget][1]:
                out[budget] = (name, value)
    return out


def stack_check(p, stack, records, devices, biases, corner):
    """Closed-form stack current against the stack's own current, worst over temperature."""
    names = sorted(records, key=lambda name: int(name.rsplit("_", 1)[1]))
    top = devices[names[0]]
    nodes = biases["corners"][corner]["nodes"]
    v_top = np.asarray(nodes[top["s"]], float) + records[names[0]]["vds"]
    vg = np.asarray(nodes[top["g"]], float)
    model = models.stack_current(p, top["w"], top["l"], len(names), vg, v_top, OWN_TEMPS)
    measured = own_current(records[names[0]])
    return float(np.max(np.abs(model / measured - 1))) * 1e2
