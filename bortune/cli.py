"""Command line: python3 -m bortune COMMAND DESIGN."""

import argparse
import importlib
import shutil
import subprocess
import sys
from pathlib import Path

from bortune import reference, sizing as sizing_module
from bortune.emit import benches, layout, probe, xschem
from bortune.kit import Kit, KitError


class BuildError(RuntimeError):
    pass


def emit(design, out):
    """Schematic, symbol, netlist, layout script and benches of one design, written into out."""
    sizing = sizing_module.load(design)
    kit = Kit(sizing.kit)
    out = Path(out)
    staging = Path("build") / "emit-staging" / sizing.cell
    if staging.exists():
        shutil.rmtree(staging)
    staging.mkdir(parents=True)
    xschem.write_schematic(sizing, staging)
    xschem.netlist(staging / f"{sizing.cell}.sch", staging / f"{sizing.cell}.spice", kit)
    xschem.check_netlist(staging / f"{sizing.cell}.spice", reference.devices(sizing))
    geometries = probe.probe(layout.shapes(sizing), kit, Path("build") / "probe" / sizing.cell)
    plan = layout.smallest(sizing, geometries)
    source = Path(design) / "sizing.json"
    (staging / f"{sizing.cell}.tcl").write_text(layout.tcl(plan, source.as_posix()))
    benches.write(sizing, staging / "benches", source.as_posix())
    out.mkdir(parents=True, exist_ok=True)
    names = [f"{sizing.cell}.sch", f"{sizing.cell}.sym", f"{sizing.cell}.spice",
             f"{sizing.cell}.tcl"] + [f"benches/{bench}.sp" for bench in benches.BENCHES]
    (out / "benches").mkdir(exist_ok=True)
    for name in names:
        shutil.copyfile(staging / name, out / name)
    return sizing, plan


def draw(sizing, views):
    """Runs the layout script with Magic; fails on any placement error it reports."""
    kit = Kit(sizing.kit)
    for folder in (Path("build/mag"), Path("build/gds")):
        folder.mkdir(parents=True, exist_ok=True)
    gds = Path("build/gds") / f"{sizing.cell}.gds"
    if gds.exists():
        gds.unlink()
    script = Path(views) / f"{sizing.cell}.tcl"
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magicrc),
                             str(script)], capture_output=True, text=True, timeout=900)
    log = Path("build/mag") / f"{sizing.cell}.out"
    log.write_text(result.stdout + result.stderr)
    errors = [line for line in log.read_text().splitlines() if "BORTUNE-ERROR" in line]
    if errors or not gds.exists():
        raise BuildError("\n".join(errors) or f"Magic wrote no {gds}; see {log}")
    return gds


# commands that parse their own arguments
OWN_PARSERS = ("measure", "fit", "plot", "continuation")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] and argv[0] in OWN_PARSERS:
        module = importlib.import_module(f"bortune.{argv[0]}")
        return module.main(argv[1:])
    parser = argparse.ArgumentParser(prog="bortune")
    commands = parser.add_subparsers(dest="command", required=True)
    for name in ("emit", "build", "area"):
        command = commands.add_parser(name)
        command.add_argument("design", help="design folder holding sizing.json")
        command.add_argument("--out", help="folder for the written views")
    args = parser.parse_args(argv)
    try:
        if args.command == "area":
            sizing = sizing_module.load(args.design)
            print(f"gate_area_um2 = {reference.gate_area(sizing):.4f}")
        elif args.command == "emit":
            emit(args.design, args.out or args.design)
        elif args.command == "build":
            cell = Path(args.design).name
            views = Path(args.out or Path("build") / "views" / cell)
            sizing, _ = emit(args.design, views)
            draw(sizing, views)
    except (sizing_module.SizingError, KitError, probe.ProbeError, xschem.XschemError,
            xschem.NetlistError, BuildError) as error:
        print(f"bortune: {error}", file=sys.stderr)
        return 1
    return 0
