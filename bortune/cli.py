"""Command line: python3 -m bortune COMMAND ..."""

import argparse
import importlib
import shutil
import subprocess
import sys
from pathlib import Path

from bortune import files, reference, sizing as sizing_module
from bortune.emit import benches, layout, probe, xschem
from bortune.kit import Kit, KitError, check_agreement


class BuildError(RuntimeError):
    pass


def load(design):
    """The sizing of a design folder, whose kit must be the one PDK names."""
    sizing = sizing_module.load(design)
    check_agreement(sizing.kit, sizing.path)
    return sizing


def view_names(sizing):
    cell = sizing.cell
    return [f"{cell}.sch", f"{cell}.sym", f"{cell}.spice", f"{cell}.tcl"] + \
        [f"benches/{bench}.sp" for bench in benches.BENCHES]


def write_views(sizing, design, folder):
    """Schematic, symbol, netlist, layout script and benches of one design, written into folder."""
    kit = Kit(sizing.kit)
    xschem.write_schematic(sizing, folder)
    xschem.netlist(folder / f"{sizing.cell}.sch", folder / f"{sizing.cell}.spice", kit)
    xschem.check_netlist(folder / f"{sizing.cell}.spice", reference.devices(sizing))
    geometries = probe.probe(layout.shapes(sizing), kit, Path("build") / "probe" / sizing.cell)
    plan = layout.smallest(sizing, geometries)
    source = Path(design) / "sizing.json"
    (folder / f"{sizing.cell}.tcl").write_text(layout.tcl(plan, source.as_posix()))
    benches.write(sizing, folder / "benches", source.as_posix())
    return plan


def emit(design, out):
    """Writes the views of a design into out, replacing the old ones only when all are made."""
    sizing = load(design)
    out = Path(out)
    names = view_names(sizing)
    files.check_writable([(out / name, False) for name in names])
    staging = files.staging(f"emit-{sizing.cell}")
    plan = write_views(sizing, design, staging)
    files.install([(staging / name, out / name) for name in names])
    files.remove(staging)
    return sizing, plan


def draw(sizing, views, folder):
    """Runs the layout script with Magic, writing into folder/mag and folder/gds."""
    if shutil.which("magic") is None:
        raise BuildError("magic is not on the PATH")
    kit = Kit(sizing.kit)
    for name in ("mag", "gds"):
        (folder / name).mkdir(parents=True, exist_ok=True)
    gds = folder / "gds" / f"{sizing.cell}.gds"

    # the script writes into bortune_out when it is set, so that a failed drawing replaces nothing
    driver = folder / "draw.tcl"
    driver.write_text(f"set bortune_out {folder.resolve()}\n"
                      f"source {(Path(views) / f'{sizing.cell}.tcl').resolve()}\n")
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magicrc),
                             str(driver)], capture_output=True, text=True, timeout=900)
    log = folder / "mag" / f"{sizing.cell}.out"
    log.write_text(result.stdout + result.stderr)
    errors = [line for line in log.read_text().splitlines() if "BORTUNE-ERROR" in line]
    if errors or not gds.exists():
        raise BuildError("\n".join(errors) or f"Magic wrote no {gds}; see {log}")
    return gds


def build(design, out=None):
    """Views into build/views/CELL (or out) and the layout into build/gds and build/mag/CELL."""
    sizing = load(design)
    views = Path(out or Path("build") / "views" / sizing.cell)
    gds = Path("build") / "gds" / f"{sizing.cell}.gds"
    mag = Path("build") / "mag" / sizing.cell
    files.check_writable([(views, True), (gds, False), (mag, True)])
    staging = files.staging(f"build-{sizing.cell}")
    write_views(sizing, design, staging / "views")
    try:
        draw(sizing, staging / "views", staging / "layout")
    except BuildError as error:
        raise BuildError(f"{error} (the run is kept in {staging})") from None
    files.install([(staging / "views", views),
                   (staging / "layout" / "gds" / f"{sizing.cell}.gds", gds),
                   (staging / "layout" / "mag", mag)])
    files.remove(staging)
    return sizing


def area(design):
    sizing = load(design)
    print(f"gate_area_um2 = {reference.gate_area(sizing):.4f}")


def design_arguments(parser, out=True):
    parser.add_argument("design", help="design folder holding sizing.json")
    if out:
        parser.add_argument("--out", help="folder for the written views")


# commands in the order --help lists them
COMMANDS = {
    "emit": "write a design's schematic, symbol, netlist, layout script and benches",
    "build": "emit into build/views and draw the layout with Magic into build/gds",
    "area": "print the summed gate area of a design's sizing",
    "measure": "print a bench's figures from the run folder that SIGNOFF_DIR names",
    "fit": "fit the thesis's device laws to ngspice sweeps at every corner, and characterise "
           "every device geometry of designs/vref500 alone into its tables",
    "predict": "solve a design's node equations from its sizing and the committed device "
               "tables at every corner and supply of its limits, and write its predictions",
    "plot": "draw VREF against temperature at every corner and supply from the last signoff "
            "run, with the output window of the cell's limits",
    "continuation": "run the upward DC sweep and a down-and-back sweep on the extracted netlist "
                    "in ngspice's default mode",
}
OWN_MODULES = ("measure", "fit", "predict", "plot", "continuation")


def errors():
    from bortune import continuation, measure
    from bortune.fit.spice import FitError
    from bortune.solver import SolverError
    return (SolverError, sizing_module.SizingError, KitError, probe.ProbeError, xschem.XschemError,
            xschem.NetlistError, BuildError, files.OutputError, measure.MeasureError, FitError,
            continuation.ContinuationError, OSError)


class Parser(argparse.ArgumentParser):
    """Reports a wrong command line in one line, with exit 1 as for any other bad input."""

    def error(self, text):
        self.exit(1, f"{self.prog}: {text} (see --help)\n")


def parser():
    top = Parser(prog="python3 -m bortune",
                 description="Sizes, draws and measures the reference blocks.")
    commands = top.add_subparsers(dest="command", required=True, metavar="COMMAND",
                                  parser_class=Parser)
    for name, purpose in COMMANDS.items():
        command = commands.add_parser(name, help=purpose, description=purpose[0].upper() +
                                      purpose[1:] + ".")
        if name in OWN_MODULES:
            importlib.import_module(f"bortune.{name}").arguments(command)
        else:
            design_arguments(command, out=name != "area")
    return top


def message(error):
    if isinstance(error, OSError):
        return f"cannot use {error.filename or 'a file'}: {error.strerror}"
    return str(error)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    args = parser().parse_args(argv)
    try:
        if args.command in OWN_MODULES:
            return importlib.import_module(f"bortune.{args.command}").run(args) or 0
        if args.command == "area":
            area(args.design)
        elif args.command == "emit":
            emit(args.design, args.out or args.design)
        elif args.command == "build":
            build(args.design, args.out)
    except errors() as error:
        print(f"bortune {args.command}: {message(error)}", file=sys.stderr)
        return 1
    return 0
