"""Figures of the testbenches, computed from what their ngspice runs wrote.

Each bench deck writes its vectors with wrdata into its run folder; `python3 -m bortune measure
BENCH` reads them there and prints the bench's figures as `name = number`, the form signoff
judges. A missing, empty or garbled file, or a run whose log shows a forbidden restart, makes
the command fail instead of printing a figure.
"""

import math
import os
import re
from pathlib import Path

import numpy as np

from bortune import files
from bortune.bench import MAX_STEP_NS, SATURATED, STEP_AT_US, STOP_US, TRIODE, headroom_vectors
from bortune.sizing import cell_argument

T_REFERENCE = 27.0
T_RANGE = (-40.0, 125.0)
T_STEP_MAX = 5.0
VDD_RANGE = (1.62, 1.98)
VDD_STEP_MAX = 0.01
BAND = 0.05
NOT_SETTLED_US = 1e6
FREQUENCY_PSRR = 1e4
# the stability bench: G's final value is its mean over the last FINAL_US, the tail's swing is
# taken over the last TAIL_US, and a change of G under LEAST_CHANGE_V is too small to judge
FINAL_US = 10.0
TAIL_US = 50.0
LEAST_CHANGE_V = 1e-3


class MeasureError(RuntimeError):
    pass


class SweepRestart(MeasureError):
    """The run finished, but its sweep restarted, so the sweep rule refuses it."""


