import argparse
import json
import math
import warnings

import numpy as np
import pytest

from bortune import measure
from conftest import ROOT, bortune, copy_tree, one_line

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
    # one part in a thousand of the 5 % band either side of its edge
    time = np.array([0.0, 1e-6, 2e-6, 3e-6])
    inside = np.array([0.0, 0.0, 0.5 * 0.95005, 0.5 * 0.95005])
    outside = np.array([0.0, 0.0, 0.5 * 0.94995, 0.5 * 0.94995])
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


def sweep_files(tmp_path, vref, current, log, start=0.0):
    vdd = np.round(np.arange(0.0, 1.9801, 0.01), 6)
    vdd[0] = start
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


LEAST = 0.1e-6


def startup_files(tmp_path, monkeypatch, vref_dc=0.5, current=-1e-6, vref_end=0.5):
    # ngspice writes one vector of an op plot ahead of those the deck names
    write(tmp_path / "startup_op.txt", ["xdut.e", "v(VREF)", "i(VSUP)"],
          [[1.5, vref_dc, current]])
    time, vref = ramp_wave(100.0, end_us=301.0)
    vref = vref * vref_end / 0.5
    write(tmp_path / "startup_tran.txt", ["time", "v(vref)"], list(zip(time, vref)))
    (tmp_path / "run.log").write_text(LOG_FIRST)
    monkeypatch.setenv("SIGNOFF_RAMP_US", "1")


def startup(tmp_path, window=(0.4, 0.6)):
    return measure.figures("startup", tmp_path, window, least_current=LEAST)


def test_startup_figures_from_written_files(tmp_path, monkeypatch):
    startup_files(tmp_path, monkeypatch)
    values = startup(tmp_path)
    assert values["settle_us"] == pytest.approx(99, abs=1)
    assert values["vref_dc_mv"] == pytest.approx(500)
    assert values["idd_dc_ua"] == pytest.approx(1.0)
    assert values["vref_end_mv"] == pytest.approx(500)
    assert values["op_fallback"] == 0


def test_startup_never_takes_a_dead_state_for_the_working_point(tmp_path, monkeypatch):
    # a state inside the window at leakage-level current, where the transient also ends: its
    # settle time would be 99 us if it were taken for the working point
    startup_files(tmp_path, monkeypatch, current=-2e-12)
    assert startup(tmp_path)["settle_us"] == measure.NOT_SETTLED_US


def test_startup_reference_from_the_transient_fallback_is_no_working_point(tmp_path,
                                                                          monkeypatch):
    startup_files(tmp_path, monkeypatch)
    (tmp_path / "run.log").write_text(LOG_FIRST + "Note: Transient op started\n"
                                      "Note: Transient op finished successfully\n")
    values = startup(tmp_path)
    assert values["settle_us"] == measure.NOT_SETTLED_US and values["op_fallback"] == 1
    (tmp_path / "run.log").unlink()
    with pytest.raises(measure.MeasureError, match="cannot read"):
        startup(tmp_path)


def test_startup_current_just_either_side_of_the_least_working_current(tmp_path, monkeypatch):
    startup_files(tmp_path, monkeypatch, current=-0.9999e-7)
    assert startup(tmp_path)["settle_us"] == measure.NOT_SETTLED_US
    startup_files(tmp_path, monkeypatch, current=-1.0001e-7)
    assert startup(tmp_path)["settle_us"] == pytest.approx(99, abs=1)


def test_startup_current_into_vdd_is_no_working_point(tmp_path, monkeypatch):
    # the current's sense: i(VSUP) is negative where the block draws from VDD
    startup_files(tmp_path, monkeypatch, current=1e-6)
    assert startup(tmp_path)["settle_us"] == measure.NOT_SETTLED_US


@pytest.mark.parametrize("vref_dc, inside", [(0.39996, False), (0.40004, True),
                                             (0.59996, True), (0.60004, False)])
def test_startup_reference_just_either_side_of_the_window(tmp_path, monkeypatch, vref_dc, inside):
    startup_files(tmp_path, monkeypatch, vref_dc=vref_dc, vref_end=vref_dc)
    settle = startup(tmp_path)["settle_us"]
    assert (settle < 200) == inside


