"""Xschem schematic and symbol of the reference block, and its netlist through xschem."""

import os
import re
import shlex
import shutil
import subprocess
from pathlib import Path

from bortune.kit import NFET
from bortune.reference import PORTS, ROLES, STACK_GATE, devices as block_devices

HEADER = "v {xschem version=3.4.7 file_version=1.2\n* written by bortune emit; do not edit\n}\n"
KIT_PREFIX = "sky130_fd_pr__"
REPOSITORY = Path(__file__).resolve().parents[2]

# pin offsets of the kit's fet symbols, in D G S B order
PINS = {
    "nfet_01v8": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pfet_01v8": {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)},
}
PIN_ORDER = ("D", "G", "S", "B")

PORT_SYMBOLS = {"VDD": "iopin", "VSS": "iopin", "VREF": "opin"}


class XschemError(RuntimeError):
    pass


class NetlistError(ValueError):
    pass


def decimal(value):
    """Fixed, short decimal form of a length in um (200, 8.4, 1.235)."""
    text = f"{value:.6f}".rstrip("0").rstrip(".")
    return "0" if text in ("", "-0") else text


# schematic

# Core devices drawn as the circuit reads: the mirror on top with M5C under M5, the tracking
# feed M6, M6C and MD as one column over the RREF stack that VREF heads, the core nMOS below
# the mirror with M2 under its cascode and the capacitor MC at the left on G, and each stack as
# a chain whose segments share their pins.
CORE_PLACES = {
    "M4": (-200, -300), "M5": (0, -300), "M6": (400, -300),
    "M5C": (0, -240), "M6C": (400, -240), "MD": (400, -180),
    "MC": (-400, -60), "M1": (-200, -60), "M3": (0, -60), "M2C": (200, -60), "M2": (200, 0),
}
STACK_COLUMNS = {"R1": -200, "R2": 200, "RREF": 400}
STACK_TOP = 120
CHAIN_PITCH = 60


def places(items):
    out = {}
    rank = {}
    for device in items:
        if device.stack in STACK_COLUMNS:
            index = rank.get(device.stack, 0)
            rank[device.stack] = index + 1
            out[device.name] = (STACK_COLUMNS[device.stack], STACK_TOP + index * CHAIN_PITCH)
        elif not device.stack and device.name in CORE_PLACES:
            out[device.name] = CORE_PLACES[device.name]
        else:
            raise XschemError(f"the schematic has no place for device {device.name}")
    return out


def schematic_text(sizing):
    items = block_devices(sizing)
    gate = STACK_GATE
    lines = [HEADER + "G {}\nK {}\nV {}\nS {}\nE {}"]
    lines.append(f"T {{{sizing.cell}: MOS-only voltage reference, stack gates on {gate}}} "
                 f"-440 -440 0 0 0.5 0.5 {{}}")

    # what each core device does, left of the stacks
    for index, (name, role) in enumerate(ROLES.items()):
        lines.append(f"T {{{name}: {role}}} -640 {STACK_TOP + index * 25} 0 0 0.25 0.25 {{}}")

    # ports
    for index, port in enumerate(PORTS):
        kind = PORT_SYMBOLS[port]
        lines.append(f"C {{devices/{kind}.sym}} -640 {index * 40 - 300} 0 0 "
                     f"{{name=p{index + 1} lab={port}}}")

    # Devices go in netlist order, so the netlist keeps it.
    where = places(items)
    label, labelled = 0, set()
    for device in items:
        x, y = where[device.name]
        model = device.model.removeprefix(KIT_PREFIX)
        lines.append(
            f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={device.name}\n"
            f"W={decimal(device.w)}\nL={decimal(device.l)}\nnf={device.nf}\nmult=1\n"
            f"model={model}\n}}")

        # pin labels
        nets = dict(zip(PIN_ORDER, (device.d, device.g, device.s, device.b)))
        for pin in PIN_ORDER:
            dx, dy = PINS[model][pin]
            point = (x + dx, y + dy, nets[pin])
            if point in labelled:
                continue
            labelled.add(point)
            label += 1
            flip = 0 if dx < 0 else 1
            lines.append(f"C {{devices/lab_pin.sym}} {x + dx} {y + dy} 0 {flip} "
                         f"{{name=l{label} lab={nets[pin]}}}")
    return "\n".join(lines) + "\n"


# symbol

