"""ngspice runs of the fit sweeps."""

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np

from bortune import files
from bortune.kit import NFET, PFET, library_lines, spice_environment

TIMEOUT_S = 600
VECTORS_PER_FILE = 40
# run-stopping complaints of ngspice and of the kit's models
FATAL = ("error", "could not find a valid modelname", "is not positive", "singular matrix",
         "simulation(s) aborted", "no such vector", "timestep too small")


class FitError(RuntimeError):
    pass


def junctions(w, nf):
    """Drain and source geometry as xschem's kit symbols write it."""
    finger = w / nf
    return {"ad": (nf + 1) // 2 * finger * 0.29, "as": (nf + 2) // 2 * finger * 0.29,
            "pd": 2 * ((nf + 1) // 2) * (finger + 0.29), "ps": 2 * ((nf + 2) // 2) * (finger + 0.29),
            "nrd": 0.29 / w, "nrs": 0.29 / w}


def fet_line(name, model, d, g, s, b, w, l, nf, zeroed=()):
    """A kit device with xschem's junction geometry; the keys in zeroed (ad, pd, as, ps) are
    set to zero, which removes that junction."""
    geometry = " ".join(f"{key}={0.0 if key in zeroed else value:.6g}"
                        for key, value in junctions(w, nf).items())
    return f"X{name} {d} {g} {s} {b} {model} L={l:.6g} W={w:.6g} nf={nf} {geometry}"


def model_name(kind):
    return {"nfet": NFET, "pfet": PFET}[kind]


def pwl(temps, values, offset=0.0):
    points = ", ".join(f"{t:g}, {v + offset:.7g}" for t, v in zip(temps, values))
    return f"pwl(temper, {points})"


def deck(title, library, corner, body, analysis, vectors, stem):
    """A deck that runs one analysis and writes the vectors into stem_K.txt files."""
    lines = [f"* {title}", *library_lines(library, corner), *body, ".control",
             "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
             analysis]
    files = []
    for start in range(0, len(vectors), VECTORS_PER_FILE):
        name = f"{stem}_{start // VECTORS_PER_FILE}.txt"
        lines.append(f"wrdata {name} " + " ".join(vectors[start:start + VECTORS_PER_FILE]))
        files.append(name)
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines), files


def read_wrdata(path, vectors):
    """Scale and columns of one wrdata file, checked against the vectors asked for."""
    try:
        lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise FitError(f"cannot read {path}: {error.strerror}") from None
    if len(lines) < 2:
        raise FitError(f"{path} holds no data")
    names = lines[0].split()
    if len(names) != len(vectors) + 1:
        raise FitError(f"{path}: expected {len(vectors) + 1} columns, found {len(names)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            raise FitError(f"{path}, line {number}: not a number in '{line.strip()[:80]}'") from None
        if len(values) != len(names) or not all(math.isfinite(v) for v in values):
            raise FitError(f"{path}, line {number}: expected {len(names)} finite numbers")
        rows.append(values)
    table = np.array(rows)
    return table[:, 0], {vector: table[:, k + 1] for k, vector in enumerate(vectors)}


def run(text, files, folder, vectors):
    """Runs one deck in its own folder and returns the scale and every vector."""
    if shutil.which("ngspice") is None:
        raise FitError("ngspice is not on the PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.spice").write_text(text)
    environment = spice_environment(folder)
    try:
        result = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, capture_output=True,
                                text=True, timeout=TIMEOUT_S, env=environment)
    except subprocess.TimeoutExpired:
        raise FitError(f"ngspice timed out after {TIMEOUT_S} s in {folder}") from None
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise FitError(f"ngspice failed (exit {result.returncode}) in {folder}; see run.log")
    return collect(text, files, folder, vectors)


def collect(text, files, folder, vectors):
    """The scale and every vector of a finished run, checked against its deck and its log."""
    folder = Path(folder)
    try:
        ran, log = (folder / "deck.spice").read_text(), (folder / "run.log").read_text()
    except OSError as error:
        raise FitError(f"cannot read the run in {folder}: {error.strerror}") from None
    if ran != text:
        raise FitError(f"{folder / 'deck.spice'} is not the deck this fit would run")
    complaints = [line for line in log.splitlines()
                  if any(word in line.lower() for word in FATAL)]
    if complaints:
        raise FitError(f"ngspice in {folder}: {complaints[0].strip()}")
    scale, values = None, {}
    for start, name in zip(range(0, len(vectors), VECTORS_PER_FILE), files):
        chunk = vectors[start:start + VECTORS_PER_FILE]
        file_scale, columns = read_wrdata(folder / name, chunk)
        if scale is not None and not np.array_equal(scale, file_scale):
            raise FitError(f"{folder / name}: its scale differs from the first file's")
        scale = file_scale
        values.update(columns)
    return scale, values


def run_all(jobs, workers=None, what="fit", sweeps=False):
    """Runs (text, files, folder, vectors) jobs on workers threads; results in job order. With
    sweeps, reads the runs that an earlier fit kept in the jobs' folders instead."""
    if sweeps:
        return [collect(*job) for job in jobs]
    if shutil.which("ngspice") is None:
        raise FitError("ngspice is not on the PATH")
    return files.run_all(lambda job: run(*job), jobs, workers or files.workers(None, len(jobs)),
                         what)
