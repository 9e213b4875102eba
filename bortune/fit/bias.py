"""Own biases of a block's devices over temperature, from an operating-point sweep."""

import json
import re
from pathlib import Path

import numpy as np

from bortune.fit import spice
from bortune.kit import CORNERS, NFET, PFET, Kit

TEMPS = tuple(float(t) for t in range(-40, 126, 5))
VDD = 1.8
GENERATOR = "python3 -m bortune fit --biases (generated from the block's netlist, do not edit)"
BIAS_FILE = Path("data/fits/vref500_bias.json")
NETLIST = Path("build/views/vref500/vref500.spice")


def netlist_devices(path):
    """Kit devices of the subcircuit: name, kind, nodes, W, L and nf."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise spice.FitError(f"cannot read {path}: {error.strerror}") from None
    text = re.sub(r"\n\+", " ", text)
    devices = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X"):
            continue
        model = fields[5]
        if model not in (NFET, PFET):
            continue
        values = dict(re.findall(r"\b(L|W|nf)=([0-9.eE+-]+)", line))
        if set(values) != {"L", "W", "nf"}:
            raise spice.FitError(f"{path}: {fields[0]} has no plain L, W and nf")
        devices[fields[0][1:]] = {
            "kind": "nfet" if model == NFET else "pfet",
            "d": fields[1], "g": fields[2], "s": fields[3], "b": fields[4],
            "w": float(values["W"]), "l": float(values["L"]), "nf": int(values["nf"])}
    if not devices:
        raise spice.FitError(f"{path} holds no kit devices")
    return devices


def node_vector(node):
    if node == "VSS":
        return None
    if node in ("VDD", "VREF"):
        return f"v({node.lower()})"
    return f"v(x1.{node.lower()})"


def op_job(netlist, corner, devices, folder, kit):
    nodes = sorted({devices[name][key] for name in devices for key in "dgsb"} - {"VSS"})
    vectors = [node_vector(node) for node in nodes]
    for name, device in devices.items():
        model = spice.model_name(device["kind"])
        vectors += [f"@m.x1.x{name.lower()}.m{model}[{quantity}]"
                    for quantity in ("id", "vdsat")]
    body = [f".include {Path(netlist).resolve()}", "X1 VDD 0 VREF vref500", f"VDD VDD 0 {VDD}",
            ".save " + " ".join(vectors)]
    text, files = spice.deck(f"own biases of vref500 at {corner}", kit.models, corner, body,
                             f"dc temp {TEMPS[0]:g} {TEMPS[-1]:g} 5", vectors, "op")
    return (text, files, Path(folder) / corner, vectors), nodes


def generate(netlist=NETLIST, out=BIAS_FILE, folder="build/fits-bias", kit=None, workers=None):
    kit = kit or Kit()
    devices = netlist_devices(netlist)
    jobs, node_lists = zip(*(op_job(netlist, corner, devices, folder, kit) for corner in CORNERS))
    results = spice.run_all(jobs, workers, "fit biases")
    corners = {}
    for corner, nodes, (scale, values) in zip(CORNERS, node_lists, results):
        if not np.allclose(scale, TEMPS):
            raise spice.FitError(f"the {corner} sweep does not cover {TEMPS[0]} to {TEMPS[-1]} C")
        voltages = {node: values[node_vector(node)].tolist() for node in nodes}
        voltages["VSS"] = [0.0] * len(TEMPS)
        operating = {}
        for name, device in devices.items():
            prefix = f"@m.x1.x{name.lower()}.m{spice.model_name(device['kind'])}"
            id_a = np.abs(values[f"{prefix}[id]"])
            vdsat = values[f"{prefix}[vdsat]"]
            operating[name] = {"id": id_a.tolist(), "vdsat": np.abs(vdsat).tolist(),
                               "region": region(device, voltages, vdsat)}
        corners[corner] = {"nodes": voltages, "devices": operating}
    data = {"generator": GENERATOR, "netlist": Path(netlist).as_posix(), "vdd": VDD,
            "temperatures": list(TEMPS), "devices": devices, "corners": corners}
    from bortune.fit.jsonfile import write_json
    # node voltages keep nine digits, because M2C drops well under a millivolt
    write_json(out, data, digits=9, compact=True)
    return out


def terminal_voltages(device, nodes):
    """vgs, vds and vsb over temperature, as magnitudes for a pMOS."""
    v = {key: np.asarray(nodes[device[key]], float) for key in "dgsb"}
    sign = 1.0 if device["kind"] == "nfet" else -1.0
    return sign * (v["g"] - v["s"]), sign * (v["d"] - v["s"]), sign * (v["s"] - v["b"])


def region(device, nodes, vdsat):
    """Region near 27 C: triode below vdsat, weak inversion where vdsat is under 2 VT."""
    k = int(np.argmin(np.abs(np.asarray(TEMPS) - 27.0)))
    vt = 8.617333262e-5 * (TEMPS[k] + 273.15)
    _, vds, _ = terminal_voltages(device, nodes)
    if vds[k] < abs(vdsat[k]):
        return "triode"
    if abs(vdsat[k]) < 2 * vt:
        return "weak"
    return "saturation"


def load(path=BIAS_FILE):
    from bortune.fit.jsonfile import read_json
    data = read_json(path)
    for key in ("temperatures", "devices", "corners"):
        if key not in data:
            raise spice.FitError(f"{path}: '{key}' is missing")
    missing = [corner for corner in CORNERS if corner not in data["corners"]]
    if missing:
        raise spice.FitError(f"{path}: corners {missing} are missing")
    return data