def symbol_text(sizing):
    pins = {"VDD": (0, -60, "inout"), "VSS": (0, 60, "inout"), "VREF": (80, 0, "out")}
    lines = [HEADER + "G {}\nK {type=subcircuit\nformat=\"@name @pinlist @symname\"\n"
             "template=\"name=x1\"\n}\nV {}\nS {}\nE {}"]

    # body and pin stubs
    lines.append("L 4 -60 -40 60 -40 {}")
    lines.append("L 4 60 -40 60 40 {}")
    lines.append("L 4 60 40 -60 40 {}")
    lines.append("L 4 -60 40 -60 -40 {}")
    lines.append("L 4 0 -60 0 -40 {}")
    lines.append("L 4 0 40 0 60 {}")
    lines.append("L 4 60 0 80 0 {}")

    # pins in port order, which sets the order of @pinlist and of the .subckt line
    for port in PORTS:
        x, y, direction = pins[port]
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={port} dir={direction}}}")

    # labels
    lines.append("T {VDD} -5 -37.5 0 1 0.2 0.2 {}")
    lines.append("T {VSS} -5 22.5 0 1 0.2 0.2 {}")
    lines.append("T {VREF} 55 -7.5 0 1 0.2 0.2 {}")
    lines.append("T {@symname} -55 -10 0 0 0.3 0.3 {}")
    lines.append("T {@name} 65 -30 0 0 0.2 0.2 {}")
    return "\n".join(lines) + "\n"


