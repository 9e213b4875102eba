"""VREF against temperature at every corner, from the tc runs of the last signoff run."""

import sys
from pathlib import Path

from bortune import measure

CORNERS = ("tt", "ss", "ff", "sf", "fs")


def tc_curves(cell, vdd, root="."):
    folder = Path(root) / "build" / "signoff" / cell / "spec" / "tc"
    curves = {}
    for corner in CORNERS:
        path = folder / f"{corner}_vdd_{vdd:g}" / "tc.txt"
        temps, vref, *_ = measure.read_table(path, 6)
        curves[corner] = (temps, vref)
    return curves


def draw(cell, out, vdd=1.8, root="."):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    curves = tc_curves(cell, vdd, root)
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for corner, (temps, vref) in curves.items():
        axes.plot(temps, vref * 1e3, label=corner)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("VREF (mV)")
    axes.set_title(f"{cell}, extracted, VDD = {vdd:g} V")
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(out, metadata={"Software": None})
    plt.close(figure)


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m bortune plot CELL OUT.png", file=sys.stderr)
        return 2
    try:
        draw(argv[0], argv[1])
    except measure.MeasureError as error:
        print(f"bortune plot: {error}", file=sys.stderr)
        return 1
    return 0
