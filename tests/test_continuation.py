from pathlib import Path

import numpy as np
import pytest

from bortune import continuation, plot, measure
from bortune.kit import Kit

ROOT = Path(__file__).parent.parent


def test_rows_and_temperatures_come_from_the_locked_limits():
    corners, rows, temps = continuation.limits("vref500", ROOT)
    assert [c["name"] for c in corners] == ["tt", "ss", "ff", "sf", "fs"]
    assert rows["dc_start_current"]["min"] == 0.1 and rows["dc_start_vref"]["min"] == 400
    assert temps == [-40, 27, 125]


def test_deck_gets_models_temperature_supply_and_netlist(tmp_path):
    bench = tmp_path / "dcsweep.sp"
    bench.write_text("title line\nXdut VDD 0 VREF vref500\n.end\n")
    corner = {"name": "ss", "process": "ss", "vdd": 1.62}
    text = continuation.deck_text(bench, Kit(), corner, -40, "/x/vref500.spice").splitlines()
    assert text[0] == "title line"
    assert text[1].endswith("sky130.lib.spice ss")
    assert text[2:5] == [".temp -40", ".param vdd=1.62", ".include /x/vref500.spice"]
    assert text[5] == "Xdut VDD 0 VREF vref500"


def test_missing_netlist_fails(tmp_path):
    (tmp_path / "signoff").mkdir()
    with pytest.raises(continuation.ContinuationError, match="missing"):
        continuation.check("vref500", tmp_path)


def test_pending_keys_skip_comments_and_blank_lines(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "pending").write_text(
        "# a comment\n\ncontinuation:vref500:dc_start_vref  reason words\n")
    assert continuation.pending_keys(tmp_path) == {"continuation:vref500:dc_start_vref"}


def test_plot_without_runs_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="cannot read"):
        plot.tc_curves("vref500", 1.8, tmp_path)


def test_plot_draws_the_five_corners(tmp_path):
    temps = np.arange(-40.0, 125.1, 5.0)
    for corner in plot.CORNERS:
        folder = tmp_path / "build" / "signoff" / "vref500" / "spec" / "tc" / f"{corner}_vdd_1.8"
        folder.mkdir(parents=True)
        rows = [[t, 0.5 + 1e-5 * t, -1e-6, 1.8, 0.5, 0.6] for t in temps]
        (folder / "tc.txt").write_text("temp v(vref) i(vsup) v(g) v(s) vth\n" + "\n".join(
            " ".join(str(v) for v in row) for row in rows) + "\n")
    out = tmp_path / "tc.png"
    plot.draw("vref500", out, root=tmp_path)
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