def test_startup_reference_of_more_than_one_point_or_without_its_vectors_fails(tmp_path,
                                                                              monkeypatch):
    startup_files(tmp_path, monkeypatch)
    write(tmp_path / "startup_op.txt", ["xdut.e", "v(VREF)", "i(VSUP)"],
          [[1.5, 0.5, -1e-6], [1.5, 0.5, -1e-6]])
    with pytest.raises(measure.MeasureError, match="one operating point"):
        startup(tmp_path)
    write(tmp_path / "startup_op.txt", ["xdut.e", "v(VREF)"], [[1.5, 0.5]])
    with pytest.raises(measure.MeasureError, match=r"no vector i\(VSUP\)"):
        startup(tmp_path)
    (tmp_path / "startup_op.txt").unlink()
    with pytest.raises(measure.MeasureError, match="cannot read"):
        startup(tmp_path)


def test_startup_without_the_least_working_current_fails(tmp_path, monkeypatch):
    startup_files(tmp_path, monkeypatch)
    with pytest.raises(measure.MeasureError, match="least working current"):
        measure.figures("startup", tmp_path, (0.4, 0.6))


def test_least_working_current_comes_from_the_locked_limits():
    assert measure.least_working_current("vref500") == pytest.approx(0.1e-6)
    assert measure.least_working_current("vref300") == pytest.approx(0.1e-6)
    with pytest.raises(measure.MeasureError):
        measure.least_working_current("nokit")


def test_dcsweep_starting_just_above_zero_fails(tmp_path):
    # a thousandth of a step late
    sweep_files(tmp_path, lambda v: 0.5 + 0 * v, lambda v: -1e-6 + 0 * v,
                measure.SWEEP_MARK + "\n", start=1e-5)
    with pytest.raises(measure.MeasureError, match="covers"):
        measure.figures("dcsweep", tmp_path, (0.4, 0.6))


def test_startup_transient_must_outlast_the_ramp(tmp_path, monkeypatch):
    # the transient ends at 301 us
    startup_files(tmp_path, monkeypatch)
    monkeypatch.setenv("SIGNOFF_RAMP_US", "301.301")
    with pytest.raises(measure.MeasureError, match="ends before the ramp"):
        startup(tmp_path)
    monkeypatch.setenv("SIGNOFF_RAMP_US", "300.699")
    assert startup(tmp_path)["settle_us"] == 0.0


def test_startup_without_a_numeric_ramp_fails(tmp_path, monkeypatch):
    startup_files(tmp_path, monkeypatch)
    monkeypatch.delenv("SIGNOFF_RAMP_US")
    with pytest.raises(measure.MeasureError, match="SIGNOFF_RAMP_US is not set"):
        startup(tmp_path)
    monkeypatch.setenv("SIGNOFF_RAMP_US", "1us")
    with pytest.raises(measure.MeasureError, match="SIGNOFF_RAMP_US is not a number"):
        startup(tmp_path)


def test_run_without_signoff_dir_fails(monkeypatch):
    arguments = argparse.Namespace(bench="line", cell="vref500")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(measure.MeasureError, match="SIGNOFF_DIR is not set"):
        measure.run(arguments)
    monkeypatch.setenv("SIGNOFF_DIR", "")
    with pytest.raises(measure.MeasureError, match="SIGNOFF_DIR is not set"):
        measure.run(arguments)


def tc_file(tmp_path, sign):
    # overdrive = gate - source - vth = 0.2 V + sign * 1 mV/C * T
    vref = 0.5 + sign * 1e-5 * (TEMPS - 27)
    current = -(10e-6 + sign * 1e-8 * (TEMPS - 27))
    gate = 0.9 + sign * 1e-3 * TEMPS
    source, vth = np.full_like(TEMPS, 0.3), np.full_like(TEMPS, 0.4)
    write(tmp_path / "tc.txt",
          ["temp-sweep", "v(vref)", "i(vsup)", "v(top_gate)", "v(top_source)", "vth"],
          np.column_stack([TEMPS, vref, current, gate, source, vth]))


@pytest.mark.parametrize("sign", [1, -1])
def test_tc_figures_take_the_right_end_and_extreme_in_either_order(tmp_path, sign):
    tc_file(tmp_path, sign)
    values = measure.figures("tc", tmp_path, (0.4, 0.6))
    above, below = (98, 67) if sign == 1 else (67, 98)
    assert values["vref_min_mv"] == pytest.approx(500 - 0.01 * below, abs=1e-6)
    assert values["vref_max_mv"] == pytest.approx(500 + 0.01 * above, abs=1e-6)
    assert values["idd_max_ua"] == pytest.approx(10 + 0.01 * above, abs=1e-6)
    assert values["rref_top_overdrive_cold_v"] == pytest.approx(0.2 - sign * 0.040, abs=1e-9)
    assert values["rref_top_overdrive_hot_v"] == pytest.approx(0.2 + sign * 0.125, abs=1e-9)


