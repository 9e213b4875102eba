"""The upward DC sweep of a block under ngspice's own default behaviour.

signoff runs its decks with ngbehavior=hsa, and under that setting ngspice restarts the upward
sweep of the reference with gmin stepping at most points of the working region, where the block
draws about 1 uA. The sweep rule refuses any restart after the first point, so the dc_start rows
can't be judged there. This check runs the same dcsweep deck, the same measurement and the same
limits on the extracted netlist of `signoff extract`, in ngspice's default mode, at every corner
and temperature the rows name, and stands in for those rows until that is settled.
"""

import os
import shutil
import subprocess
from pathlib import Path

from bortune import files, measure
from bortune.kit import from_environment
from bortune.sizing import cell_argument

ROWS = ("dc_start_current", "dc_start_vref")
FIGURES = {"dc_start_current": "idd_min_ua", "dc_start_vref": "vref_min_mv"}
TIMEOUT_S = 600


class ContinuationError(RuntimeError):
    pass


class Crash(str):
    """What went wrong in a run that measured nothing."""


class Refused(str):
    """Why the sweep rule refused a run that finished."""


def limits(cell, root):
    corners, rows = files.limit_rows(cell, ContinuationError, root)
    missing = [name for name in ROWS if name not in rows]
    if missing:
        raise ContinuationError(f"the limits of {cell} lack the rows {missing}")
    if not corners:
        raise ContinuationError(f"the limits of {cell} name no corner")
    rows = {name: rows[name] for name in ROWS}
    try:
        return corners, rows, rows[ROWS[0]]["at"]["temp"]
    except KeyError:
        raise ContinuationError(f"the row {ROWS[0]} of {cell} names no temperatures") from None


def deck_text(bench, kit, corner, temp, netlist):
    """The built dcsweep deck with the models, temperature, supply and netlist added."""
    lines = Path(bench).read_text().splitlines()
    title, body = lines[0], lines[1:]
    return "\n".join([title, f".lib {kit.models} {corner['process']}", f".temp {temp}",
                      f".param vdd={corner['vdd']}", f".include {netlist}"] + body) + "\n"


def run_one(job):
    """Figures of one run, or a Crash or Refused saying why there are none."""
    bench, kit, corner, temp, netlist, folder = job
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    deck = folder / "run.sp"
    deck.write_text(deck_text(bench, kit, corner, temp, netlist))
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", str(deck.resolve())],
                                cwd=folder, env=environment, capture_output=True, text=True,
                                timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        return Crash(f"timed out after {TIMEOUT_S} s")
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        return Crash(f"ngspice exited with {result.returncode}")
    try:
        return measure.figures("dcsweep", folder, None)
    except measure.SweepRestart as error:
        return Refused(str(error))
    except measure.MeasureError as error:
        return Crash(str(error))


def pending_keys(root):
    path = Path(root) / "signoff" / "pending"
    try:
        text = path.read_text()
    except OSError as error:
        raise ContinuationError(f"cannot read {path}: {error.strerror}") from None
    keys = set()
    for line in text.splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            keys.add(line.split()[0])
    return keys


def judge(cell, rows, outcomes, listed):
    """Lines to print, crashed runs, and misses that no pending row covers.

    outcomes holds (where, result) pairs. A crash always counts against the check; a refusal or
    a figure under its limit counts only when signoff/pending has no row for it.
    """
    lines, crashed, unlisted = [], [], []
    for where, result in outcomes:
        if isinstance(result, Crash):
            crashed.append(where)
            outcome = {row: f"crashed: {result}" for row in ROWS}
        elif isinstance(result, Refused):
            outcome = {row: f"refused: {result}" for row in ROWS}
        else:
            outcome = {}
            for row in ROWS:
                value, low = result[FIGURES[row]], rows[row]["min"]
                outcome[row] = f"{'met' if value >= low else 'missed'}: {value:.4g} " \
                               f"{rows[row]['unit']} (at least {low:g})"
        for row, text in outcome.items():
            lines.append(f"{row} {where}: {text}")
            if text.startswith(("missed", "refused")) and \
                    f"continuation:{cell}:{row}" not in listed:
                unlisted.append(f"{row} {where}")
    return lines, crashed, unlisted


def check(cell, root=".", jobs=None):
    """Runs every corner and temperature; returns what judge returns."""
    root = Path(root)
    for tool in ("ngspice", "stdbuf"):
        if shutil.which(tool) is None:
            raise ContinuationError(f"{tool} is not on the PATH")
    kit = from_environment()
    netlist = (root / "build" / "extracted" / f"{cell}.spice").resolve()
    bench = root / "build" / "views" / cell / "benches" / "dcsweep.sp"
    for path in (netlist, bench):
        if not path.is_file():
            raise ContinuationError(f"{path} is missing")
    corners, rows, temps = limits(cell, root)
    listed = pending_keys(root)
    work = root / "build" / "continuation" / cell
    if work.exists():
        shutil.rmtree(work)
    jobs_list = [(bench, kit, corner, temp, netlist, work / f"{corner['name']}_{temp}")
                 for corner in corners for temp in temps]
    results = files.run_all(run_one, jobs_list, files.workers(jobs, len(jobs_list)),
                            "continuation")
    outcomes = [(f"{corner['name']} temp={temp}", result)
                for (_, _, corner, temp, _, _), result in zip(jobs_list, results)]
    return judge(cell, rows, outcomes, listed)


def arguments(parser):
    parser.add_argument("cell", type=cell_argument,
                        help="cell whose extracted netlist build/extracted holds")
    parser.add_argument("--jobs", type=int, help="ngspice runs at a time (default: the cores "
                        "this process may use)")


def run(args):
    lines, crashed, unlisted = check(args.cell, jobs=args.jobs)
    for line in lines:
        print(line)
    if crashed:
        print(f"CONTINUATION FAIL: {len(crashed)} run(s) crashed or wrote no vectors "
              f"({', '.join(crashed)})")
        return 1
    if unlisted:
        print(f"CONTINUATION FAIL: {len(unlisted)} unmet and not in signoff/pending")
        return 1
    open_rows = sum(not line.split(": ", 1)[1].startswith("met") for line in lines)
    print(f"CONTINUATION {'OPEN' if open_rows else 'PASS'}: {len(lines) - open_rows} met, "
          f"{open_rows} open")
    return 0
