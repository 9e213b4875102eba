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


# Single-finger devices that stop ngspice at ss: for each finger width (um), the least length
# (um) at which the kit's model gives a negative Pclm and ngspice ends the run. Found by
# bisection on the 5 nm grid with ngspice 45 at ss (nfet 0.43 um and pfet 0.47 um run at 20 um);
# tests/test_kit.py holds every boundary against the kit.
TRAPS = {
    NFET: {0.42: 18.805, 0.425: 19.495},
    PFET: {0.42: 19.97, 0.425: 19.97, 0.43: 19.975, 0.435: 19.975, 0.44: 19.98, 0.445: 19.985,
           0.45: 19.985, 0.455: 19.99, 0.46: 19.995, 0.465: 20.0},
}


# ngspice's start-up file for every run of the tool. It sets the kit's own mode, as signoff
# does: in ngspice's default mode a multi-finger device carries another current than nf fingers
# of W/nf (a pfet of four 2 um fingers about 24 % less at L = 1 um) and some multi-finger sizes
# stop the run.
KIT_MODE = "set ngbehavior=hsa"
SPICE_INIT = ("set num_threads=1", "set ng_nomodcheck", KIT_MODE)


class KitError(ValueError):
    pass


def spice_environment(folder, kit_mode=True):
    """Writes ngspice's start-up file into folder and returns an environment that reads it
    there, whatever HOME holds; without kit_mode ngspice keeps its default behaviour."""
    folder = Path(folder).resolve()
    lines = [line for line in SPICE_INIT if kit_mode or line != KIT_MODE]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")


def trapped(model, finger_w, l):
    """The least failing length if a single-finger device of this size stops ngspice at ss."""
    for width, least in TRAPS[model].items():
        if abs(finger_w - width) < 1e-6 and l >= least - 1e-6:
            return least
    return None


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


def environment_kit():
    """The kit named by PDK, if it is set."""
    return os.environ.get("PDK") or None


def from_environment():
    return Kit(environment_kit() or KITS[0])


def check_agreement(kit, source):
    """Fails when PDK names another kit than the sizing in source does."""
    named = environment_kit()
    if named is not None and named != kit:
        raise KitError(f"the environment names the kit '{named}' (PDK) but {source} names '{kit}'")


def check_corner(name):
    if name not in CORNERS:
        raise KitError(f"unknown corner '{name}': expected one of {', '.join(CORNERS)}")
    return name
