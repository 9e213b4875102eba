"""Netlist of the reference block, in one place that every emitter reads.

The core is the thesis's (section 3.3) with the paper's device names: M3 senses V(A) in weak
inversion and drives M1, which feeds R1 so that V(A) = Vgs3; M2, m times M3, drops Vgs3 - Vgs2
across R2; M4 sums both currents at G and M5 and M6 copy the sum, each through a self-cascode
(M5C, M6C, gates on G) so that neither copy follows VDD. M6's copy is the tracking
feed: it flows through the nfet diode MD into VREF and R_ref, so VG = VREF + Vgs(MD) leads
VREF on every ramp and gates all three stacks (the output-feed tracking scheme of the core
probes, sections 4b to 4d). M2C passes M2's current to G
with its gate on VG. MC is the compensation of the loop at G, a MOS capacitor to VSS, sized by
the stability record in doc/scheme_study.md.
"""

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
    "M5": (PFET, "F", "G", "VDD", "VDD"),
    "M5C": (PFET, "D", "G", "F", "VDD"),
    "M6": (PFET, "E", "G", "VDD", "VDD"),
    "M6C": (PFET, "VG", "G", "E", "VDD"),
    "MD": (NFET, "VG", "VG", "VREF", "VSS"),
    "MC": (NFET, "VSS", "G", "VSS", "VSS"),
}

# what each device does, for the schematic's and the sizing notes' reader
ROLES = {
    "M1": "CTAT driver from G into A, square law",
    "M2": "PTAT device, m times M3, weak inversion",
    "M2C": "passes M2's current to G, gate on VG",
    "M3": "senses V(A) in weak inversion, drives M1",
    "M4": "summing mirror input, diode at G",
    "M5": "mirror output into M3",
    "M5C": "self-cascode of M5, gate on G",
    "M6": "mirror output, the tracking feed",
    "M6C": "self-cascode of M6, gate on G",
    "MD": "tracking diode, VG = VREF + Vgs(MD)",
    "MC": "compensation at G, MOS capacitor to VSS",
}

# devices that carry no DC current, so no law is fitted at their bias
CAPACITORS = ("MC",)

# stack: top node, bottom node
STACK_ENDS = {"R1": ("A", "VSS"), "R2": ("B", "VSS"), "RREF": ("VREF", "VSS")}

# the net that gates every stack segment: VG, the tracking node
STACK_GATE = "VG"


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
    out = []
    for name, (model, d, g, s, b) in CORE.items():
        fet = sizing.devices[name]
        out.append(Device(name, model, fet.w, fet.l, fet.nf, d, g, s, b))
    for name, (top, bottom) in STACK_ENDS.items():
        stack = sizing.stacks[name]
        nodes = [top] + [f"{name}_{k}" for k in range(1, stack.segments)] + [bottom]
        for k in range(stack.segments):
            out.append(Device(f"{name}_{k + 1}", NFET, stack.w, stack.segment_l, 1,
                              nodes[k], STACK_GATE, nodes[k + 1], "VSS", stack=name))
    return out


def gate_area(sizing):
    """Summed gate area in um2 of every designed device, dummies excluded."""
    return sum(device.area for device in devices(sizing))
