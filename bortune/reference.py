"""Netlist of the reference block: the thesis's topology (section 3.3) with the paper's device names."""

from dataclasses import dataclass

from bortune.kit import NFET, PFET

PORTS = ("VDD", "VSS", "VREF")

# name: model, drain, gate, source, body
CORE = {
    "M1": (NFET, "G", "D", "A", "VSS"),
    "M2": (NFET, "C", "A", "B", "VSS"),
    "M2C": (NFET, "G", "VG", "C", "VSS"),
    "M3": (NFET, "D", "A", "VSS", "VSS"),
    "M4": (PFET, "G", "G", "VDD", "VDD"),
    "M5": (PFET, "D", "G", "VDD", "VDD"),
    "M6": (PFET, "E", "G", "VDD", "VDD"),
    "M6C": (PFET, "VREF", "P", "E", "VDD"),
    "M7": (NFET, "P", "A", "VSS", "VSS"),
    "M8": (PFET, "P", "P", "VDD", "VDD"),
}

# stack: top node, bottom node
STACK_ENDS = {"R1": ("A", "VSS"), "R2": ("B", "VSS"), "RREF": ("VREF", "VSS")}

STACK_GATE = {"supply": "VDD", "node_d": "D"}


@dataclass
class Device:
    name: str
    model: str
    w: float
    l: float
    nf: int
    d: str
    g: str
    s: str
    b: str
    stack: str = ""

    @property
    def area(self):
        return self.w * self.l


def devices(sizing):
    """Every designed device of the block, in netlist order; stacks one device a segment."""
    vg = STACK_GATE[sizing.scheme]
    out = []
    for name, (model, d, g, s, b) in CORE.items():
        fet = sizing.devices[name]
        g = vg if g == "VG" else g
        out.append(Device(name, model, fet.w, fet.l, fet.nf, d, g, s, b))
    for name, (top, bottom) in STACK_ENDS.items():
        stack = sizing.stacks[name]
        nodes = [top] + [f"{name}_{k}" for k in range(1, stack.segments)] + [bottom]
        for k in range(stack.segments):
            out.append(Device(f"{name}_{k + 1}", NFET, stack.w, stack.segment_l, 1,
                              nodes[k], vg, nodes[k + 1], "VSS", stack=name))
    return out


def gate_area(sizing):
    """Summed gate area in um2 of every designed device, dummies excluded."""
    return sum(device.area for device in devices(sizing))