def read_columns(path, columns=None):
    """Vector names and columns of a wrdata file written with wr_singlescale and wr_vecnames.

    columns, when given, is how many vectors the header must name.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    lines = [line for line in lines if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path} holds no data")
    names = lines[0].split()
    if columns is None:
        columns = len(names)
    if len(names) != columns:
        raise MeasureError(f"{path}: expected {columns} columns, found {len(names)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}, line {number}: not a number in '{line.strip()}'") from None
        if len(values) != columns or not all(math.isfinite(v) for v in values):
            raise MeasureError(f"{path}, line {number}: expected {columns} finite numbers")
        rows.append(values)
    return names, np.array(rows).T


def read_table(path, columns):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    return read_columns(path, columns)[1]


def read_point(path, wanted):
    """The named vectors of a one-row wrdata file, such as an operating point writes.

    An op plot has no scale, so ngspice writes one of its vectors ahead of those the deck names;
    the vectors are found by name, and a missing one fails.
    """
    names, table = read_columns(path)
    if table.shape[1] != 1:
        raise MeasureError(f"{path}: expected one operating point, found {table.shape[1]} rows")
    missing = [name for name in wanted if name not in names]
    if missing:
        raise MeasureError(f"{path} holds no vector {', '.join(missing)}")
    return {name: float(table[names.index(name), 0]) for name in wanted}


def check_sweep(x, low, high, step, what):
    if x[0] > low + 1e-9 or x[-1] < high - 1e-9:
        raise MeasureError(f"the {what} sweep covers {x[0]:g} to {x[-1]:g}, not {low:g} to {high:g}")
    if np.any(np.diff(x) <= 0) or np.max(np.diff(x)) > step + 1e-9:
        raise MeasureError(f"the {what} sweep is not rising in steps of at most {step:g}")


def box_tc(temps, vref):
    """Box-method TC in ppm/C against VREF at 27 C (thesis, section 3.4.1, equation 3.24)."""
    temps, vref = np.asarray(temps, float), np.asarray(vref, float)
    check_sweep(temps, *T_RANGE, T_STEP_MAX, "temperature")
    inside = (temps >= T_RANGE[0] - 1e-9) & (temps <= T_RANGE[1] + 1e-9)
    low, high = vref[inside].min(), vref[inside].max()
    at_reference = float(np.interp(T_REFERENCE, temps, vref))
    if at_reference <= 0:
        raise MeasureError(f"VREF at 27 C is {at_reference:g} V, so the TC has no meaning")
    span = T_RANGE[1] - T_RANGE[0]
    return low, high, (high - low) / (at_reference * span) * 1e6


def line_sensitivity(vdd, vref):
    """(VREF max - VREF min) over VDD from 1.62 to 1.98 V, in mV/V."""
    vdd, vref = np.asarray(vdd, float), np.asarray(vref, float)
    check_sweep(vdd, *VDD_RANGE, VDD_STEP_MAX, "supply")
    window = supply_window(vdd, vref)
    return (window.max() - window.min()) / (VDD_RANGE[1] - VDD_RANGE[0]) * 1e3


def supply_window(vdd, values):
    vdd = np.asarray(vdd, float)
    inside = (vdd >= VDD_RANGE[0] - 1e-9) & (vdd <= VDD_RANGE[1] + 1e-9)
    if not inside.any():
        raise MeasureError("the supply sweep has no point between 1.62 and 1.98 V")
    return np.asarray(values, float)[inside]


def settle_time_us(time, vref, ramp_us, vref_dc, window):
    """Time after the ramp's end until VREF stays within 5 % of its DC value, in us.

    Gives NOT_SETTLED_US when the DC value lies outside the output window or when VREF is not
    inside the band at the end of the run, so that a block that stays dead can never score 0.
    """
    time, vref = np.asarray(time, float), np.asarray(vref, float)
    low, high = window
    if not low <= vref_dc <= high:
        return NOT_SETTLED_US
    inside = np.abs(vref - vref_dc) <= BAND * abs(vref_dc)
    if not inside[-1]:
        return NOT_SETTLED_US
    outside = np.nonzero(~inside)[0]
    if len(outside) == 0:
        entered = time[0]
    else:
        last = outside[-1]
        # linear crossing into the band between the last sample outside and the next one
        t0, t1 = time[last], time[last + 1]
        e0 = abs(vref[last] - vref_dc) - BAND * abs(vref_dc)
        e1 = abs(vref[last + 1] - vref_dc) - BAND * abs(vref_dc)
        entered = t0 + (t1 - t0) * e0 / (e0 - e1) if e0 != e1 else t1
    return max(0.0, entered * 1e6 - ramp_us)


def psrr_db(frequency, vref_magnitude, vdd_magnitude=1.0):
    """-20 log10 |VREF / VDD| at 10 kHz, from an AC run with VDD as the only source."""
    frequency = np.asarray(frequency, float)
    vref_magnitude = np.asarray(vref_magnitude, float)
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the AC run's frequencies are not positive and rising")
    if frequency[0] > FREQUENCY_PSRR or frequency[-1] < FREQUENCY_PSRR:
        raise MeasureError("the AC run does not reach 10 kHz")
    if np.any(vref_magnitude <= 0):
        raise MeasureError("VREF's AC magnitude is not positive at every frequency")
    magnitude = float(np.exp(np.interp(np.log(FREQUENCY_PSRR), np.log(frequency),
                                       np.log(vref_magnitude))))
    return -20 * math.log10(magnitude / vdd_magnitude)


def headroom(point, source="the operating point"):
    """VDS - VDSAT of the saturated devices and VDS of the triode ones, in mV, from their copies.

    point holds each copy's vds and vdsat under the names DEVICE_vds and DEVICE_vdsat. ngspice
    gives both in the device's own polarity, positive for a conducting pMOS as for an nMOS, so
    they are read with their signs. A sign that no state of the block can give fails: a
    negative vdsat, which BSIM4 never reports, or a negative vds of a saturated device, whose
    source node lies between its drain and a supply rail. M2C's drop keeps its sign, as a
    negative drop is for its spec row to judge.
    """
    for device in SATURATED + TRIODE:
        name = f"{device.lower()}_vdsat"
        if point[name] < 0:
            raise MeasureError(f"{source}: {name} is {point[name]:g} V, but a vdsat is never "
                               "negative")
    values = {}
    for device in SATURATED:
        vds, vdsat = point[f"{device.lower()}_vds"], point[f"{device.lower()}_vdsat"]
        if vds < 0:
            raise MeasureError(f"{source}: {device.lower()}_vds is {vds:g} V, but the drain of "
                               f"{device} can never pass its source in this block")
        values[f"{device.lower()}_margin_mv"] = (vds - vdsat) * 1e3
    for device in TRIODE:
        values[f"{device.lower()}_drop_mv"] = point[f"{device.lower()}_vds"] * 1e3
    return values


def window_mean(time, values, start):
    """Time-weighted mean of a waveform from start to its end, its value at start interpolated."""
    inside = time > start
    t = np.concatenate([[start], time[inside]])
    v = np.concatenate([[np.interp(start, time, values)], values[inside]])
    return float(np.sum((v[1:] + v[:-1]) / 2 * np.diff(t)) / (t[-1] - t[0]))


def step_response(time, g, vref):
    """G's overshoot in % and the tail's swing in uV, after the stability bench's supply step.

    The overshoot is G's largest excursion past its final value (the mean of the last 10 us), in
    the direction of its change since just before the step, over that change, floored at 0. The
    swing is the larger of G's and VREF's peak-to-peak over the last 50 us.
    """
    time, g, vref = (np.asarray(values, float) for values in (time, g, vref))
    step, stop = STEP_AT_US * 1e-6, STOP_US * 1e-6
    if np.any(np.diff(time) <= 0):
        raise MeasureError("the transient's times are not rising")
    if time[0] > step or time[-1] < stop * (1 - 1e-9):
        raise MeasureError(f"the transient covers {time[0] * 1e6:g} to {time[-1] * 1e6:g} us, "
                           f"not 0 to {STOP_US:g} us")
    after = time > step
    from_step = time[time >= step]
    if len(from_step) < 2:
        raise MeasureError(f"the transient holds {len(from_step)} point from the step at "
                           f"{STEP_AT_US:g} us on, too few to judge the response")
    widest = np.max(np.diff(from_step))
    if widest > MAX_STEP_NS * 1e-9 * (1 + 1e-6):
        raise MeasureError(f"the transient's points lie up to {widest * 1e9:.4g} ns apart after "
                           f"the step, more than {MAX_STEP_NS:g} ns")
    before = float(np.interp(step, time, g))
    final = window_mean(time, g, time[-1] - FINAL_US * 1e-6)
    change = final - before
    if abs(change) < LEAST_CHANGE_V:
        raise MeasureError(f"G changes by {change * 1e3:.3g} mV after the supply step, under "
                           f"the {LEAST_CHANGE_V * 1e3:g} mV needed to judge its overshoot")
    beyond = float(np.max(np.sign(change) * (g[after] - final)))
    overshoot = max(0.0, beyond) / abs(change) * 100
    tail = time >= time[-1] - TAIL_US * 1e-6
    swing = max(np.ptp(g[tail]), np.ptp(vref[tail])) * 1e6
    return overshoot, float(swing)


TRANSIENT_OP = "Transient op started"
STEPPING = re.compile(r"Starting (dynamic gmin|true gmin|source) stepping|" + TRANSIENT_OP)
DYNAMIC = "Starting dynamic gmin stepping"
SWEEP_MARK = "bortune: upward sweep starts"


def sweep_restarts(log_text):
    """Operating-point restarts of a DC sweep after its first point.

    The deck solves the first point once on its own (with any stepping it needs), prints the
    mark, then sweeps from that same point. The sweep's first point repeats exactly the
    stepping of that lone solution, so any stepping beyond it came at a later point.
    """
    if SWEEP_MARK not in log_text:
        raise MeasureError("the sweep's log has no start mark")
    before, after = log_text.split(SWEEP_MARK, 1)
    first = before.count(DYNAMIC)
    later = after.count(DYNAMIC) - first
    if first == 0 and STEPPING.search(after):
        later = max(later, 1)
    return max(later, 0)


def environment_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def parameter(name):
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if value is None:
        raise MeasureError(f"SIGNOFF_{name.upper()} is not set")
    try:
        return float(value)
    except ValueError:
        raise MeasureError(f"SIGNOFF_{name.upper()} is not a number: {value!r}") from None


def figures(bench, folder, window, predicted=None, least_current=None):
    """The figures of one run of a bench, from the files in its run folder; for the tc bench,
    with predicted = (predictions, corner, vdd), the prediction figures too; the startup bench
    needs least_current, the least supply current in A of a working block."""
    folder = Path(folder)
    if bench == "tc":
        temps, vref, current, gate, source, vth = read_table(folder / "tc.txt", 6)
        low, high, tc = box_tc(temps, vref)
        overdrive = gate - source - vth
        values = {"vref_min_mv": low * 1e3, "vref_max_mv": high * 1e3, "tc_ppm": tc,
                  "idd_max_ua": float(np.max(-current)) * 1e6,
                  "rref_top_overdrive_cold_v": float(overdrive[0]),
                  "rref_top_overdrive_hot_v": float(overdrive[-1])}
        if predicted is not None:
            values.update(prediction_errors(*predicted, temps, vref, current))
        return values
    if bench == "line":
        vdd, vref = read_table(folder / "line.txt", 2)
        return {"line_mv_per_v": line_sensitivity(vdd, vref)}
    if bench == "dcsweep":
        vdd, vref, current = read_table(folder / "dcsweep.txt", 3)
        check_sweep(vdd, 0.0, VDD_RANGE[1], VDD_STEP_MAX, "supply")
        restarts = sweep_restarts(read_log(folder))
        if restarts:
            raise SweepRestart(f"the upward sweep restarted {restarts} time(s) after its first "
                               "point (gmin or source stepping), so it is no continuation")
        return {"idd_min_ua": float(np.min(-supply_window(vdd, current))) * 1e6,
                "vref_min_mv": float(np.min(supply_window(vdd, vref))) * 1e3}
    if bench == "startup":
        point = read_point(folder / "startup_op.txt", ["v(VREF)", "i(VSUP)"])
        vref_dc, drawn = point["v(VREF)"], -point["i(VSUP)"]
        time, vref = read_table(folder / "startup_tran.txt", 2)
        ramp_us = parameter("ramp_us")
        if time[-1] * 1e6 < ramp_us:
            raise MeasureError("the transient ends before the ramp does")
        if least_current is None:
            raise MeasureError("the startup bench needs the block's least working current")
        # The op is the working point only where the block draws a working block's least
        # current, so that a dead state at leakage level never passes for it, even where leakage
        # floats VREF into the window, and only without ngspice's transient fallback, whose end
        # state need not be a DC solution. settle_time_us holds it to the window.
        fallback = TRANSIENT_OP in read_log(folder)
        settle = NOT_SETTLED_US
        if not fallback and drawn >= least_current:
            settle = settle_time_us(time, vref, ramp_us, vref_dc, window)
        return {"settle_us": settle, "vref_dc_mv": vref_dc * 1e3, "idd_dc_ua": drawn * 1e6,
                "vref_end_mv": float(vref[-1]) * 1e3, "op_fallback": float(fallback)}
    if bench == "psrr":
        frequency, magnitude = read_table(folder / "psrr.txt", 2)
        return {"psrr_10k_db": psrr_db(frequency, magnitude)}
    if bench == "op":
        path = folder / "op.txt"
        return headroom(read_point(path, list(headroom_vectors())), path)
    if bench == "stability":
        overshoot, swing = step_response(*read_table(folder / "stability.txt", 3))
        return {"overshoot_pct": overshoot, "tail_swing_uv": swing}
    raise MeasureError(f"unknown bench '{bench}'")


def predictions_path(cell, root="."):
    """The predictions that the build wrote for the cell (python3 -m bortune predict)."""
    return Path(root) / "build" / "predictions" / f"{cell}.json"


def finite_numbers(value):
    """True for a list of finite numbers; a boolean is not a number."""
    return isinstance(value, list) and all(
        isinstance(item, (int, float)) and not isinstance(item, bool) and math.isfinite(item)
        for item in value)


def supplies_of(corner, body, where):
    """One corner's predictions by supply in V; a corner that is not a mapping of supplies to
    their figures fails."""
    if not isinstance(body, dict) or not isinstance(body.get("supplies"), dict):
        raise MeasureError(f"{where}: corner '{corner}' holds no mapping of supplies")
    out = {}
    for key, entry in body["supplies"].items():
        try:
            supply = float(key)
        except ValueError:
            supply = math.nan
        if not math.isfinite(supply) or not isinstance(entry, dict):
            raise MeasureError(f"{where}: corner '{corner}' holds '{key}', not a supply in V "
                               "with its figures")
        out[supply] = entry
    return out


def load_predictions(path):
    """The predictions file, with its temperatures and every corner's supplies checked."""
    data = files.read_json(path, MeasureError, "predictions")
    if not isinstance(data, dict) or "corners" not in data or "temps" not in data:
        raise MeasureError(f"predictions {path} hold no corners and temperatures")
    if not data["temps"] or not finite_numbers(data["temps"]):
        raise MeasureError(f"predictions {path}: temps is not a list of finite numbers")
    if not isinstance(data["corners"], dict):
        raise MeasureError(f"predictions {path}: corners is not a mapping of corner names")
    for corner, body in data["corners"].items():
        supplies_of(corner, body, f"predictions {path}")
    return data


