import numpy as np
import pytest

from bortune import measure, plot
from conftest import bortune, copy_tree


def tc_runs(root, corners=plot.CORNERS):
    """tc.txt of each corner at 1.8 V, VREF rising by 10 uV/C plus 1 mV a corner."""
    temps = np.arange(-40.0, 125.1, 5.0)
    for index, corner in enumerate(corners):
        folder = root / "build" / "signoff" / "vref500" / "spec" / "tc" / f"{corner}_vdd_1.8"
        folder.mkdir(parents=True)
        rows = [[t, 0.5 + 1e-3 * index + 1e-5 * t, -1e-6, 1.8, 0.5, 0.6] for t in temps]
        (folder / "tc.txt").write_text("temp v(vref) i(vsup) v(g) v(s) vth\n" + "\n".join(
            " ".join(str(v) for v in row) for row in rows) + "\n")


def test_plot_without_runs_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="cannot read"):
        plot.tc_curves("vref500", 1.8, tmp_path)


def test_plot_with_a_corner_missing_fails(tmp_path):
    tc_runs(tmp_path, plot.CORNERS[:4])
    with pytest.raises(measure.MeasureError, match="fs_vdd_1.8"):
        plot.tc_curves("vref500", 1.8, tmp_path)


def test_plot_draws_the_five_corners_with_labelled_axes(tmp_path):
    tc_runs(tmp_path)
    drawing = plot.figure("vref500", root=tmp_path)
    axes = drawing.axes[0]
    lines = axes.get_lines()
    assert [line.get_label() for line in lines] == list(plot.CORNERS)
    for index, line in enumerate(lines):
        temps, vref_mv = line.get_data()
        assert temps[0] == -40 and temps[-1] == 125
        assert vref_mv[0] == pytest.approx(500 + index - 0.4)
    assert axes.get_xlabel() == "temperature (C)"
    assert axes.get_ylabel() == "VREF (mV)"
    assert [text.get_text() for text in axes.get_legend().get_texts()] == list(plot.CORNERS)


def test_plot_command_writes_a_png(tmp_path):
    tree = copy_tree(tmp_path / "tree")
    tc_runs(tree)
    result = bortune(tree, "plot", "vref500", "tc.png")
    assert result.returncode == 0, result.stderr
    assert (tree / "tc.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
