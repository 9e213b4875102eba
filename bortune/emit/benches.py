"""ngspice testbenches of a reference block, one deck a figure group.

signoff adds the models, the corner's temperature and parameters and the block's netlist, and
runs each deck in a folder of its own; `python3 -m bortune measure` then reads the vectors the
deck wrote there. Every deck feeds the block from {vdd} and loads VREF with 1 pF alone.
"""

from bortune.kit import NFET
from bortune.reference import STACK_GATE

BENCHES = ("op", "tc", "line", "dcsweep", "startup", "psrr")

# the plan's settling window after the end of the ramp, plus margin to see VREF stay
STARTUP_TAIL_US = 300


def stack_gate_probe(sizing):
    net = STACK_GATE[sizing.scheme]
    return net if net == "VDD" else f"xdut.{net.lower()}"


def head(sizing, bench, what, source):
    return [f"{sizing.cell} {bench} bench: {what}; written by bortune emit from {source}",
            f"Xdut VDD 0 VREF {sizing.cell}"]


def control(lines):
    return [".control", "set wr_singlescale", "set wr_vecnames"] + lines + [".endc", ".end"]


def deck(sizing, bench, source):
    load = "CL VREF 0 1p"
    if bench == "op":
        return head(sizing, bench, "VREF at the run's supply and temperature", source) + [
            "VSUP VDD 0 {vdd}", load] + control([
                "op",
                "let vref_mv = v(VREF) * 1000",
                'echo "vref_mv = $&vref_mv"'])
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
            ".csparam vfinal = {vdd}",
            "VSUP VDD 0 dc {vdd} pwl(0 0 {ramp_us * 1e-6} {vdd})", load] + control([
                "* the DC value that VREF must settle to, reached by upward continuation",
                "dc VSUP 0 $&vfinal 0.01",
                "wrdata startup_dc.txt v(VREF)",
                f"let tstop = (ramp + {STARTUP_TAIL_US}) * 1e-6",
                "tran 10n $&tstop 0 1u uic",
                "wrdata startup_tran.txt v(VREF)"])
    if bench == "psrr":
        return head(sizing, bench, "VREF's response to VDD, from 100 Hz to 1 MHz", source) + [
            "VSUP VDD 0 dc {vdd} ac 1", load] + control([
                "ac dec 20 100 1meg",
                "let vref_magnitude = abs(v(VREF))",
                "wrdata psrr.txt vref_magnitude"])
    raise ValueError(f"unknown bench '{bench}'")


def write(sizing, folder, source):
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for bench in BENCHES:
        path = folder / f"{bench}.sp"
        path.write_text("\n".join(deck(sizing, bench, source)) + "\n")
        paths.append(path)
    return paths