def predicted_supply(predictions, corner, vdd):
    """The predictions at one corner and supply; a missing one fails, it is never a zero."""
    corners = predictions["corners"]
    if corner not in corners:
        raise MeasureError(f"the predictions hold no corner '{corner}'")
    for supply, entry in supplies_of(corner, corners[corner], "the predictions").items():
        if abs(supply - vdd) < 1e-6:
            return entry
    raise MeasureError(f"the predictions at {corner} hold no supply of {vdd:g} V")


def largest_error_pct(predicted, simulated):
    return float(np.max(np.abs(predicted - simulated) / simulated)) * 100


def prediction_errors(predictions, corner, vdd, temps, vref, current):
    """The tc bench's three prediction figures, in percent.

    vref and idd: the greatest |predicted - simulated| / simulated VREF or supply current over
    the sweep; tc: |predicted - simulated| / simulated box TC.
    """
    entry = predicted_supply(predictions, corner, vdd)
    temps = np.asarray(temps, float)
    grid = np.asarray(predictions["temps"], float)
    if grid.shape != temps.shape or np.max(np.abs(grid - temps)) > 1e-6:
        raise MeasureError("the predictions' temperatures are not the tc bench's")
    tc_pred = entry.get("tc_ppm")
    if not (finite_numbers(entry.get("vref_mv")) and finite_numbers(entry.get("idd_ua"))
            and finite_numbers([tc_pred])):
        raise MeasureError(f"the predictions at {corner}, {vdd:g} V lack vref_mv, idd_ua or "
                           "tc_ppm as finite numbers")
    vref_pred = np.asarray(entry["vref_mv"], float) / 1e3
    idd_pred = np.asarray(entry["idd_ua"], float) / 1e6
    if vref_pred.shape != temps.shape or idd_pred.shape != temps.shape:
        raise MeasureError(f"the predictions at {corner}, {vdd:g} V have another length than "
                           "the sweep")
    vref = np.asarray(vref, float)
    supply = np.abs(np.asarray(current, float))
    if np.any(vref <= 0) or np.any(supply <= 0):
        raise MeasureError("the simulated VREF or supply current is not positive everywhere")
    _, _, tc_sim = box_tc(temps, vref)
    if tc_sim == 0:
        raise MeasureError("the simulated VREF is flat from -40 to 125 C, so its box TC is 0 "
                           "and the TC prediction error has no meaning")
    return {"vref_pred_err_pct": largest_error_pct(vref_pred, vref),
            "tc_pred_err_pct": abs(tc_pred - tc_sim) / tc_sim * 100,
            "idd_pred_err_pct": largest_error_pct(idd_pred, supply)}


