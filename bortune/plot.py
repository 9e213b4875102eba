"""VREF against temperature at every corner, from the tc runs of the last signoff run."""

from pathlib import Path

from bortune import files, measure
from bortune.sizing import cell_argument

CORNERS = ("tt", "ss", "ff", "sf", "fs")


def tc_curves(cell, vdd, root="."):
    folder = Path(root) / "build" / "signoff" / cell / "spec" / "tc"
    curves = {}
    for corner in CORNERS:
        path = folder / f"{corner}_vdd_{vdd:g}" / "tc.txt"
        temps, vref, *_ = measure.read_table(path, 6)
        curves[corner] = (temps, vref)
    return curves


def figure(cell, vdd=1.8, root="."):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    curves = tc_curves(cell, vdd, root)
    drawing, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for corner, (temps, vref) in curves.items():
        axes.plot(temps, vref * 1e3, label=corner)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("VREF (mV)")
    axes.set_title(f"{cell}, extracted, VDD = {vdd:g} V")
    axes.grid(True, alpha=0.3)
    axes.legend()
    drawing.tight_layout()
    return drawing


def draw(cell, out, vdd=1.8, root="."):
    """Saves the plot to out, through a staging file so that a failed save leaves out whole."""
    import matplotlib.pyplot as plt

    out = Path(out)
    files.check_writable([(out, False)])
    drawing = figure(cell, vdd, root)
    staging = files.staging(f"plot-{cell}")
    try:
        drawing.savefig(staging / out.name, metadata={"Software": None})
    finally:
        plt.close(drawing)
    files.install([(staging / out.name, out)])
    files.remove(staging)


def arguments(parser):
    parser.add_argument("cell", type=cell_argument,
                        help="cell whose tc runs build/signoff/CELL holds")
    parser.add_argument("out", help="PNG file to write")
    parser.add_argument("--vdd", type=float, default=1.8, help="supply of the tc runs (V)")


def run(args):
    draw(args.cell, args.out, args.vdd)
