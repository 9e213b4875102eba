import math

import numpy as np
import pytest

from bortune import measure

TEMPS = np.arange(-40.0, 125.1, 5.0)
VDD = np.round(np.arange(1.62, 1.9801, 0.01), 6)


def write(path, header, rows):
    path.write_text(" ".join(header) + "\n" + "\n".join(" ".join(f"{v:.9e}" for v in row)
                                                      for row in rows) + "\n")
    return path


def test_box_method_on_a_three_point_curve():
    # 498 mV at -40 C, 500 mV at 25 C, 503 mV at 125 C, straight between them; VREF at 27 C
    # lies two fifths of the way to the 30 C point, 500.06 mV
    vref = np.interp(TEMPS, [-40, 25, 125], [0.498, 0.500, 0.503])
    low, high, tc = measure.box_tc(TEMPS, vref)
    hand = (0.503 - 0.498) / (0.50006 * 165) * 1e6
    assert (low, high) == pytest.approx((0.498, 0.503))
    assert tc == pytest.approx(hand, rel=1e-9)
    assert tc == pytest.approx(60.599, rel=1e-4)


def test_box_method_takes_vref_at_27_c_between_sweep_points():
    vref = 0.5 + 1e-4 * (TEMPS - 27)
    _, _, tc = measure.box_tc(TEMPS, vref)
    assert tc == pytest.approx(165e-4 / (0.5 * 165) * 1e6)


def test_box_method_refuses_coarse_or_short_sweeps():
    with pytest.raises(measure.MeasureError, match="steps"):
        measure.box_tc(np.arange(-40.0, 125.1, 5.5), np.ones(31))
    with pytest.raises(measure.MeasureError, match="covers"):
        measure.box_tc(np.arange(-40.0, 120.1, 5.0), np.ones(33))


def test_line_on_a_linear_supply_dependence():
    vref = 0.5 + 0.012 * (VDD - 1.62)
    assert measure.line_sensitivity(VDD, vref) == pytest.approx(12.0, rel=1e-6)
    falling = 0.5 - 0.012 * (VDD - 1.62)
    assert measure.line_sensitivity(VDD, falling) == pytest.approx(12.0, rel=1e-6)


def test_line_just_past_the_limit_reads_past_it():
    vref = 0.5 + 0.01001 * (VDD - 1.62)
    assert measure.line_sensitivity(VDD, vref) > 10


def test_psrr_sign_on_a_known_divider():
    # VREF follows a tenth of VDD: -20 dB of gain is 20 dB of rejection
    frequency = np.logspace(2, 6, 81)
    assert measure.psrr_db(frequency, np.full(81, 0.1)) == pytest.approx(20.0)
    assert measure.psrr_db(frequency, np.full(81, 0.01)) == pytest.approx(40.0)


def ramp_wave(settle_at_us, end_us=1300.0):
    time = np.linspace(0, end_us * 1e-6, 2601)
    vref = np.where(time < settle_at_us * 1e-6, 0.0, 0.5)
    return time, vref


def test_settle_before_ramp_end_is_zero():
    time, vref = ramp_wave(600.0)
    assert measure.settle_time_us(time, vref, 1000.0, 0.5, (0.4, 0.6)) == 0.0


def test_settle_after_ramp_end_counts_from_it():
    time, vref = ramp_wave(1100.0)
    assert measure.settle_time_us(time, vref, 1000.0, 0.5, (0.4, 0.6)) == pytest.approx(100, abs=1)


def test_block_that_never_enters_the_band_fails():
    time = np.linspace(0, 301e-6, 500)
    vref = np.full_like(time, 0.002)
    value = measure.settle_time_us(time, vref, 1.0, 0.5, (0.4, 0.6))
    assert value == measure.NOT_SETTLED_US > 200


def test_dc_value_outside_the_window_fails_even_when_settled():
    time, vref = ramp_wave(10.0)
    vref = vref * 0.05 / 0.5
    assert measure.settle_time_us(time, vref, 1.0, 0.05, (0.4, 0.6)) == measure.NOT_SETTLED_US


def test_block_that_leaves_the_band_at_the_end_fails():
    time, vref = ramp_wave(10.0)
    vref[-1] = 0.3
    assert measure.settle_time_us(time, vref, 1.0, 0.5, (0.4, 0.6)) == measure.NOT_SETTLED_US


def test_band_edge_just_inside_and_just_outside():
    time = np.array([0.0, 1e-6, 2e-6, 3e-6])
    inside = np.array([0.0, 0.0, 0.5 * 0.9501, 0.5 * 0.9501])
    outside = np.array([0.0, 0.0, 0.5 * 0.9499, 0.5 * 0.9499])
    assert measure.settle_time_us(time, inside, 0.0, 0.5, (0.4, 0.6)) < 3
    assert measure.settle_time_us(time, outside, 0.0, 0.5, (0.4, 0.6)) == measure.NOT_SETTLED_US


LOG_FIRST = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"


def test_restart_counting_allows_the_first_point_only():
    first_only = LOG_FIRST + measure.SWEEP_MARK + "\n" + LOG_FIRST
    assert measure.sweep_restarts(first_only) == 0
    later = LOG_FIRST + measure.SWEEP_MARK + "\n" + LOG_FIRST * 2
    assert measure.sweep_restarts(later) == 1