def shifted(grid, index, value):
    grid = grid.copy()
    grid[index] = value
    return grid


# each sweep sits a thousandth of a step past one limit, far beyond the code's 1e-9 tolerance
@pytest.mark.parametrize("temps", [shifted(TEMPS, 0, -39.995), shifted(TEMPS, -1, 124.995),
                                   shifted(TEMPS, 1, -34.995)], ids=["start", "end", "step"])
def test_temperature_sweep_just_past_a_limit_fails(temps):
    with pytest.raises(measure.MeasureError, match="temperature sweep"):
        measure.box_tc(temps, np.full(len(temps), 0.5))


@pytest.mark.parametrize("temps", [np.append(-40.005, TEMPS), np.append(TEMPS, 125.005), TEMPS],
                         ids=["start", "end", "step"])
def test_temperature_sweep_just_inside_its_limits_passes(temps):
    assert measure.box_tc(temps, np.full(len(temps), 0.5)) == (0.5, 0.5, 0.0)


@pytest.mark.parametrize("vdd", [shifted(VDD, 0, 1.62001), shifted(VDD, -1, 1.97999),
                                 shifted(VDD, 1, 1.63001)], ids=["start", "end", "step"])
def test_supply_sweep_just_past_a_limit_fails(vdd):
    with pytest.raises(measure.MeasureError, match="supply sweep"):
        measure.line_sensitivity(vdd, np.full(len(vdd), 0.5))


@pytest.mark.parametrize("vdd", [np.append(1.61999, VDD), np.append(VDD, 1.98001), VDD],
                         ids=["start", "end", "step"])
def test_supply_sweep_just_inside_its_limits_passes(vdd):
    assert measure.line_sensitivity(vdd, np.full(len(vdd), 0.5)) == 0.0


def test_box_method_refuses_vref_at_27_c_that_is_not_positive():
    for level in (0.0, -0.5):
        with pytest.raises(measure.MeasureError, match="27 C"):
            measure.box_tc(TEMPS, np.full(len(TEMPS), level))


def test_supply_window_without_a_point_inside_fails():
    with pytest.raises(measure.MeasureError, match="no point"):
        measure.supply_window([1.0, 1.6198, 1.9802], [1.0, 2.0, 3.0])
    window = measure.supply_window([1.6198, 1.6202, 1.9798, 1.9802], [1.0, 2.0, 3.0, 4.0])
    assert list(window) == [2.0, 3.0]


@pytest.mark.parametrize("sign", [1, -1])
def test_settle_time_interpolates_between_samples(sign):
    # 60 mV off at 10 us, on the DC value at 20 us: the 25 mV band edge lies 7/12 of the way
    time = np.array([0.0, 10e-6, 20e-6])
    vref = 0.5 + sign * np.array([0.2, 0.06, 0.0])
    hand = 10 + 10 * 0.035 / 0.060 - 1.0
    assert measure.settle_time_us(time, vref, 1.0, 0.5, (0.4, 0.6)) == pytest.approx(hand, rel=1e-9)


@pytest.mark.parametrize("frequency", [[100.0, 1e3, 9990.0], [10010.0, 1e5, 1e6]],
                         ids=["short", "late"])
def test_psrr_run_that_misses_10_khz_fails(frequency):
    with pytest.raises(measure.MeasureError, match="10 kHz"):
        measure.psrr_db(frequency, np.full(3, 0.1))


@pytest.mark.parametrize("frequency", [[100.0, 1e4], [1e4, 1e5], [100.0, 10010.0]])
def test_psrr_run_that_just_reaches_10_khz_passes(frequency):
    assert measure.psrr_db(frequency, np.full(2, 0.1)) == pytest.approx(20.0)


@pytest.mark.parametrize("frequency", [[0.0, 1e3, 1e5], [1e3, 1e3, 1e5], [1e3, 1e5, 1e4]],
                         ids=["zero", "repeated", "falling"])
def test_psrr_frequencies_must_be_positive_and_rising(frequency):
    with pytest.raises(measure.MeasureError, match="positive and rising"):
        measure.psrr_db(frequency, np.full(3, 0.1))


