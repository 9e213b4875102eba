"""Process kit paths and names."""

import os
from pathlib import Path

KITS = ("sky130A",)
CORNERS = ("tt", "ss", "ff", "sf", "fs")
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"

# Magic's internal grid on sky130A (magscale 1 2)
UNIT_UM = 0.005
GRID_UM = 0.005
W_MIN_UM = 0.42
L_MIN_UM = 0.15
L_MAX_UM = 20.0


class KitError(ValueError):
    pass


class Kit:
    def __init__(self, name="sky130A", pdk_root=None):
        if name not in KITS:
            raise KitError(f"unknown process kit '{name}': this tool knows {', '.join(KITS)}")
        root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"))
        self.name = name
        self.root = root / name
        if not self.root.is_dir():
            raise KitError(f"process kit '{name}' not found under {root}")

    @property
    def magicrc(self):
        return self.root / "libs.tech" / "magic" / f"{self.name}.magicrc"

    @property
    def xschemrc(self):
        return self.root / "libs.tech" / "xschem" / "xschemrc"

    @property
    def models(self):
        return self.root / "libs.tech" / "combined" / "sky130.lib.spice"


def check_corner(name):
    if name not in CORNERS:
        raise KitError(f"unknown corner '{name}': expected one of {', '.join(CORNERS)}")
    return name