def read_log(folder):
    path = Path(folder) / "run.log"
    try:
        return path.read_text(errors="replace")
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None


def output_window(cell, root="."):
    """VREF's window in V, from the cell's locked limits (rows vref_low and vref_high)."""
    _, rows = files.limit_rows(cell, MeasureError, root)
    try:
        return rows["vref_low"]["min"] / 1e3, rows["vref_high"]["max"] / 1e3
    except KeyError:
        raise MeasureError(f"the limits of {cell} have no vref_low min and vref_high max") from None


def least_working_current(cell, root="."):
    """The least supply current in A of a working block: the dc_start_current row's bound."""
    _, rows = files.limit_rows(cell, MeasureError, root)
    least = rows.get("dc_start_current", {}).get("min")
    if not isinstance(least, (int, float)) or not least > 0:
        raise MeasureError(f"the limits of {cell} have no positive dc_start_current min")
    return least * 1e-6


def arguments(parser):
    parser.add_argument("bench", help="bench whose run folder SIGNOFF_DIR names")
    parser.add_argument("cell", type=cell_argument,
                        help="cell whose locked limits give VREF's window")


def corner_name():
    name = os.environ.get("SIGNOFF_CORNER")
    if not name:
        raise MeasureError("SIGNOFF_CORNER is not set")
    return name


def run(args):
    predicted = None
    if args.bench == "tc":
        predicted = (load_predictions(predictions_path(args.cell)), corner_name(),
                     parameter("vdd"))
    least = least_working_current(args.cell) if args.bench == "startup" else None
    values = figures(args.bench, environment_folder(), output_window(args.cell), predicted,
                     least)
    bad = [name for name, value in values.items() if not math.isfinite(value)]
    if bad:
        raise MeasureError(f"{', '.join(bad)} is not a finite number")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
