"""Predictions of a sized block at every corner and supply of its locked limits.

`python3 -m bortune predict designs/CELL` solves the node equations (bortune.solver.circuit)
on the tc bench's temperature grid at every corner and supply that the tc row names, builds
VREF(T) from the level at 27 C and the integrated slope model (bortune.solver.slope), and
writes designs/CELL/predictions.json: a generated file, compared by signoff's rebuilt check.
It runs no ngspice.
"""

import time
from pathlib import Path

import numpy as np

from bortune import files
from bortune.fit import FitError, write_json
from bortune.solver import SolverError, circuit, slope, tables

GENERATOR = "python3 -m bortune predict (generated, do not edit)"
TC_TEMPS = tuple(float(t) for t in range(-40, 126, 5))
LINE_TEMPS = (-40.0, 27.0, 125.0)
LINE_SUPPLIES = (1.62, 1.68, 1.74, 1.8, 1.86, 1.92, 1.98)
# Each figure is written to a fixed step of its unit, chosen by the end of its key or of the
# nearest key above it. A slope is a residue of terms near 3000 uV/K, so significant digits
# would hold noise near its zeros. Each step stands at least three decades above the largest
# spread of its figures over the emulated hosts of tests/test_hosts.py (doc/solver.md, section
# Reproducible figures).
RESOLUTIONS = (("_mv_per_v", 1e-4), ("_mv", 1e-4), ("_uv_per_k2", 1e-3), ("_uv_per_k", 1e-2),
               ("_ppm", 1e-3), ("_ua", 1e-6), ("_v", 1e-7), ("_c", 1e-3), ("_decades", 1e-5),
               ("n_local", 1e-6), ("n_weak", 1e-6), ("_gain", 1e-5), ("temps", 1e-3))


def resolution(key):
    for ending, step in RESOLUTIONS:
        if key.endswith(ending):
            return step
    return None


def quantized(value, step=None, key=""):
    """value with every float rounded to the step of its unit; a float with no unit is refused,
    so that a new figure must be given its step."""
    if isinstance(value, dict):
        return {name: quantized(item, resolution(str(name)) or step, f"{key}/{name}")
                for name, item in value.items()}
    if isinstance(value, (list, tuple)) or hasattr(value, "tolist"):
        items = value.tolist() if hasattr(value, "tolist") else value
        if not isinstance(items, list):
            return quantized(items, step, key)
        return [quantized(item, step, key) for item in items]
    if isinstance(value, float):
        if step is None:
            raise SolverError(f"the prediction {key} has no unit to round it to")
        if not np.isfinite(value):
            raise SolverError(f"the prediction {key} is not finite: {value}")
        places = round(-np.log10(step))
        return float(f"{round(value / step) * step:.{places}f}") + 0.0
    return value


def tables_path(fits, process, cell):
    return Path(fits) / process / f"{cell}_tables.json"


def load_tables(fits, process, cell):
    path = tables_path(fits, process, cell)
    data = tables.load_corner(path)
    temps = data["temps"]
    if not temps[0] <= TC_TEMPS[0] or not TC_TEMPS[-1] <= temps[-1]:
        raise FitError(f"{path}: the tables cover {temps[0]:g} to {temps[-1]:g} C, not the tc "
                       f"grid's {TC_TEMPS[0]:g} to {TC_TEMPS[-1]:g} C")
    return data


def check_sizing(sizing, data, path, vdd):
    """Fails when a corner's tables lack a device of the sizing or hold another geometry."""
    try:
        circuit.Circuit(sizing, data, slope.T_LEVEL, vdd)
    except SolverError as error:
        raise SolverError(f"{path}: {error}") from None


def solve_at(sizing, data, t_c, vdd, guess=None, gate_override=None):
    block = circuit.Circuit(sizing, data, t_c, vdd, gate_override)
    return block, block.solve(guess)