def test_restart_after_a_clean_first_point_is_caught():
    log = measure.SWEEP_MARK + "\nNote: Starting source stepping\n"
    assert measure.sweep_restarts(log) == 1
    assert measure.sweep_restarts(measure.SWEEP_MARK + "\n") == 0


def test_log_without_the_mark_fails():
    with pytest.raises(measure.MeasureError, match="mark"):
        measure.sweep_restarts(LOG_FIRST)


def test_missing_empty_and_garbled_outputs_fail(tmp_path):
    with pytest.raises(measure.MeasureError, match="cannot read"):
        measure.figures("line", tmp_path, (0.4, 0.6))
    (tmp_path / "line.txt").write_text("")
    with pytest.raises(measure.MeasureError, match="no data"):
        measure.figures("line", tmp_path, (0.4, 0.6))
    (tmp_path / "line.txt").write_text("v-sweep v(vref)\n1.62 0.5\n1.63 nan\n")
    with pytest.raises(measure.MeasureError, match="finite"):
        measure.figures("line", tmp_path, (0.4, 0.6))
    (tmp_path / "line.txt").write_text("v-sweep v(vref)\n1.62 0.5\n1.63 0.5 0.1\n")
    with pytest.raises(measure.MeasureError, match="numbers"):
        measure.figures("line", tmp_path, (0.4, 0.6))
    (tmp_path / "line.txt").write_text("v-sweep v(vref)\n1.62 0.5\n1.63 0.5O\n")
    with pytest.raises(measure.MeasureError, match="not a number"):
        measure.figures("line", tmp_path, (0.4, 0.6))


def test_line_figure_from_a_written_file(tmp_path):
    write(tmp_path / "line.txt", ["v-sweep", "v(vref)"],
          [[v, 0.5 + 0.005 * (v - 1.62)] for v in VDD])
    assert measure.figures("line", tmp_path, (0.4, 0.6)) == {
        "line_mv_per_v": pytest.approx(5.0, rel=1e-6)}


def test_unknown_bench_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="unknown"):
        measure.figures("noise", tmp_path, (0.4, 0.6))


def test_window_comes_from_the_locked_limits():
    assert measure.output_window("vref500") == (0.4, 0.6)
    assert measure.output_window("vref300") == pytest.approx((0.24, 0.36))
    with pytest.raises(measure.MeasureError):
        measure.output_window("nokit")


def test_box_method_on_the_mirrored_curve():
    vref = np.interp(TEMPS, [-40, 25, 125], [0.503, 0.500, 0.498])
    low, high, _ = measure.box_tc(TEMPS, vref)
    assert (low, high) == pytest.approx((0.498, 0.503))


def sweep_files(tmp_path, vref, current, log):
    vdd = np.round(np.arange(0.0, 1.9801, 0.01), 6)
    write(tmp_path / "dcsweep.txt", ["v-sweep", "v(vref)", "i(vsup)"],
          [[v, r, c] for v, r, c in zip(vdd, vref(vdd), current(vdd))])
    (tmp_path / "run.log").write_text(log)


@pytest.mark.parametrize("sign", [1, -1])
def test_dcsweep_takes_the_least_inside_the_supply_window(tmp_path, sign):
    # VREF and the current move in either direction across 1.62 to 1.98 V; points below
    # 1.62 V hold smaller values that must not count
    sweep_files(tmp_path,
                lambda v: np.where(v < 1.62, 0.0, 0.49 + sign * 0.01 * (v - 1.8)),
                lambda v: np.where(v < 1.62, 0.0, -(1.0e-6 + sign * 0.2e-6 * (v - 1.8))),
                measure.SWEEP_MARK + "\n")
    values = measure.figures("dcsweep", tmp_path, (0.4, 0.6))
    assert values["vref_min_mv"] == pytest.approx(490 - 1.8, abs=1e-6)
    assert values["idd_min_ua"] == pytest.approx(1.0 - 0.036, abs=1e-9)


def test_dcsweep_with_a_later_restart_fails(tmp_path):
    sweep_files(tmp_path, lambda v: 0.5 + 0 * v, lambda v: -1e-6 + 0 * v,
                measure.SWEEP_MARK + "\n" + LOG_FIRST)
    with pytest.raises(measure.MeasureError, match="restarted 1"):
        measure.figures("dcsweep", tmp_path, (0.4, 0.6))


def startup_files(tmp_path, dc_end, monkeypatch):
    vdd = np.round(np.arange(0.0, dc_end + 1e-9, 0.01), 6)
    write(tmp_path / "startup_dc.txt", ["v-sweep", "v(vref)"], [[v, 0.5] for v in vdd])
    time, vref = ramp_wave(100.0, end_us=301.0)
    write(tmp_path / "startup_tran.txt", ["time", "v(vref)"], list(zip(time, vref)))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_RAMP_US", "1")


def test_startup_figures_from_written_files(tmp_path, monkeypatch):
    startup_files(tmp_path, 1.8, monkeypatch)
    values = measure.figures("startup", tmp_path, (0.4, 0.6))
    assert values["settle_us"] == pytest.approx(99, abs=1)
    assert values["vref_dc_mv"] == pytest.approx(500)


def test_startup_with_a_dc_sweep_that_stops_short_fails(tmp_path, monkeypatch):
    startup_files(tmp_path, 1.62, monkeypatch)
    with pytest.raises(measure.MeasureError, match="covers"):
        measure.figures("startup", tmp_path, (0.4, 0.6))