@pytest.mark.parametrize("magnitude", [[0.1, 0.1, 0.0], [-0.1, 0.1, 0.1]], ids=["zero", "negative"])
def test_psrr_magnitude_must_be_positive_everywhere(magnitude):
    with pytest.raises(measure.MeasureError, match="magnitude is not positive"):
        measure.psrr_db([1e3, 2e4, 1e5], magnitude)


def test_header_with_the_wrong_number_of_names_fails(tmp_path):
    rows = [[v, 0.5] for v in VDD]
    for header in (["v-sweep"], ["v-sweep", "v(vref)", "i(vsup)"]):
        write(tmp_path / "line.txt", header, rows)
        with pytest.raises(measure.MeasureError, match="expected 2 columns, found"):
            measure.figures("line", tmp_path, (0.4, 0.6))


def test_psrr_with_negative_magnitudes_prints_no_figure(tmp_path):
    frequency = np.logspace(2, 6, 41)
    write(tmp_path / "psrr.txt", ["frequency", "vm(vref)"],
          np.column_stack([frequency, np.full(41, -0.01)]))
    result = bortune(ROOT, "measure", "psrr", "vref500", env={"SIGNOFF_DIR": str(tmp_path)})
    assert "not positive" in one_line(result)
    assert result.stdout == ""


