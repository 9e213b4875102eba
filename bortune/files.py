"""Inputs, staged outputs and worker counts shared by the commands."""

import json
import os
import shutil
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

STAGING = Path("build") / "staging"


class OutputError(RuntimeError):
    pass


def read_json(path, error, what):
    """The JSON value in path; raises error with a plain message when it can't be read."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as failure:
        raise error(f"cannot read {what} {path}: {failure.strerror}") from None
    if not text.strip():
        raise error(f"{what} {path} is empty")
    try:
        return json.loads(text)
    except json.JSONDecodeError as failure:
        raise error(f"{what} {path} is not valid JSON: {failure}") from None


def limit_rows(cell, error, root="."):
    """Corners and spec rows by name of the cell's locked limits file."""
    path = Path(root) / "signoff" / f"{cell}.limits.toml"
    try:
        limits = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as failure:
        raise error(f"cannot read the limits {path}: {failure}") from None
    return limits.get("corner", []), {row.get("name"): row for row in limits.get("spec", [])}


# worker counts

def cores():
    """Cores this process may run on, from its CPU affinity."""
    return max(1, len(os.sched_getaffinity(0)))


def workers(jobs, runs):
    """Worker count for runs jobs: the --jobs value, else the cores, never more than the runs."""
    if jobs is not None and jobs < 1:
        raise OutputError(f"the job count must be at least 1, got {jobs}")
    return max(1, min(jobs or cores(), runs))


def run_all(function, jobs, workers, what, processes=False):
    """function(job) of every job on workers threads, in job order; a line per finished run.
    With processes, on worker processes, for pure-Python work that threads would serialise;
    function must then be a module-level function and every job picklable."""
    from concurrent.futures import ProcessPoolExecutor

    results = [None] * len(jobs)
    with (ProcessPoolExecutor if processes else ThreadPoolExecutor)(workers) as pool:
        futures = {pool.submit(function, job): index for index, job in enumerate(jobs)}
        for done, future in enumerate(as_completed(futures), start=1):
            results[futures[future]] = future.result()
            print(f"{what}: {done} of {len(jobs)} runs done", file=sys.stderr, flush=True)
    return results


# staged outputs

def staging(name):
    """An empty folder build/staging/NAME, where a command writes before it installs."""
    folder = STAGING / name
    try:
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
    except OSError as failure:
        raise OutputError(f"cannot make the staging folder {folder}: {failure.strerror}") from None
    return folder


def existing_ancestor(path):
    for parent in [path, *path.parents]:
        if parent.exists() or parent.is_symlink():
            return parent
    return Path(".")


def check_writable(targets):
    """Fails on the first target that could not be replaced, before any work is done.

    A target is a file or a folder to be replaced whole; neither it nor its folder may be
    read-only, and a file may not stand where a folder is wanted or the other way round.
    """
    for target, is_folder in targets:
        target = Path(target)
        if target.exists() or target.is_symlink():
            if target.is_dir() != is_folder:
                kind = "a folder" if target.is_dir() else "a file"
                raise OutputError(f"cannot write {target}: it is {kind}")
            if not os.access(target, os.W_OK):
                raise OutputError(f"cannot write {target}: it is read-only")
        ancestor = existing_ancestor(target.parent)
        if not ancestor.is_dir():
            raise OutputError(f"cannot write {target}: {ancestor} is not a folder")
        if not os.access(ancestor, os.W_OK | os.X_OK):
            raise OutputError(f"cannot write {target}: the folder {ancestor} is read-only")


def copy(source, target):
    if source.is_dir():
        shutil.copytree(source, target)
    else:
        shutil.copyfile(source, target)


def remove(path):
    if path.is_dir() and not path.is_symlink():
        shutil.rmtree(path)
    elif path.exists() or path.is_symlink():
        path.unlink()


def install(pairs):
    """Moves staged files and folders onto their targets, all of them or none.

    Each staged item is first copied beside its target under a temporary name, so that a full
    disk or a read-only folder shows before any target changes. The renames that follow are
    undone if one of them fails.
    """
    pairs = [(Path(source), Path(target)) for source, target in pairs]
    check_writable((target, source.is_dir()) for source, target in pairs)
    fresh, moved = [], []
    try:
        for source, target in pairs:
            target.parent.mkdir(parents=True, exist_ok=True)
            new = target.with_name(f".{target.name}.new")
            remove(new)
            fresh.append(new)
            copy(source, new)
        for (source, target), new in zip(pairs, fresh):
            old = target.with_name(f".{target.name}.old")
            remove(old)
            if target.exists() or target.is_symlink():
                target.rename(old)
                moved.append((target, old))
            else:
                moved.append((target, None))
            new.rename(target)
    except OSError as failure:
        for target, old in reversed(moved):
            if old is not None:
                remove(target)
                old.rename(target)
            elif target.exists():
                remove(target)
        for new in fresh:
            remove(new)
        name = failure.filename or ""
        raise OutputError(f"cannot write {name}: {failure.strerror}; nothing was replaced") \
            from None
    for _, old in moved:
        if old is not None:
            remove(old)
    return [target for _, target in pairs]
