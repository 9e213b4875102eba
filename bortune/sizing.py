"""Reading and checking a sizing file."""

import argparse
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from bortune import files
from bortune.kit import GRID_UM, L_MAX_UM, L_MIN_UM, NFET, W_MIN_UM, Kit, KitError, trapped
from bortune.reference import CORE, STACK_ENDS

DEVICES = tuple(CORE)
STACKS = tuple(STACK_ENDS)
# a cell name becomes a file and folder name, so it may hold nothing that leaves a folder
CELL_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


class SizingError(ValueError):
    pass


def on_grid(value_um):
    steps = value_um / GRID_UM
    return abs(steps - round(steps)) < 1e-6


def grid_steps(value_um):
    return int(round(value_um / GRID_UM))


def check_width(name, w_um):
    if not isinstance(w_um, (int, float)) or isinstance(w_um, bool) or not math.isfinite(w_um):
        raise SizingError(f"{name}: width must be a number, got {w_um!r}")
    if w_um < W_MIN_UM - 1e-9:
        raise SizingError(f"{name}: width {w_um} um is below the kit's {W_MIN_UM} um")
    if not on_grid(w_um):
        raise SizingError(f"{name}: width {w_um} um is off the {GRID_UM * 1000:.0f} nm grid")


def check_length(name, l_um):
    if not isinstance(l_um, (int, float)) or isinstance(l_um, bool) or not math.isfinite(l_um):
        raise SizingError(f"{name}: length must be a number, got {l_um!r}")
    if l_um < L_MIN_UM - 1e-9 or l_um > L_MAX_UM + 1e-9:
        raise SizingError(f"{name}: length {l_um} um is outside {L_MIN_UM} to {L_MAX_UM} um")
    if not on_grid(l_um):
        raise SizingError(f"{name}: length {l_um} um is off the {GRID_UM * 1000:.0f} nm grid")


def stack_segments(name, total_um, count=None, l_max_um=L_MAX_UM):
    """Segment count and segment length of a triode stack of the given total length.

    The count is the least that keeps every segment within the model's length, unless the
    sizing names a larger one.
    """
    if not isinstance(total_um, (int, float)) or isinstance(total_um, bool) \
            or not math.isfinite(total_um) or total_um <= 0:
        raise SizingError(f"{name}: stack length must be a positive number, got {total_um!r}")
    total = grid_steps(total_um)
    if not on_grid(total_um):
        raise SizingError(f"{name}: stack length {total_um} um is off the "
                          f"{GRID_UM * 1000:.0f} nm grid")
    least = -(-total // grid_steps(l_max_um))
    if count is None:
        count = least
    elif not isinstance(count, int) or isinstance(count, bool) or count < least:
        raise SizingError(f"{name}: a stack of {total_um} um needs at least {least} segments, "
                          f"got {count!r}")
    if total % count:
        raise SizingError(f"{name}: stack length {total_um} um does not split into {count} "
                          "equal segments on the grid")
    return count, total // count * GRID_UM


def check_cell(cell):
    if not isinstance(cell, str) or not CELL_NAME.fullmatch(cell):
        raise SizingError(f"cell name {cell!r} must be letters, digits and underscores, "
                          "not starting with a digit")


def cell_argument(text):
    """A cell name given on the command line."""
    try:
        check_cell(text)
    except SizingError as error:
        raise argparse.ArgumentTypeError(str(error)) from None
    return text


def check_trap(name, model, finger_w, l):
    """Refuses a size whose fingers the kit's model check stops in the kit's mode."""
    trap = trapped(model, finger_w, l)
    if trap is not None:
        corner, least, greatest = trap
        kind = "nfet" if model == NFET else "pfet"
        raise SizingError(f"{name}: a {kind} of {finger_w:g} um finger width and {l:g} um length "
                          f"stops ngspice at {corner} when it checks the kit's model (a negative "
                          f"Pclm from {least:g} to {greatest:g} um at this width)")


@dataclass
class Fet:
    name: str
    w: float
    l: float
    nf: int = 1

    @property
    def finger_w(self):
        return self.w / self.nf


@dataclass
class Stack:
    name: str
    w: float
    length: float
    segments: int = 0
    segment_l: float = 0.0


@dataclass
class Sizing:
    cell: str
    kit: str
    devices: dict = field(default_factory=dict)
    stacks: dict = field(default_factory=dict)
    path: Path = None

    @property
    def m_ratio(self):
        m2, m3 = self.devices["M2"], self.devices["M3"]
        return (m2.w / m2.l) / (m3.w / m3.l)


def _fet(name, model, entry):
    if not isinstance(entry, dict):
        raise SizingError(f"{name}: expected an object with w, l and nf")
    unknown = set(entry) - {"w", "l", "nf"}
    if unknown:
        raise SizingError(f"{name}: unknown keys {sorted(unknown)}")
    for key in ("w", "l"):
        if key not in entry:
            raise SizingError(f"{name}: '{key}' is missing")
    nf = entry.get("nf", 1)
    if not isinstance(nf, int) or isinstance(nf, bool) or nf < 1:
        raise SizingError(f"{name}: nf must be a whole number of at least 1, got {nf!r}")
    check_length(name, entry["l"])
    check_width(name, entry["w"])
    fet = Fet(name, float(entry["w"]), float(entry["l"]), nf)
    check_width(f"{name} finger", fet.finger_w)
    check_trap(name, model, fet.finger_w, fet.l)
    return fet


def _stack(name, entry):
    if not isinstance(entry, dict) or not {"w", "length"} <= set(entry) <= {"w", "length",
                                                                           "segments"}:
        raise SizingError(f"{name}: expected an object with w, length and optionally segments")
    check_width(name, entry["w"])
    count, segment_l = stack_segments(name, entry["length"], entry.get("segments"))
    check_length(f"{name} segment", segment_l)
    check_trap(f"{name} segment", NFET, float(entry["w"]), segment_l)
    return Stack(name, float(entry["w"]), float(entry["length"]), count, segment_l)


def parse(data, path=None):
    if not isinstance(data, dict):
        raise SizingError("the sizing must be a JSON object")
    for key in ("cell", "devices", "stacks"):
        if key not in data:
            raise SizingError(f"'{key}' is missing")
    unknown = set(data) - {"cell", "kit", "devices", "stacks", "note"}
    if unknown:
        raise SizingError(f"unknown keys {sorted(unknown)}")
    cell = data["cell"]
    check_cell(cell)
    kit = data.get("kit", "sky130A")
    if not isinstance(kit, str):
        raise SizingError(f"kit must be a name, got {kit!r}")
    Kit(kit)
    devices, stacks = data["devices"], data["stacks"]
    if not isinstance(devices, dict) or not isinstance(stacks, dict):
        raise SizingError("'devices' and 'stacks' must be objects")
    for what, group, names in (("devices", devices, DEVICES), ("stacks", stacks, STACKS)):
        missing = [n for n in names if n not in group]
        extra = [n for n in group if n not in names]
        if missing or extra:
            raise SizingError(f"{what} missing {missing}, unknown {extra}")
    return Sizing(
        cell=cell, kit=kit,
        devices={n: _fet(n, CORE[n][0], devices[n]) for n in DEVICES},
        stacks={n: _stack(n, stacks[n]) for n in STACKS},
        path=path)


def load(path):
    path = Path(path)
    if path.is_dir():
        path = path / "sizing.json"
    data = files.read_json(path, SizingError, "sizing")
    try:
        return parse(data, path)
    except SizingError as error:
        raise SizingError(f"{path}: {error}") from None
    except KitError as error:
        raise KitError(f"{path}: {error}") from None