def march(sizing, data, vdd, temps, start_t=slope.T_LEVEL):
    """Solved points at each temperature, marching out from start_t both ways, each from its
    neighbour's solution."""
    temps = list(temps)
    block, x = solve_at(sizing, data, start_t, vdd)
    solved = {start_t: (block, x)}
    upward = sorted(t for t in temps if t > start_t)
    downward = sorted((t for t in temps if t < start_t), reverse=True)
    for run in (upward, downward):
        guess = x
        for t_c in run:
            block, guess = solve_at(sizing, data, t_c, vdd, guess)
            solved[t_c] = (block, guess)
    return solved


def curve(sizing, data, vdd, temps=TC_TEMPS):
    """VREF(T) from the level at 27 C and the integrated slope model, with the direct solution
    and the slope terms at every temperature."""
    solved = march(sizing, data, vdd, temps)
    level_block, level_x = solved[slope.T_LEVEL]
    level = level_x[level_block.index["VREF"]]
    direct, slopes, parts, supply = [], [], [], []
    for t_c in temps:
        block, x = solved[t_c]
        direct.append(float(x[block.index["VREF"]]))
        terms = slope.terms(block, x)
        parts.append(terms)
        slopes.append(slope.total(terms))
        supply.append(block.point(x)["idd"])
    predicted = slope.integrate(temps, slopes, slope.T_LEVEL, level)
    return {"temps": list(temps), "vref": predicted, "vref_direct": np.array(direct),
            "slope": np.array(slopes), "terms": parts, "idd": np.array(supply),
            "level": float(level), "solved": solved}


def box_tc(temps, vref):
    from bortune.measure import box_tc as measured_box_tc

    return measured_box_tc(temps, vref)[2]


def line(sizing, data, t_c, guess_x=None, supplies=LINE_SUPPLIES):
    """(VREF max - VREF min) / (1.98 V - 1.62 V) in mV/V from direct solutions."""
    values = []
    guess = guess_x
    for vdd in supplies:
        block, guess = solve_at(sizing, data, t_c, vdd, guess)
        values.append(guess[block.index["VREF"]])
    return (max(values) - min(values)) / (supplies[-1] - supplies[0]) * 1e3


def supply_figures(sizing, data, vdd):
    """The predictions at one corner and supply, and the solved points for the design check."""
    result = curve(sizing, data, vdd)
    temps, slopes = np.asarray(result["temps"]), result["slope"]
    vref = result["vref"]
    at_level = slope.terms(*result["solved"][slope.T_LEVEL])
    curvature = np.gradient(slopes, temps)
    balance = slope.balance_temperature(temps, slopes, vref)
    hottest = int(np.argmax(result["idd"]))
    figures = {
        "vref_mv": vref * 1e3,
        "tc_ppm": box_tc(temps, vref),
        "idd_ua": result["idd"] * 1e6,
        "idd_max_ua": float(result["idd"][hottest]) * 1e6,
        "slope_uv_per_k": slopes * 1e6,
        "slope_terms_27c_uv_per_k": {name: value * 1e6 for name, value in at_level.items()},
        "curvature_27c_uv_per_k2": float(np.interp(slope.T_LEVEL, temps, curvature)) * 1e6,
        "zero_slope_c": slope.zero_slope(temps, slopes),
        "balance_c": balance,
    }
    return figures, result["solved"]


def corner_predictions(sizing, data, supplies):
    from bortune.solver import check

    out = {"supplies": {}, "line_mv_per_v": {}, "check": {}}
    solved_by_supply = {}
    for vdd in supplies:
        figures, solved = supply_figures(sizing, data, vdd)
        out["supplies"][f"{vdd:g}"] = figures
        solved_by_supply[vdd] = solved
    middle = min(supplies, key=lambda v: abs(v - 1.8))
    for t_c in LINE_TEMPS:
        block, x = solved_by_supply[middle][t_c] if t_c in solved_by_supply[middle] else \
            solve_at(sizing, data, t_c, middle)
        out["line_mv_per_v"][f"{t_c:g}"] = line(sizing, data, t_c, x)
    for name, (t_c, vdd) in check.POINTS.items():
        near = min(supplies, key=lambda v: abs(v - vdd))
        block, x = solved_by_supply[near][t_c]
        if abs(near - vdd) > 1e-9:
            block, x = solve_at(sizing, data, t_c, vdd, x)
        out["check"][name] = check.report(sizing, data, block, x)
    return out


