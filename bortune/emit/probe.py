"""Geometry of the kit's Magic device generator, read back from cells it drew."""

import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from bortune.kit import NFET, UNIT_UM


class ProbeError(RuntimeError):
    pass


def units(value_um):
    steps = value_um / UNIT_UM
    if abs(steps - round(steps)) > 1e-6:
        raise ProbeError(f"{value_um} um is off Magic's {UNIT_UM} um grid")
    return int(round(steps))


@dataclass(frozen=True)
class FetShape:
    model: str
    finger_w: float
    l: float
    nf: int

    @property
    def key(self):
        kind = "n" if self.model == NFET else "p"
        return f"{kind}_{units(self.finger_w)}_{units(self.l)}_{self.nf}"

    def params(self):
        return (f"w {self.finger_w:g} l {self.l:g} nf {self.nf} guard 0 topc 1 botc 0 "
                f"full_metal 1")


@dataclass
class FetGeometry:
    """Rectangles in the generated cell's own coordinates, Magic internal units."""
    bbox: tuple
    stripes: list
    gate_pads: list

    @property
    def stripe_top(self):
        return max(rect[3] for rect in self.stripes)


def read_mag(path):
    layers, layer = {}, None
    for line in Path(path).read_text().splitlines():
        match = re.match(r"<< (\S+) >>", line)
        if match:
            layer = match.group(1)
            continue
        if line.startswith("rect ") and layer:
            x0, y0, x1, y1 = (int(v) for v in line.split()[1:5])
            layers.setdefault(layer, []).append((x0, y0, x1, y1))
    return layers


def touching(a, b):
    return a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]


def components(rects):
    groups = []
    for rect in rects:
        joined = [g for g in groups if any(touching(rect, r) for r in g)]
        merged = [rect] + [r for g in joined for r in g]
        groups = [g for g in groups if g not in joined] + [merged]
    boxes = [(min(r[0] for r in g), min(r[1] for r in g), max(r[2] for r in g),
              max(r[3] for r in g)) for g in groups]
    return sorted(boxes)


def geometry(layers):
    painted = [r for name, rects in layers.items() if name not in ("checkpaint", "labels")
               for r in rects]
    if not painted:
        raise ProbeError("the generated cell holds no paint")
    bbox = (min(r[0] for r in painted), min(r[1] for r in painted),
            max(r[2] for r in painted), max(r[3] for r in painted))
    metal = components(layers.get("metal1", []))
    contacts = layers.get("ndiffc", []) + layers.get("pdiffc", [])
    polycont = layers.get("polycont", [])
    stripes = [m for m in metal if any(touching(m, c) for c in contacts)]
    pads = [m for m in metal if any(touching(m, c) for c in polycont)]
    if not stripes or not pads:
        raise ProbeError("no diffusion stripes or gate pads found in the generated cell")
    return FetGeometry(bbox, stripes, pads)


def probe_script(shapes, folder):
    lines = ["drc off", "snap internal"]
    for index, shape in enumerate(shapes):
        gen = f"sky130::{shape.model}"
        lines += [
            f"cellname rename (UNNAMED) probe{index}" if index == 0 else f"load probe{index}",
            f"load probe{index}",
            "box values 0 0 0 0",
            f"magic::gencell {gen} DUT {shape.params()}",
            f"save {folder}/probe{index}",
        ]
    lines += [f"cd {folder}", "writeall force", "quit -noprompt"]
    return "\n".join(lines) + "\n"


def probe(shapes, kit, folder):
    """Draw each shape once with the kit's generator and read its geometry back."""
    if shutil.which("magic") is None:
        raise ProbeError("magic is not on the PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.mag"):
        old.unlink()
    script = folder / "probe.tcl"
    script.write_text(probe_script(shapes, folder.resolve()))
    result = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magicrc), str(script.resolve())],
        capture_output=True, text=True, cwd=folder, timeout=300)
    (folder / "probe.out").write_text(result.stdout + result.stderr)
    out = {}
    for index, shape in enumerate(shapes):
        parent = folder / f"probe{index}.mag"
        if not parent.exists():
            raise ProbeError(f"Magic did not write {parent}; see {folder / 'probe.out'}")
        uses = re.findall(r"^use (\S+)\s+DUT\s*$", parent.read_text(), re.M)
        if len(uses) != 1:
            raise ProbeError(f"{parent} does not place one generated device")
        out[shape.key] = geometry(read_mag(folder / f"{uses[0]}.mag"))
    return out