def write_schematic(sizing, folder):
    """Write <cell>.sch and <cell>.sym into folder and return both paths."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sch = folder / f"{sizing.cell}.sch"
    sym = folder / f"{sizing.cell}.sym"
    sch.write_text(schematic_text(sizing), newline="\n")
    sym.write_text(symbol_text(sizing), newline="\n")
    return sch, sym


# netlisting

def kit_instances(sch_path):
    """Names of the kit devices placed in a schematic."""
    text = Path(sch_path).read_text()
    return re.findall(r"^C \{sky130_fd_pr/[^}]*\}[^{]*\{\s*name=(\S+)", text, re.MULTILINE)


def shown_path(path, out_path):
    # the netlist is written beside its schematic and moved with it, so it names it alone
    path = Path(path).resolve()
    if path.parent == Path(out_path).resolve().parent:
        return path.name
    try:
        return path.relative_to(REPOSITORY).as_posix()
    except ValueError:
        return Path(os.path.relpath(path, Path(out_path).resolve().parent)).as_posix()


def tidy(text, sch_path, out_path):
    keep = [f"* {Path(out_path).name}: netlisted by xschem from {Path(sch_path).name}, "
            "which bortune emit wrote"]
    control = False
    for line in text.splitlines():
        word = line.strip().lower()
        if word.startswith(".control"):
            control = True
        if control:
            control = not word.startswith(".endc")
            continue
        if word == ".end":
            continue
        found = re.match(r"\*\* (sch_path|sym_path): (/.*)$", line)
        if found:
            line = f"** {found[1]}: {shown_path(found[2], out_path)}"
        keep.append(line.rstrip())
    return "\n".join(keep) + "\n"


def netlist(sch_path, out_path, kit, devices=None):
    """Netlist sch_path with xschem into out_path as a .subckt, and check the result."""
    sch_path, out_path = Path(sch_path).resolve(), Path(out_path).resolve()
    cell = sch_path.stem
    if not sch_path.is_file():
        raise XschemError(f"schematic {sch_path} not found")
    program = shutil.which("xschem")
    if program is None:
        raise XschemError("xschem is not on PATH")

    # environment
    environment = dict(os.environ)
    if not environment.get("PDK_ROOT"):
        environment["PDK_ROOT"] = str(kit.root.parent)
    if not environment.get("PDK"):
        environment["PDK"] = kit.name
    (Path.home() / ".xschem").mkdir(exist_ok=True)

    # The kit's xschemrc opens a TCP listener for bespice on port 2022, which
    # collides between concurrent runs, so we switch it off.
    settings = "set undo_type memory; set top_is_subckt 1; set bespice_listen_port {}"
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.unlink(missing_ok=True)
    # Without --pipe xschem closes its standard streams, and its messages are lost.
    command = [program, "--pipe", "-n", "-s", "-q", "-x", "--rcfile", str(kit.xschemrc),
               "--tcl", settings, "-o", str(out_path.parent), "-N", out_path.name,
               str(sch_path)]
    run = subprocess.run(command, env=environment, stdin=subprocess.DEVNULL,
                         capture_output=True, text=True, timeout=120)
    messages = (run.stderr + run.stdout).strip()
    if run.returncode != 0:
        raise XschemError(f"xschem failed on {sch_path.name} (exit {run.returncode}):\n{messages}")
    if not out_path.is_file() or not out_path.read_text().strip():
        raise XschemError(f"xschem wrote no netlist for {sch_path.name}:\n{messages}")

    text = out_path.read_text()
    unresolved = [line.strip() for line in text.splitlines() if "IS MISSING" in line]
    if unresolved:
        raise XschemError(f"xschem could not resolve symbols of {sch_path.name}:\n"
                          + "\n".join(unresolved))
    out_path.write_text(tidy(text, sch_path, out_path), newline="\n")

    # structure
    cards = logical_lines(out_path)
    port_line = f".subckt {cell} {' '.join(PORTS)}"
    subckts = [card for _, card in cards if card.lower().startswith(".subckt")]
    if not subckts or subckts[0] != port_line:
        raise XschemError(f"{out_path.name}: expected the port line '{port_line}', "
                          f"got {subckts[:1]}")
    names = {card.split()[0] for _, card in cards if card[:1] in "xX"}
    missing = [name for name in kit_instances(sch_path) if f"X{name}" not in names]
    if missing:
        raise XschemError(f"{out_path.name}: devices {missing} of the schematic are not in the netlist")
    if devices is not None:
        check_netlist(out_path, devices)
    return out_path


# netlist check

def logical_lines(path):
    """(line number, card) pairs of a SPICE file, continuation lines joined."""
    cards = []
    for line_number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if line.startswith("+"):
            if not cards:
                raise NetlistError(f"{path}:{line_number}: continuation line with nothing to continue")
            start, card = cards[-1]
            cards[-1] = (start, f"{card} {line[1:].strip()}")
        elif line.strip() and not line.lstrip().startswith("*"):
            cards.append((line_number, line.strip()))
    return cards


def parse_instance(path, start, card):
    try:
        tokens = shlex.split(card, posix=True)
    except ValueError as error:
        raise NetlistError(f"{path}:{start}: cannot read instance line ({error}): {card[:60]}") from None
    positional = [token for token in tokens if "=" not in token]
    parameters = dict(token.split("=", 1) for token in tokens if "=" in token)
    if len(positional) != 6:
        raise NetlistError(
            f"{path}:{start}: expected name, 4 nets and a model, got {positional}")
    return positional, parameters


def close(actual, wanted):
    return abs(actual - wanted) <= 1e-6 * max(abs(wanted), 1e-30)


def check_netlist(path, devices):
    """Raise NetlistError unless the netlist holds exactly these devices, once each."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"netlist {path} not found")
    cards = logical_lines(path)

    # structure
    starts = [start for start, card in cards if card.lower().startswith(".subckt")]
    ends = [start for start, card in cards if card.lower().split()[0] == ".ends"]
    if len(starts) != 1:
        raise NetlistError(f"{path}: expected one .subckt line, found {len(starts)}")
    if len(ends) != 1 or ends[0] < starts[0]:
        raise NetlistError(f"{path}: no .ends after the .subckt line; the file is truncated or garbled")
    body = [(start, card) for start, card in cards if starts[0] < start < ends[0]]

    # instances
    found = {}
    for start, card in body:
        if card[:1] not in "xX":
            raise NetlistError(f"{path}:{start}: unexpected card '{card[:60]}'")
        positional, parameters = parse_instance(path, start, card)
        name = positional[0][1:]
        if name in found:
            raise NetlistError(f"{path}:{start}: device {name} appears more than once")
        found[name] = (start, positional, parameters)

    wanted = {device.name: device for device in devices}
    missing = [name for name in wanted if name not in found]
    extra = [name for name in found if name not in wanted]
    if missing or extra:
        raise NetlistError(f"{path}: devices missing {missing}, unexpected {extra}")

    # each device
    for name, device in wanted.items():
        start, positional, parameters = found[name]
        nets = positional[1:5]
        if nets != [device.d, device.g, device.s, device.b]:
            raise NetlistError(f"{path}:{start}: {name} nets D G S B are {nets}, expected "
                               f"{[device.d, device.g, device.s, device.b]}")
        if positional[5] != device.model:
            raise NetlistError(f"{path}:{start}: {name} model is {positional[5]}, expected {device.model}")
        for key, value in (("W", device.w), ("L", device.l), ("nf", device.nf)):
            if key not in parameters:
                raise NetlistError(f"{path}:{start}: {name} has no {key}")
            try:
                actual = float(parameters[key])
            except ValueError:
                raise NetlistError(
                    f"{path}:{start}: {name} {key}={parameters[key]} is not a number") from None
            if not close(actual, value):
                raise NetlistError(f"{path}:{start}: {name} {key}={parameters[key]}, expected {value}")
