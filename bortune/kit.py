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


# Sizes that stop ngspice in the kit's mode when it checks the kit's model: for each model,
# corner and finger width (um), the least and the greatest length (um) at which the model gives
# a negative Pclm. Found with ngspice 45 in the kit's mode with the model check on, at tt, ss,
# ff, sf and fs (tt, sf and fs stop nowhere). Within a bin Pclm is bilinear in 1/Leff and
# 1/Weff, so each bin of the two models was run at its shortest and longest length and its
# narrowest and widest width, and every width of a bin that stopped there was bisected on the
# 5 nm grid. Pclm has no temperature term, and the bounds hold at -40 and 125 C as well.
# tests/test_kit.py holds every bound against the kit.
#
# The kit's start-up file turns the check off (ng_nomodcheck), so the tool's runs and signoff's
# go through these sizes. We refuse them anyway, because the model is out of its range there and
# a run with the check on stops.
#
# A multi-finger device takes its bin by finger width in the kit's mode and traps where its
# fingers would. The exception is a finger width on a bin edge, where ngspice can round W/nf to
# just below the edge. For some nf, 7 um fingers then take the 5 to 7 um bin and 0.42 um fingers
# find no bin at all, which the sizing check does not catch yet.
TRAPS = {
    NFET: {"ss": {0.42: (18.805, 20.0), 0.425: (19.495, 20.0)}},
    PFET: {
        "ss": {0.42: (19.97, 20.0), 0.425: (19.97, 20.0), 0.43: (19.975, 20.0),
               0.435: (19.975, 20.0), 0.44: (19.98, 20.0), 0.445: (19.985, 20.0),
               0.45: (19.985, 20.0), 0.455: (19.99, 20.0), 0.46: (19.995, 20.0),
               0.465: (20.0, 20.0),
               1.0: (5.56, 20.0), 1.005: (5.945, 20.0), 1.01: (6.31, 20.0), 1.015: (6.655, 20.0),
               1.02: (6.98, 20.0), 1.025: (7.295, 20.0), 1.03: (7.59, 20.0), 1.035: (7.87, 20.0)},
        "ff": {0.51: (7.715, 17.38), 0.515: (7.43, 18.555), 0.52: (7.185, 18.985),
               0.525: (6.965, 19.205), 0.53: (6.775, 19.34), 0.535: (6.605, 19.435),
               0.54: (6.455, 19.5), 0.545: (6.315, 19.55),
               6.975: (8.0, 20.0), 6.98: (8.0, 20.0), 6.985: (7.995, 20.0), 6.99: (7.99, 20.0),
               6.995: (7.985, 20.0)},
    },
}


# ngspice's start-up file for every run of the tool. It sets the kit's own mode, as signoff
# does. In ngspice's default mode a multi-finger device takes the bin of its whole width, so it
# carries another current than nf fingers of W/nf (a pfet of four 2 um fingers about 24 % less at
# L = 1 um) and some multi-finger sizes stop the run. A device on a bin edge, such as L = 1 um,
# also takes the bin below it there.
KIT_MODE = "set ngbehavior=hsa"
NO_MODEL_CHECK = "set ng_nomodcheck"
SPICE_INIT = ("set num_threads=1", NO_MODEL_CHECK, KIT_MODE)


class KitError(ValueError):
    pass


def spice_environment(folder, kit_mode=True, model_check=False):
    """Writes ngspice's start-up file into folder and returns an environment that reads it
    there, whatever HOME holds. Without kit_mode ngspice keeps its default behaviour, and with
    model_check it checks the kit's model of every device and stops on a bad parameter."""
    folder = Path(folder).resolve()
    left_out = {KIT_MODE} if not kit_mode else set()
    if model_check:
        left_out.add(NO_MODEL_CHECK)
    lines = [line for line in SPICE_INIT if line not in left_out]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")


def trapped(model, finger_w, l):
    """(corner, least, greatest) of the trap that holds a device of this finger width and
    length, or None."""
    for corner, table in TRAPS[model].items():
        for width, (least, greatest) in table.items():
            if abs(finger_w - width) < 1e-6 and least - 1e-6 <= l <= greatest + 1e-6:
                return corner, least, greatest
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


def library_lines(library, corner):
    """The lines of one corner's section of a model library, its includes made absolute.

    ngspice's .lib statement reads every section of the kit's library before it picks one, which
    costs about 4 s a run against 0.3 s for the same section's includes alone.
    """
    library = Path(library)
    try:
        text = library.read_text()
    except OSError as error:
        raise KitError(f"cannot read the model library {library}: {error.strerror}") from None
    lines, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".lib", corner]:
            inside = True
        elif words[:2] == [".endl", corner] and inside:
            return lines
        elif inside and words and words[0] == ".include":
            path = " ".join(words[1:]).strip("'\"")
            lines.append(f".include {library.parent / path}")
        elif inside and words and not words[0].startswith("*"):
            lines.append(line.strip())
    raise KitError(f"the model library {library} has no whole section '{corner}'")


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