def test_a_figure_that_is_not_finite_is_never_printed(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(measure, "figures", lambda bench, folder, window, *rest:
                        {"line_mv_per_v": 5.0, "psrr_10k_db": math.nan})
    with pytest.raises(measure.MeasureError, match="psrr_10k_db is not a finite number"):
        measure.run(argparse.Namespace(bench="psrr", cell="vref500"))
    assert capsys.readouterr().out == ""


# the stability bench: a supply step at 100 us, a 400 us run
STEP = measure.STEP_AT_US * 1e-6
RING = 2 * math.pi * 150e3


def settling(after):
    return 1 - np.exp(-after / 5e-6)


def ringing(overshoot):
    # a second-order step response whose first peak, at pi / RING, overshoots by this fraction
    decay = RING * math.log(1 / overshoot) / math.pi
    return lambda after: 1 - np.exp(-decay * after) * (np.cos(RING * after)
                                                         + decay / RING * np.sin(RING * after))


def step_run(response, change=0.02, g_swing=0.0, vref_swing=0.0):
    """time, G and VREF of a run whose G moves by change after the step, with swings (V) on G
    and VREF over the last 50 us; the grid holds the first peak of a ringing response."""
    time = np.union1d(np.linspace(0, 400e-6, 8001), [STEP + math.pi / RING])
    g = 1.2 + change * response(np.clip(time - STEP, 0, None))
    vref = 0.45 + 0.1 * (g - 1.2)
    tail = time >= time[-1] - 50e-6
    alternating = np.where(np.arange(tail.sum()) % 2, 0.5, -0.5)
    g[tail] += g_swing * alternating
    vref[tail] += vref_swing * alternating
    return time, g, vref


def test_clean_damped_response_passes():
    overshoot, swing = measure.step_response(*step_run(settling))
    assert overshoot == pytest.approx(0.0, abs=1e-9) and swing == pytest.approx(0.0, abs=1e-9)


# a thousandth of the limit either side of it
@pytest.mark.parametrize("fraction", [0.1001, 0.0999], ids=["over", "under"])
def test_ringing_overshoot_near_the_limit(fraction):
    overshoot, _ = measure.step_response(*step_run(ringing(fraction)))
    assert overshoot == pytest.approx(fraction * 100, rel=1e-9)


@pytest.mark.parametrize("g_swing, vref_swing", [(1.5015, 1.2), (1.2, 1.5015), (1.4985, 1.2),
                                                 (1.2, 1.4985)],
                         ids=["g_over", "vref_over", "g_under", "vref_under"])
def test_tail_swing_takes_the_larger_of_g_and_vref(g_swing, vref_swing):
    run = step_run(settling, g_swing=g_swing * 1e-6, vref_swing=vref_swing * 1e-6)
    _, swing = measure.step_response(*run)
    assert swing == pytest.approx(max(g_swing, vref_swing), rel=1e-6)


def test_tail_swing_reaches_fifty_microseconds_back():
    # one G sample 3 uV high, 40 us before the end: inside the tail, though not its last 25 us
    time, g, vref = step_run(settling)
    g[np.searchsorted(time, time[-1] - 40e-6)] += 3e-6
    _, swing = measure.step_response(time, g, vref)
    assert swing == pytest.approx(3.0, rel=1e-6)


def test_final_value_is_the_mean_of_the_last_ten_microseconds():
    # G sits 0.2 mV high from 18 to 12 us before the end and then back on its value: that
    # bump is 1 % of the 20 mV change past the final value, as long as the mean leaves it out
    time, g, vref = step_run(settling)
    g[(time >= time[-1] - 18e-6) & (time <= time[-1] - 12e-6)] += 0.2e-3
    overshoot, _ = measure.step_response(time, g, vref)
    assert overshoot == pytest.approx(1.0, rel=1e-6)


def test_downward_step_counts_its_overshoot_downward():
    overshoot, _ = measure.step_response(*step_run(ringing(0.05), change=-0.02))
    assert overshoot == pytest.approx(5.0, rel=1e-9)
    assert measure.step_response(*step_run(settling, change=-0.02))[0] == \
        pytest.approx(0.0, abs=1e-9)


def test_response_under_a_millivolt_cannot_be_judged():
    with pytest.raises(measure.MeasureError, match="0.999 mV .* under the 1 mV"):
        measure.step_response(*step_run(ringing(0.05), change=0.999e-3))
    assert measure.step_response(*step_run(ringing(0.05), change=-1.001e-3))[0] == \
        pytest.approx(5.0, rel=1e-9)


def test_stability_run_that_is_short_or_coarse_fails():
    run = np.array(step_run(settling))
    with pytest.raises(measure.MeasureError, match="covers 0 to 399.95 us"):
        measure.step_response(*run[:, :-1])
    # the grid's points lie 50 ns apart: one left out makes a 100 ns gap, two a 150 ns one
    late = np.searchsorted(run[0], 300e-6)
    measure.step_response(*np.delete(run, [late], axis=1))
    with pytest.raises(measure.MeasureError, match="150 ns apart after the step, more than 100"):
        measure.step_response(*np.delete(run, [late, late + 1], axis=1))


def test_stability_figures_from_the_written_file(tmp_path):
    write(tmp_path / "stability.txt", ["time", "v(xdut.g)", "v(vref)"],
          np.column_stack(step_run(ringing(0.05))))
    values = measure.figures("stability", tmp_path, (0.4, 0.6))
    assert values["overshoot_pct"] == pytest.approx(5.0, rel=1e-6)
    assert values["tail_swing_uv"] == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("text, message", [
    (None, "cannot read"),
    ("time v(xdut.g) v(vref)\n0 1.2 0.45\n1e-6 1.2 0.45O\n", "not a number"),
    ("time v(xdut.g)\n0 1.2\n", "expected 3 columns, found 2")],
    ids=["missing", "garbled", "short"])
def test_stability_without_a_readable_file_fails_in_one_line(tmp_path, text, message):
    if text is not None:
        (tmp_path / "stability.txt").write_text(text)
    result = bortune(ROOT, "measure", "stability", "vref500", env={"SIGNOFF_DIR": str(tmp_path)})
    assert message in one_line(result)
    assert result.stdout == ""


@pytest.mark.parametrize("times_us, message", [
    ((0, 400), "holds 1 point from the step at 100 us on, too few"),
    ((0, 100, 400), "3e+05 ns apart after the step")], ids=["one_after", "two_after"])
def test_stability_run_with_too_few_points_after_the_step_fails_in_one_line(tmp_path, times_us,
                                                                            message):
    write(tmp_path / "stability.txt", ["time", "v(xdut.g)", "v(vref)"],
          [[t * 1e-6, 1.2, 0.45] for t in times_us])
    result = bortune(ROOT, "measure", "stability", "vref500", env={"SIGNOFF_DIR": str(tmp_path)})
    assert message in one_line(result)
    assert result.stdout == ""


# the op bench: vds and vdsat of each device's copy, from one operating point
OP_CASE = ROOT / "tests" / "cases" / "measure" / "op.txt"


def test_op_margins_print_from_an_ngspice_file(tmp_path):
    # ngspice wrote this file in signoff's op run at tt, -40 C, 1.62 V; a node voltage stands
    # ahead of the vectors that the deck named
    (tmp_path / "op.txt").write_text(OP_CASE.read_text())
    result = bortune(ROOT, "measure", "op", "vref500", env={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    printed = {name: float(value) for name, value in
               (line.split(" = ") for line in result.stdout.splitlines())}
    hand = {"m1_margin_mv": 134.99148172 - 41.281150597, "m2_margin_mv": 469.55758964 - 32.572147137,
            "m5_margin_mv": 97.364188039 - 35.438690309, "m5c_margin_mv": 335.07123185 - 34.704073882,
            "m6_margin_mv": 110.93477592 - 35.438757613, "m6c_margin_mv": 198.86849618 - 34.644615296,
            "m2c_drop_mv": 70.895542441}
    assert printed == pytest.approx(hand, abs=1e-3)


def op_point(**values):
    point = dict.fromkeys(measure.headroom_vectors(), 0.0)
    point.update(values)
    return point


def test_op_margins_keep_their_signs_for_either_polarity():
    # ngspice gives a conducting pMOS's vds and vdsat positive, as an nMOS's (see OP_CASE)
    values = measure.headroom(op_point(m6_vds=0.30, m6_vdsat=0.10, m1_vds=0.05, m1_vdsat=0.10,
                                       m2c_vds=0.02))
    assert values["m6_margin_mv"] == pytest.approx(200.0)
    assert values["m1_margin_mv"] == pytest.approx(-50.0)
    assert values["m2c_drop_mv"] == pytest.approx(20.0)


def test_a_negative_m2c_drop_reads_negative():
    # M2C's drop is its row's figure, so a block that reverses it must show it, not its size
    assert measure.headroom(op_point(m2c_vds=-0.003))["m2c_drop_mv"] == pytest.approx(-3.0)


# every vdsat, and the vds of every device but M2C, whose drop keeps its sign
@pytest.mark.parametrize("name", [name for name in measure.headroom_vectors()
                                  if name != "m2c_vds"])
def test_op_refuses_a_sign_that_no_state_of_the_block_gives(name):
    measure.headroom(op_point(**{name: 0.0}))
    with pytest.raises(measure.MeasureError, match=f"{name} is -1e-06 V"):
        measure.headroom(op_point(**{name: -1e-6}))


def test_op_file_with_a_reversed_pmos_fails_in_one_line(tmp_path):
    # the ngspice case with M6's vds given the other sign, as a pMOS's drain above its source
    names, table = measure.read_columns(OP_CASE)
    table[names.index("m6_vds"), 0] *= -1
    write(tmp_path / "op.txt", names, [table[:, 0]])
    result = bortune(ROOT, "measure", "op", "vref500", env={"SIGNOFF_DIR": str(tmp_path)})
    line = one_line(result)
    assert "op.txt: m6_vds is -0.110935 V" in line and "M6 can never pass its source" in line
    assert result.stdout == ""


def test_op_file_without_a_copy_vector_fails(tmp_path):
    names, table = measure.read_columns(OP_CASE)
    keep = [index for index, name in enumerate(names) if name != "m6c_vdsat"]
    write(tmp_path / "op.txt", [names[index] for index in keep], [table[keep, 0]])
    with pytest.raises(measure.MeasureError, match="holds no vector m6c_vdsat"):
        measure.figures("op", tmp_path, (0.4, 0.6))
    # ngspice writes no file at all when a vector of wrdata is missing
    (tmp_path / "op.txt").unlink()
    with pytest.raises(measure.MeasureError, match="cannot read"):
        measure.figures("op", tmp_path, (0.4, 0.6))


# prediction figures of the tc bench's post step

def predictions(vref_mv, idd_ua, tc_ppm, corner="tt", supply="1.8"):
    return {"temps": list(TEMPS), "corners": {corner: {"supplies": {supply: {
        "vref_mv": list(vref_mv), "idd_ua": list(idd_ua), "tc_ppm": tc_ppm}}}}}


def simulated():
    vref = 0.5 + 2e-6 * (TEMPS - 27.0) ** 2 / 10
    idd = 1e-6 * (1.0 - 0.002 * (TEMPS - 27.0))
    return vref, idd


def test_prediction_errors_of_an_exact_prediction_are_zero():
    vref, idd = simulated()
    tc = measure.box_tc(TEMPS, vref)[2]
    data = predictions(vref * 1e3, idd * 1e6, tc)
    errors = measure.prediction_errors(data, "tt", 1.8, TEMPS, vref, -idd)
    assert errors == pytest.approx({"vref_pred_err_pct": 0.0, "tc_pred_err_pct": 0.0,
                                    "idd_pred_err_pct": 0.0}, abs=1e-9)


def test_prediction_errors_just_past_ten_percent_read_past_it():
    vref, idd = simulated()
    tc = measure.box_tc(TEMPS, vref)[2]
    data = predictions(vref * 1e3 * 1.1001, idd * 1e6 * 1.1001, tc * 1.1001)
    errors = measure.prediction_errors(data, "tt", 1.8, TEMPS, vref, -idd)
    assert all(value > 10.0 for value in errors.values()), errors
    data = predictions(vref * 1e3 * 1.0999, idd * 1e6 * 1.0999, tc * 1.0999)
    errors = measure.prediction_errors(data, "tt", 1.8, TEMPS, vref, -idd)
    assert all(value < 10.0 for value in errors.values()), errors


@pytest.mark.parametrize("where", [3, 30])
def test_vref_error_is_the_greatest_over_the_sweep_wherever_it_lies(where):
    vref, idd = simulated()
    tc = measure.box_tc(TEMPS, vref)[2]
    predicted = vref.copy()
    predicted[where] *= 1.05
    predicted[33 - where] *= 1.02
    errors = measure.prediction_errors(predictions(predicted * 1e3, idd * 1e6, tc), "tt", 1.8,
                                       TEMPS, vref, -idd)
    assert errors["vref_pred_err_pct"] == pytest.approx(5.0)


@pytest.mark.parametrize("larger, smaller", [(5, 25), (25, 5)])
def test_current_error_is_the_greatest_over_the_sweep_wherever_it_lies(larger, smaller):
    # The simulated current is greatest at -40 C, where the prediction is exact.
    vref, idd = simulated()
    predicted = idd.copy()
    predicted[larger] *= 1.03
    predicted[smaller] *= 0.985
    errors = measure.prediction_errors(predictions(vref * 1e3, predicted * 1e6, 1.0), "tt",
                                       1.8, TEMPS, vref, -idd)
    assert errors["idd_pred_err_pct"] == pytest.approx(3.0)


def test_tc_error_holds_both_senses():
    vref, idd = simulated()
    tc = measure.box_tc(TEMPS, vref)[2]
    for factor in (0.8, 1.2):
        errors = measure.prediction_errors(predictions(vref * 1e3, idd * 1e6, tc * factor),
                                           "tt", 1.8, TEMPS, vref, -idd)
        assert errors["tc_pred_err_pct"] == pytest.approx(20.0)


def test_a_corner_or_supply_that_the_predictions_lack_fails():
    vref, idd = simulated()
    data = predictions(vref * 1e3, idd * 1e6, 1.0)
    with pytest.raises(measure.MeasureError, match="no corner 'ss'"):
        measure.prediction_errors(data, "ss", 1.8, TEMPS, vref, -idd)
    with pytest.raises(measure.MeasureError, match="no supply of 1.62 V"):
        measure.prediction_errors(data, "tt", 1.62, TEMPS, vref, -idd)


def test_predictions_on_another_temperature_grid_or_length_fail():
    vref, idd = simulated()
    data = predictions(vref * 1e3, idd * 1e6, 1.0)
    data["temps"] = list(TEMPS + 1.0)
    with pytest.raises(measure.MeasureError, match="temperatures"):
        measure.prediction_errors(data, "tt", 1.8, TEMPS, vref, -idd)
    data = predictions(vref[:-1] * 1e3, idd * 1e6, 1.0)
    with pytest.raises(measure.MeasureError, match="length"):
        measure.prediction_errors(data, "tt", 1.8, TEMPS, vref, -idd)
    data = predictions(vref * 1e3, idd * 1e6, 1.0)
    del data["corners"]["tt"]["supplies"]["1.8"]["tc_ppm"]
    with pytest.raises(measure.MeasureError, match="lack"):
        measure.prediction_errors(data, "tt", 1.8, TEMPS, vref, -idd)


def test_missing_empty_and_garbled_predictions_files_fail(tmp_path):
    with pytest.raises(measure.MeasureError, match="cannot read"):
        measure.load_predictions(tmp_path / "none.json")
    (tmp_path / "empty.json").write_text("")
    with pytest.raises(measure.MeasureError, match="empty"):
        measure.load_predictions(tmp_path / "empty.json")
    (tmp_path / "garbled.json").write_text("{\"corners\": ")
    with pytest.raises(measure.MeasureError, match="not valid JSON"):
        measure.load_predictions(tmp_path / "garbled.json")
    (tmp_path / "other.json").write_text("{\"generator\": \"x\"}")
    with pytest.raises(measure.MeasureError, match="no corners"):
        measure.load_predictions(tmp_path / "other.json")


def test_the_tc_post_fails_without_a_predictions_file(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(measure.MeasureError, match="cannot read predictions "
                                                   "build/predictions/vref500.json"):
        measure.run(argparse.Namespace(bench="tc", cell="vref500"))
    assert capsys.readouterr().out == ""


def tc_post(tmp_path, data, corner="tt", slope_sign=1):
    """measure tc run in a copy of the tree, on the predictions data and a tc run whose VREF
    has the slope sign (0 for a flat VREF)."""
    tree = copy_tree(tmp_path / "tree", ("bortune", "signoff"))
    (tree / "build" / "predictions").mkdir(parents=True)
    (tree / "build" / "predictions" / "vref500.json").write_text(json.dumps(data))
    (tmp_path / "run").mkdir()
    tc_file(tmp_path / "run", slope_sign)
    return bortune(tree, "measure", "tc", "vref500", env={
        "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_CORNER": corner, "SIGNOFF_VDD": "1.8"})


def exact_predictions():
    vref, idd = simulated()
    return predictions(vref * 1e3, idd * 1e6, measure.box_tc(TEMPS, vref)[2])


@pytest.mark.parametrize("key, value, message", [
    ("temps", "abc", "temps is not a list of finite numbers"),
    ("corners", ["ss"], "corners is not a mapping of corner names")], ids=["temps", "corners"])
def test_the_tc_post_refuses_predictions_of_another_structure_in_one_line(tmp_path, key, value,
                                                                          message):
    data = exact_predictions()
    data[key] = value
    result = tc_post(tmp_path, data, corner="ss")
    assert f"predictions build/predictions/vref500.json: {message}" in one_line(result)
    assert result.stdout == ""


@pytest.mark.parametrize("change, message", [
    (lambda data: data["temps"].__setitem__(3, "-25"), "temps is not"),
    (lambda data: data["temps"].__setitem__(3, True), "temps is not"),
    (lambda data: data["temps"].__setitem__(3, math.nan), "temps is not"),
    (lambda data: data.update(temps=[]), "temps is not"),
    (lambda data: data["corners"].update(ss=["1.8"]), "corner 'ss' holds no mapping"),
    (lambda data: data["corners"].update(ss={"supplies": [1.8]}), "corner 'ss' holds no mapping"),
    (lambda data: data["corners"]["tt"]["supplies"].update(abc={}), "holds 'abc', not a supply"),
    (lambda data: data["corners"]["tt"]["supplies"].update({"1.62": 5}),
     "holds '1.62', not a supply"),
    (lambda data: None, None)],
    ids=["temp_string", "temp_boolean", "temp_nan", "no_temps", "corner_list", "supplies_list",
         "supply_name", "supply_figures", "whole"])
def test_predictions_file_structure_is_checked_when_read(tmp_path, change, message):
    data = exact_predictions()
    change(data)
    path = tmp_path / "predictions.json"
    path.write_text(json.dumps(data))
    if message is None:
        assert sorted(measure.load_predictions(path)["corners"]) == ["tt"]
    else:
        with pytest.raises(measure.MeasureError, match=message):
            measure.load_predictions(path)


@pytest.mark.parametrize("key, value", [("vref_mv", "abc"), ("idd_ua", [True] * 34),
                                        ("tc_ppm", None), ("tc_ppm", "1.0")])
def test_prediction_figures_that_are_not_finite_numbers_fail(key, value):
    vref, idd = simulated()
    data = exact_predictions()
    data["corners"]["tt"]["supplies"]["1.8"][key] = value
    with pytest.raises(measure.MeasureError, match="lack vref_mv, idd_ua or tc_ppm"):
        measure.prediction_errors(data, "tt", 1.8, TEMPS, vref, -idd)


def test_a_flat_simulated_vref_fails_in_one_line_without_warnings(tmp_path):
    result = tc_post(tmp_path, exact_predictions(), slope_sign=0)
    assert "VREF is flat from -40 to 125 C" in one_line(result)
    assert result.stdout == ""


def test_a_vref_a_microvolt_off_flat_gives_finite_errors_without_warnings():
    vref = np.full(len(TEMPS), 0.5)
    vref[5] += 1e-6
    idd = np.full(len(TEMPS), 1e-6)
    data = predictions(vref * 1e3, idd * 1e6, 1.0)
    with warnings.catch_warnings():
        warnings.simplefilter("error")
        errors = measure.prediction_errors(data, "tt", 1.8, TEMPS, vref, -idd)
    assert all(math.isfinite(value) for value in errors.values())