def _corner_job(job):
    return corner_predictions(*job)


def arguments(parser):
    parser.add_argument("design", help="design folder holding sizing.json")
    parser.add_argument("--out", help="predictions file (default DESIGN/predictions.json)")
    parser.add_argument("--fits", default="data/fits", help="folder of the committed fits "
                        "(default data/fits)")
    parser.add_argument("--jobs", type=int, help="corners solved at a time (default: the cores "
                        "this process may use)")
    parser.add_argument("--corner", action="append", dest="only", metavar="NAME",
                        help="solve this corner of the limits alone (repeatable; default: every "
                        "corner)")


def tc_supplies(cell):
    _, rows = files.limit_rows(cell, SolverError)
    try:
        supplies = rows["tc"]["at"]["vdd"]
    except (KeyError, TypeError):
        raise SolverError(f"the limits of {cell} have no tc row with supplies in 'at'") from None
    return [float(v) for v in (supplies if isinstance(supplies, list) else [supplies])]


def corners_of(cell, only=None):
    """(name, process) of the limits' corners, or of those named in only, in the limits' order."""
    corners, _ = files.limit_rows(cell, SolverError)
    if not corners:
        raise SolverError(f"the limits of {cell} name no corner")
    named = [(corner["name"], corner["process"]) for corner in corners]
    if only is None:
        return named
    unknown = sorted(set(only) - {name for name, _ in named})
    if unknown:
        raise SolverError(f"the limits of {cell} name no corner {', '.join(unknown)}")
    return [(name, process) for name, process in named if name in only]


def run(args):
    from bortune import sizing as sizing_module
    from bortune.kit import check_agreement, check_corner

    start = time.monotonic()
    sizing = sizing_module.load(args.design)
    check_agreement(sizing.kit, sizing.path)
    out = Path(args.out) if args.out else Path(args.design) / "predictions.json"
    files.check_writable([(out, False)])
    supplies = tc_supplies(sizing.cell)
    corners = corners_of(sizing.cell, args.only)
    data = {}
    for name, process in corners:
        check_corner(process)
        if process not in data:
            data[process] = load_tables(args.fits, process, sizing.cell)

    # A worker's error shows only once every running corner has finished, so every corner's
    # tables are held against the sizing here, before the first solve.
    for process, corner_data in data.items():
        check_sizing(sizing, corner_data, tables_path(args.fits, process, sizing.cell),
                     supplies[0])

    workers = files.workers(args.jobs, len(corners))
    jobs = [(sizing, data[process], supplies) for _, process in corners]
    results = files.run_all(_corner_job, jobs, workers, "predict", processes=True)
    body = {"cell": sizing.cell, "sizing": sizing.path.as_posix(), "fits": str(args.fits),
            "temps": list(TC_TEMPS), "ngspice_runs": 0,
            "corners": {name: {"process": process, **result}
                        for (name, process), result in zip(corners, results)}}
    staging = files.staging(f"predict-{sizing.cell}")
    write_json(staging / out.name, {"generator": GENERATOR, **quantized(body)}, digits=None)
    files.install([(staging / out.name, out)])
    files.remove(staging)
    worst = max(abs(c["supplies"][f"{v:g}"]["tc_ppm"]) for c in body["corners"].values()
                for v in supplies)
    print(f"wrote {out}: {len(corners)} corners x {len(supplies)} supplies, worst predicted box "
          f"TC {worst:.1f} ppm/C; {time.monotonic() - start:.0f} s with {workers} workers, "
          "no ngspice run")
