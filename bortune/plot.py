"""VREF against temperature at every corner and supply, from the tc runs of the last signoff run."""

from pathlib import Path

from bortune import files, measure
from bortune.sizing import cell_argument

CORNERS = ("tt", "ss", "ff", "sf", "fs")
SUPPLIES = (1.62, 1.8, 1.98)


def tc_curves(cell, root="."):
    """(temperatures, VREF in V) of each tc run, by (corner, supply)."""
    folder = Path(root) / "build" / "signoff" / cell / "spec" / "tc"
    curves = {}
    for vdd in SUPPLIES:
        for corner in CORNERS:
            path = folder / f"{corner}_vdd_{vdd:g}" / "tc.txt"
            temps, vref, *_ = measure.read_table(path, 6)
            curves[corner, vdd] = (temps, vref)
    return curves


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def figure(cell, root="."):
    plt = pyplot()
    curves = tc_curves(cell, root)
    low, high = measure.output_window(cell, root)

    drawing, panels = plt.subplots(1, len(SUPPLIES), sharey=True, figsize=(12, 4.6), dpi=100,
                                   layout="constrained")
    for axes, vdd in zip(panels, SUPPLIES):
        for colour, corner in enumerate(CORNERS):
            temps, vref = curves[corner, vdd]
            axes.plot(temps, vref * 1e3, color=f"C{colour}", label=corner)
        axes.axhline(low * 1e3, color="black", linestyle="--", linewidth=1,
                     label=f"output window, {low * 1e3:g} to {high * 1e3:g} mV")
        axes.axhline(high * 1e3, color="black", linestyle="--", linewidth=1,
                     label="_window_high")
        axes.set_title(f"VDD = {vdd:g} V")
        axes.set_xlim(*measure.T_RANGE)
        axes.set_xticks([measure.T_RANGE[0], 0, 40, 80, measure.T_RANGE[1]])
        axes.set_xlabel("temperature (C)")
        axes.grid(True, alpha=0.3)
    panels[0].set_ylabel("VREF (mV)")
    drawing.suptitle(f"{cell}, extracted netlist, VREF against temperature")
    drawing.legend(*panels[0].get_legend_handles_labels(), loc="outside lower center",
                   ncol=len(CORNERS) + 1)
    return drawing


def draw(cell, out, root="."):
    """Saves the plot to out, through a staging file so that a failed save leaves out whole."""
    plt = pyplot()
    out = Path(out)
    files.check_writable([(out, False)])

    # Matplotlib's own defaults, not the user's matplotlibrc, and no Software entry, which would
    # carry matplotlib's version: the PNG of one run comes out the same byte for byte.
    with plt.style.context("default"):
        drawing = figure(cell, root)
        try:
            staging = files.staging(f"plot-{cell}")
            drawing.savefig(staging / out.name, metadata={"Software": None})
        finally:
            plt.close(drawing)
    files.install([(staging / out.name, out)])
    files.remove(staging)


def arguments(parser):
    parser.add_argument("cell", type=cell_argument,
                        help="cell whose tc runs build/signoff/CELL holds")
    parser.add_argument("out", help="PNG file to write")


def run(args):
    draw(args.cell, args.out)
