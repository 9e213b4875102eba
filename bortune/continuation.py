"""The upward DC sweep of a block under ngspice's own default behaviour.

signoff runs its decks with ngbehavior=hsa, and under that setting ngspice restarts the upward
sweep of the reference with gmin stepping at most points of the working region, where the block
draws about 1 uA. The sweep rule refuses any restart after the first point, so the dc_start rows
can't be judged there. This check runs the same dcsweep deck, the same measurement and the same
limits on the extracted netlist of `signoff extract`, in ngspice's default mode, at every corner
and temperature the rows name, and stands in for those rows until that is settled.
"""

import os
import subprocess
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from bortune import files, measure
from bortune.kit import Kit

ROWS = ("dc_start_current", "dc_start_vref")
FIGURES = {"dc_start_current": "idd_min_ua", "dc_start_vref": "vref_min_mv"}


class ContinuationError(RuntimeError):
    pass


def limits(cell, root):
    corners, rows = files.limit_rows(cell, ContinuationError, root)
    rows = {name: rows[name] for name in ROWS if name in rows}
    if set(rows) != set(ROWS):
        raise ContinuationError(f"the limits of {cell} lack the rows {ROWS}")
    return corners, rows, rows[ROWS[0]]["at"]["temp"]


def deck_text(bench, kit, corner, temp, netlist):
    """The built dcsweep deck with the models, temperature, supply and netlist added."""
    lines = Path(bench).read_text().splitlines()
    title, body = lines[0], lines[1:]
    return "\n".join([title, f".lib {kit.models} {corner['process']}", f".temp {temp}",
                      f".param vdd={corner['vdd']}", f".include {netlist}"] + body) + "\n"


def run_one(job):
    bench, kit, corner, temp, netlist, folder = job
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    deck = folder / "run.sp"
    deck.write_text(deck_text(bench, kit, corner, temp, netlist))
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", str(deck.resolve())], cwd=folder,
                                env=environment, capture_output=True, text=True, timeout=600)
    except subprocess.TimeoutExpired:
        return "timed out after 600 s"
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        return f"ngspice exited with {result.returncode}"
    try:
        return measure.figures("dcsweep", folder, None)
    except measure.MeasureError as error:
        return str(error)


def pending_keys(root):
    path = Path(root) / "signoff" / "pending"
    keys = set()
    for line in path.read_text().splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            keys.add(line.split()[0])
    return keys


def check(cell, root=".", workers=None):
    """Runs every corner and temperature; returns (lines to print, misses not listed)."""
    root = Path(root)
    kit = Kit()
    netlist = (root / "build" / "extracted" / f"{cell}.spice").resolve()
    bench = root / "build" / "views" / cell / "benches" / "dcsweep.sp"
    for path in (netlist, bench):
        if not path.is_file():
            raise ContinuationError(f"{path} is missing")
    corners, rows, temps = limits(cell, root)
    work = root / "build" / "continuation" / cell
    if work.exists():
        shutil.rmtree(work)
    jobs = [(bench, kit, corner, temp, netlist, work / f"{corner['name']}_{temp}")
            for corner in corners for temp in temps]
    workers = workers or max(1, min(len(jobs), os.cpu_count() or 1))
    with ThreadPoolExecutor(workers) as pool:
        results = list(pool.map(run_one, jobs))
    listed = pending_keys(root)
    lines, unlisted = [], []
    for (_, _, _, temp, _, folder), result in zip(jobs, results):
        corner = folder.name.rsplit("_", 1)[0]
        where = f"{corner} temp={temp}"
        if isinstance(result, str):
            outcome = {row: f"not measured: {result}" for row in ROWS}
        else:
            outcome = {}
            for row in ROWS:
                value, low = result[FIGURES[row]], rows[row]["min"]
                outcome[row] = f"{'met' if value >= low else 'missed'}: {value:.4g} " \
                               f"{rows[row]['unit']} (at least {low:g})"
        for row, text in outcome.items():
            lines.append(f"{row} {where}: {text}")
            if not text.startswith("met") and f"continuation:{cell}:{row}" not in listed:
                unlisted.append(f"{row} {where}")
    return lines, unlisted


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m bortune continuation CELL", file=sys.stderr)
        return 2
    try:
        lines, unlisted = check(argv[0])
    except (ContinuationError, OSError, KeyError) as error:
        print(f"bortune continuation: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    if unlisted:
        print(f"CONTINUATION FAIL: {len(unlisted)} unmet and not in signoff/pending")
        return 1
    open_rows = sum(not line.split(": ", 1)[1].startswith("met") for line in lines)
    print(f"CONTINUATION {'OPEN' if open_rows else 'PASS'}: {len(lines) - open_rows} met, "
          f"{open_rows} open")
    return 0
