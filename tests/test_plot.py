import shutil

import numpy as np
import pytest

from bortune import measure, plot
from conftest import ROOT, bortune, copy_tree, one_line

RUNS = [(corner, vdd) for vdd in plot.SUPPLIES for corner in plot.CORNERS]
TEMPS = np.arange(-40.0, 125.1, 5.0)


def vref_of(corner, vdd, temp):
    """VREF of a made-up run: 500 mV, 1 mV more a corner, 0.1 mV a supply, 10 uV/C."""
    return 0.5 + 1e-3 * plot.CORNERS.index(corner) + 1e-4 * plot.SUPPLIES.index(vdd) + 1e-5 * temp


def tc_runs(root, cell="vref500", runs=RUNS):
    for corner, vdd in runs:
        folder = root / "build" / "signoff" / cell / "spec" / "tc" / f"{corner}_vdd_{vdd:g}"
        folder.mkdir(parents=True)
        rows = [[t, vref_of(corner, vdd, t), -1e-6, vdd, 0.5, 0.6] for t in TEMPS]
        (folder / "tc.txt").write_text("temp v(vref) i(vsup) v(g) v(s) vth\n" + "\n".join(
            " ".join(str(v) for v in row) for row in rows) + "\n")


def locked_limits(root):
    (root / "signoff").mkdir(parents=True, exist_ok=True)
    for path in (ROOT / "signoff").glob("*.limits.toml"):
        shutil.copy(path, root / "signoff" / path.name)


def corner_lines(axes):
    return [line for line in axes.get_lines() if line.get_label() in plot.CORNERS]


def window_lines(axes):
    return [line for line in axes.get_lines() if line.get_label() not in plot.CORNERS]


# reading the runs

def test_plot_reads_the_fifteen_runs(tmp_path):
    tc_runs(tmp_path)
    curves = plot.tc_curves("vref500", tmp_path)
    assert sorted(curves) == sorted(RUNS)
    for (corner, vdd), (temps, vref) in curves.items():
        assert list(temps) == list(TEMPS)
        assert vref == pytest.approx(vref_of(corner, vdd, TEMPS))


def test_plot_without_runs_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="cannot read"):
        plot.tc_curves("vref500", tmp_path)


@pytest.mark.parametrize("missing", RUNS, ids=[f"{c}_{v:g}" for c, v in RUNS])
def test_plot_with_a_run_missing_fails(tmp_path, missing):
    tc_runs(tmp_path, runs=[run for run in RUNS if run != missing])
    corner, vdd = missing
    with pytest.raises(measure.MeasureError, match=f"{corner}_vdd_{vdd:g}/tc.txt"):
        plot.tc_curves("vref500", tmp_path)


# the drawing

def test_plot_draws_each_supply_in_its_own_panel(tmp_path):
    tc_runs(tmp_path)
    locked_limits(tmp_path)
    drawing = plot.figure("vref500", root=tmp_path)
    panels = drawing.axes
    assert [axes.get_title() for axes in panels] == ["VDD = 1.62 V", "VDD = 1.8 V", "VDD = 1.98 V"]
    for axes, vdd in zip(panels, plot.SUPPLIES):
        lines = corner_lines(axes)
        assert [line.get_label() for line in lines] == list(plot.CORNERS)
        for corner, line in zip(plot.CORNERS, lines):
            temps, vref_mv = line.get_data()
            assert list(temps) == list(TEMPS)
            assert vref_mv == pytest.approx(vref_of(corner, vdd, TEMPS) * 1e3)
        assert axes.get_xlabel() == "temperature (C)"
    assert panels[0].get_ylabel() == "VREF (mV)"
    assert panels[0].get_shared_y_axes().joined(panels[0], panels[2])


@pytest.mark.parametrize("cell, window_mv", [("vref500", (400, 600)), ("vref300", (240, 360))])
def test_plot_draws_the_window_of_the_cells_limits(tmp_path, cell, window_mv):
    tc_runs(tmp_path, cell)
    locked_limits(tmp_path)
    drawing = plot.figure(cell, root=tmp_path)
    for axes in drawing.axes:
        levels = sorted(line.get_ydata()[0] for line in window_lines(axes))
        assert levels == pytest.approx(window_mv)
        for line in window_lines(axes):
            assert len(set(line.get_ydata())) == 1
    low, high = window_mv
    labels = [text.get_text() for text in drawing.legends[0].get_texts()]
    assert labels == [*plot.CORNERS, f"output window, {low} to {high} mV"]


def test_plot_without_limits_fails(tmp_path):
    tc_runs(tmp_path)
    with pytest.raises(measure.MeasureError, match="cannot read the limits"):
        plot.figure("vref500", root=tmp_path)


# the command

def test_plot_command_writes_the_same_png_twice(tmp_path):
    tree = copy_tree(tmp_path / "tree", ("bortune", "designs", "signoff"))
    tc_runs(tree)
    drawn = []
    for name in ("first.png", "second.png"):
        result = bortune(tree, "plot", "vref500", name)
        assert result.returncode == 0, result.stderr
        drawn.append((tree / name).read_bytes())
    assert drawn[0][:8] == b"\x89PNG\r\n\x1a\n"
    assert drawn[0] == drawn[1]
    assert b"Software" not in drawn[0]


def test_plot_command_with_a_run_missing_fails_in_one_line(tmp_path):
    tree = copy_tree(tmp_path / "tree", ("bortune", "designs", "signoff"))
    tc_runs(tree, runs=RUNS[:-1])
    line = one_line(bortune(tree, "plot", "vref500", "tc.png"))
    assert line.startswith("bortune plot: cannot read") and "fs_vdd_1.98" in line
    assert not (tree / "tc.png").exists()
