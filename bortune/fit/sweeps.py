"""Decks of the grid sweeps and of the own-bias sweeps, one deck a corner each."""

import math
from pathlib import Path

import numpy as np

from bortune.fit import spice
from bortune.fit.bias import TEMPS as OWN_TEMPS, terminal_voltages

LENGTHS = (0.5, 1.0, 2.0, 4.0, 8.0, 12.0, 16.0, 20.0)
GRID_TEMPS = tuple(float(t) for t in range(-40, 126, 15))
GATE_SWEEP = (0.2, 1.98, 0.01)
SQUARES = 10.0
FINGER_MAX = 20.0
STACK_W = 0.5
# (vds, vsb) of the weak-inversion and saturation devices
CORE_BIAS = {"nfet": ((0.5, 0.0), (1.0, 0.0), (1.0, 0.3)), "pfet": ((0.5, 0.0), (1.0, 0.0))}
TRIODE_VSB = (0.0, 0.15, 0.3, 0.45, 0.6)
TRIODE_VDS = (0.03, 0.1)
GATE_STEPS = (-0.03, -0.015, 0.0, 0.015, 0.03)
BODY_STEP = 0.05
LIFTED = 0.01


def core_width(l):
    w = SQUARES * l
    return w, max(1, math.ceil(w / FINGER_MAX - 1e-9))


def grid_instances():
    """Every device of the grid deck: name, kind, set, w, l, nf, vds, vsb."""
    out = []
    for kind in ("nfet", "pfet"):
        for k, l in enumerate(LENGTHS):
            w, nf = core_width(l)
            for j, (vds, vsb) in enumerate(CORE_BIAS[kind]):
                out.append({"name": f"{kind}_core_{k}_{j}", "kind": kind, "set": "core", "w": w,
                            "l": l, "nf": nf, "vds": vds, "vsb": vsb})
    for k, l in enumerate(LENGTHS):
        for j, vsb in enumerate(TRIODE_VSB):
            for i, vds in enumerate(TRIODE_VDS):
                out.append({"name": f"nfet_triode_{k}_{j}_{i}", "kind": "nfet", "set": "triode",
                            "w": STACK_W, "l": l, "nf": 1, "vds": vds, "vsb": vsb})
    return out


def grid_job(corner, library, folder):
    instances = grid_instances()
    body = [f"VX x 0 {GATE_SWEEP[0]}", "BXN xn 0 V = -v(x)"]
    vectors = []
    for device in instances:
        name, kind, vds, vsb = device["name"], device["kind"], device["vds"], device["vsb"]
        d, dm = f"d_{name}", f"dm_{name}"
        if device["set"] == "core" and kind == "nfet":
            body += [f"VD_{name} {d} 0 {vds}", f"VB_{name} b_{name} 0 {-vsb}"]
            gate, source, bulk = "x", "0", f"b_{name}"
        elif kind == "pfet":
            body.append(f"VD_{name} {d} 0 {-vds}")
            gate, source, bulk = "xn", "0", "0"
        else:
            body += [f"VS_{name} s_{name} 0 {vsb}", f"VD_{name} {d} 0 {vsb + vds}"]
            gate, source, bulk = "x", f"s_{name}", "0"
        body += [f"VM_{name} {d} {dm} 0",
                 spice.fet_line(name, spice.model_name(kind), dm, gate, source, bulk,
                                device["w"], device["l"], device["nf"])]
        vectors.append(f"i(vm_{name})")
    start, stop, step = GATE_SWEEP
    analysis = (f"dc vx {start} {stop} {step} temp {GRID_TEMPS[0]:g} {GRID_TEMPS[-1]:g} "
                f"{GRID_TEMPS[1] - GRID_TEMPS[0]:g}")
    text, files = spice.deck(f"grid sweeps at {corner}", library, corner, body, analysis,
                             vectors, "grid")
    return (text, files, Path(folder) / f"grid_{corner}", vectors), instances


def grid_table(scale, values, instances):
    """Per instance: gate voltage, temperature and current magnitude, as flat arrays."""
    count = len(GRID_TEMPS)
    if len(scale) % count:
        raise spice.FitError("the grid sweep's row count is not a whole number of temperatures")
    per = len(scale) // count
    temps = np.repeat(GRID_TEMPS, per)
    gate = np.asarray(scale, float)
    return {device["name"]: (gate, temps, np.abs(values[f"i(vm_{device['name']})"]))
            for device in instances}


def own_steps(device, vds, vsb):
    """(terminal, step) of the own-bias set: gate steps, drain steps, body steps if lifted."""
    steps = [("g", step) for step in GATE_STEPS]
    drain = round(min(0.1, float(np.min(np.abs(vds))) / 4), 7)
    steps += [("d", -drain), ("d", drain)]
    if abs(vsb[len(vsb) // 2]) > LIFTED:
        steps += [("b", -BODY_STEP), ("b", BODY_STEP)]
    return steps


def own_job(corner, library, folder, biases):
    nodes = biases["corners"][corner]["nodes"]
    body, vectors, plan = [], [], {}
    for name, device in sorted(biases["devices"].items()):
        vgs, vds, vsb = terminal_voltages(device, nodes)
        sign = 1.0 if device["kind"] == "nfet" else -1.0
        steps = own_steps(device, vds, vsb)
        plan[name] = steps
        for k, (terminal, step) in enumerate(steps):
            tag = f"{name.lower()}_{k}"
            offsets = {"d": 0.0, "g": 0.0, "s": 0.0, "b": 0.0}
            # a step raises the magnitude of vds, vgs or vsb
            offsets[terminal] = sign * step * (-1.0 if terminal == "b" else 1.0)
            for key in "dgsb":
                body.append(f"B{key}_{tag} {key}_{tag} 0 V = "
                            f"{spice.pwl(OWN_TEMPS, nodes[device[key]], offsets[key])}")
            body += [f"VM_{tag} d_{tag} dm_{tag} 0",
                     spice.fet_line(tag, spice.model_name(device["kind"]), f"dm_{tag}",
                                    f"g_{tag}", f"s_{tag}", f"b_{tag}", device["w"], device["l"],
                                    device["nf"])]
            vectors.append(f"i(vm_{tag})")
    analysis = f"dc temp {OWN_TEMPS[0]:g} {OWN_TEMPS[-1]:g} 5"
    text, files = spice.deck(f"own-bias sweeps of vref500 at {corner}", library, corner, body,
                             analysis, vectors, "own")
    return (text, files, Path(folder) / f"own_{corner}", vectors), plan


def own_table(scale, values, biases, corner, plan):
    """Per device: its own terminal voltages and every step's current over temperature."""
    if not np.allclose(scale, OWN_TEMPS):
        raise spice.FitError(f"the own-bias sweep at {corner} does not cover "
                             f"{OWN_TEMPS[0]} to {OWN_TEMPS[-1]} C")
    nodes = biases["corners"][corner]["nodes"]
    out = {}
    for name, device in biases["devices"].items():
        vgs, vds, vsb = terminal_voltages(device, nodes)
        steps = plan[name]
        currents = [np.abs(values[f"i(vm_{name.lower()}_{k})"]) for k in range(len(steps))]
        out[name] = {"vgs": vgs, "vds": vds, "vsb": vsb, "steps": steps, "currents": currents}
    return out
