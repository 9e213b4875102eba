"""ngspice testbenches of a reference block, one deck a figure group.

signoff adds the models, the corner's temperature and parameters and the block's netlist, and
runs each deck in a folder of its own; `python3 -m bortune measure` then reads the vectors the
deck wrote there. Every deck feeds the block from {vdd} and loads VREF with 1 pF alone.
"""

from bortune.bench import (MAX_STEP_NS, PRINT_STEP_NS, SATURATED, STEP_AT_US, STEP_RISE_NS,
                           STEP_V, STOP_US, TRIODE, copy_name, headroom_vectors)
from bortune.kit import NFET
from bortune.reference import STACK_GATE, devices as block_devices

BENCHES = ("op", "tc", "line", "dcsweep", "startup", "psrr", "stability")

# the plan's settling window after the end of the ramp, plus margin to see VREF stay
STARTUP_TAIL_US = 300


def net_probe(net):
    """A net of the block as the bench reaches it: the ports by name, the others inside xdut."""
    if net == "VSS":
        return "0"
    return net if net in ("VDD", "VREF") else f"xdut.{net.lower()}"


def stack_gate_probe(sizing):
    return net_probe(STACK_GATE)


def headroom_copies(sizing):
    """Copies of the devices whose headroom the op bench prints, at their nets' voltages.

    Each copy has its device's model, W, L and nf, and each of its terminals is held by an E
    source at the voltage of the device's net in the block, so the copy's vds and vdsat are the
    device's while the block carries no load from it.
    """
    devices = {device.name: device for device in block_devices(sizing)}
    sources, copies = [], []
    for name in SATURATED + TRIODE:
        device = devices[name]
        nodes = []
        for net in (device.d, device.g, device.s, device.b):
            node = "0" if net == "VSS" else f"copy_{net.lower()}"
            line = f"ECOPY_{net} {node} 0 {net_probe(net)} 0 1"
            if node != "0" and line not in sources:
                sources.append(line)
            nodes.append(node)
        copies.append(f"{copy_name(name).upper()} {' '.join(nodes)} {device.model} "
                      f"W={device.w:g} L={device.l:g} nf={device.nf}")
    return sources + copies


def head(sizing, bench, what, source):
    return [f"{sizing.cell} {bench} bench: {what}; written by bortune emit from {source}",
            f"Xdut VDD 0 VREF {sizing.cell}"]


def control(lines):
    return [".control", "set wr_singlescale", "set wr_vecnames"] + lines + [".endc", ".end"]


def deck(sizing, bench, source):
    load = "CL VREF 0 1p"
    if bench == "op":
        copied = SATURATED + TRIODE
        return head(sizing, bench, "VREF and the headroom of the core's devices at the run's "
                    "supply and temperature", source) + [
            "VSUP VDD 0 {vdd}", load,
            f"* {', '.join(copied)} copied at their nets' voltages for their vds and vdsat, as",
            "* the extracted netlist renumbers the block's own devices",
        ] + headroom_copies(sizing) + control([
            "op",
            "let vref_mv = v(VREF) * 1000",
            'echo "vref_mv = $&vref_mv"',
        ] + [f"let {name} = {probe}" for name, probe in headroom_vectors().items()] + [
            "* an op plot has no scale, so ngspice writes one of its vectors ahead of these",
            "wrdata op.txt " + " ".join(headroom_vectors())])
    if bench == "tc":
        top = sizing.stacks["RREF"]
        gate = stack_gate_probe(sizing)
        return head(sizing, bench, "VREF, supply current and R_ref's top segment from -40 to "
                    "125 C", source) + [
            "VSUP VDD 0 {vdd}", load,
            "* R_ref's top segment copied at its gate voltage and with its source at VREF, the",
            "* end where it would pinch off first, for its threshold there",
            f"ETOPG top_gate 0 {gate} 0 1",
            "ETOPS top_source 0 VREF 0 1",
            "VTOPD top_drain top_source 0.05",
            f"XTOP top_drain top_gate top_source 0 {NFET} W={top.w:g} L={top.segment_l:g} nf=1",
        ] + control([
            f"save all @m.xtop.m{NFET}[vth]",
            "dc temp -40 125 5",
            f"wrdata tc.txt v(VREF) i(VSUP) v(top_gate) v(top_source) @m.xtop.m{NFET}[vth]"])
    if bench == "line":
        return head(sizing, bench, "VREF over VDD from 1.62 to 1.98 V", source) + [
            "VSUP VDD 0 {vdd}", load] + control([
                "dc VSUP 1.62 1.98 0.01",
                "wrdata line.txt v(VREF)"])
    if bench == "dcsweep":
        return head(sizing, bench, "VDD swept upward from 0 V, each point from the last",
                    source) + [
            ".option gmin=1e-15",
            ".csparam vcorner = {vdd}",
            "VSUP VDD 0 0", load] + control([
                "* the first point alone, so that its stepping is told apart from later restarts",
                "op",
                'echo "bortune: upward sweep starts"',
                "dc VSUP 0 1.98 0.01",
                "wrdata dcsweep.txt v(VREF) i(VSUP)",
                "* VREF that the continuation reaches at the corner's own supply",
                "meas dc vref_corner find v(VREF) at=$&vcorner",
                "let vref_corner_mv = vref_corner * 1000",
                'echo "vref_corner_mv = $&vref_corner_mv"'])
    if bench == "startup":
        return head(sizing, bench, "all nodes at 0 V, VDD ramped from 0 V in ramp_us",
                    source) + [
            ".option gmin=1e-15",
            ".csparam ramp = {ramp_us}",
            "VSUP VDD 0 dc {vdd} pwl(0 0 {ramp_us * 1e-6} {vdd})", load] + control([
                "* the DC operating point that VREF must settle to, at the run's supply; it",
                "* depends on the corner, temperature and supply alone, so both ramps solve the",
                "* same point, and the measure step takes it as the working point only where",
                "* it lies in the output window and the block draws its least working current",
                "op",
                "wrdata startup_op.txt v(VREF) i(VSUP)",
                f"let tstop = (ramp + {STARTUP_TAIL_US}) * 1e-6",
                "tran 10n $&tstop 0 1u uic",
                "wrdata startup_tran.txt v(VREF)"])
    if bench == "psrr":
        return head(sizing, bench, "VREF's response to VDD, from 100 Hz to 1 MHz", source) + [
            "VSUP VDD 0 dc {vdd} ac 1", load] + control([
                "ac dec 20 100 1meg",
                "let vref_magnitude = abs(v(VREF))",
                "wrdata psrr.txt vref_magnitude"])
    if bench == "stability":
        step_end_us = STEP_AT_US + STEP_RISE_NS / 1000
        return head(sizing, bench, f"G and VREF after VDD steps up by {STEP_V * 1000:g} mV at "
                    f"{STEP_AT_US} us", source) + [
            f"VSUP VDD 0 dc {{vdd}} pwl(0 {{vdd}} {STEP_AT_US}u {{vdd}} {step_end_us:g}u "
            f"{{vdd + {STEP_V:g}}})", load] + control([
                "* from the operating point, so that the step alone moves the loop",
                f"tran {PRINT_STEP_NS}n {STOP_US}u 0 {MAX_STEP_NS}n",
                "wrdata stability.txt v(xdut.g) v(VREF)"])
    raise ValueError(f"unknown bench '{bench}'")


def write(sizing, folder, source):
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for bench in BENCHES:
        path = folder / f"{bench}.sp"
        path.write_text("\n".join(deck(sizing, bench, source)) + "\n")
        paths.append(path)
    return paths
