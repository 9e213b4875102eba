import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"


def copy_tree(destination, folders=("bortune", "designs")):
    """A copy of the parts of the project that the commands read, for a test to change."""
    destination.mkdir(parents=True, exist_ok=True)
    for folder in folders:
        shutil.copytree(ROOT / folder, destination / folder,
                        ignore=shutil.ignore_patterns("__pycache__"))
    return destination


def bortune(tree, *args, env=None):
    """python3 -m bortune ARGS run in tree, as a user would from a clone."""
    environment = {**os.environ, "PYTHONPATH": str(tree), **(env or {})}
    return subprocess.run([sys.executable, "-m", "bortune", *map(str, args)], cwd=tree,
                          env=environment, capture_output=True, text=True, timeout=600)


def one_line(result):
    """The one stderr line of a command that refused its input."""
    lines = result.stderr.strip().splitlines()
    assert result.returncode == 1, result.stdout + result.stderr
    assert len(lines) == 1 and "Traceback" not in result.stderr, result.stderr
    return lines[0]


def path_without(tmp_path, tool):
    """A PATH that finds every program of this one except tool."""
    folder = tmp_path / "bin"
    folder.mkdir()
    for entry in os.environ["PATH"].split(os.pathsep):
        if not Path(entry).is_dir():
            continue
        for program in Path(entry).iterdir():
            link = folder / program.name
            if program.name != tool and not link.exists() and os.access(program, os.X_OK):
                link.symlink_to(program)
    return str(folder)


@pytest.fixture(scope="session")
def emitted(tmp_path_factory):
    """Views of vref500 emitted afresh from a copy of the tree."""
    tree = copy_tree(tmp_path_factory.mktemp("emitted"))
    result = bortune(tree, "emit", "designs/vref500", "--out", "out")
    assert result.returncode == 0, result.stderr
    return tree / "out"
