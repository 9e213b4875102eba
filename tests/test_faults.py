import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent

# patch: the emitted layout line it must remove, and nothing else
LAYOUT_FAULTS = {
    "guard_ring_left_out.patch": "guard_ring_p ",
    "mirror_strap_open.patch": "diode_strap ",
}


def emitted_script(tree):
    out = tree / "out"
    env = dict(os.environ, PYTHONPATH=str(tree))
    result = subprocess.run([sys.executable, "-m", "bortune", "emit", "designs/vref500",
                             "--out", str(out)], cwd=tree, env=env, capture_output=True,
                            text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    return (out / "vref500.tcl").read_text().splitlines()


def copy_tree(destination):
    for folder in ("bortune", "designs"):
        shutil.copytree(ROOT / folder, destination / folder,
                        ignore=shutil.ignore_patterns("__pycache__"))
    return destination


@pytest.fixture(scope="module")
def clean_script(tmp_path_factory):
    return emitted_script(copy_tree(tmp_path_factory.mktemp("clean")))


@pytest.mark.parametrize("patch, removed", sorted(LAYOUT_FAULTS.items()))
def test_layout_fault_removes_exactly_its_call(tmp_path, clean_script, patch, removed):
    tree = copy_tree(tmp_path)
    text = (ROOT / "tests" / "faults" / patch).read_text()
    assert text.lower().startswith("deliberate test bug")
    applied = subprocess.run(["patch", "-p1", "--forward", "--silent"], input=text, cwd=tree,
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    faulty = emitted_script(tree)
    gone = [line for line in clean_script if line not in faulty]
    added = [line for line in faulty if line not in clean_script]
    assert len(gone) == 1 and gone[0].strip().startswith(removed)
    assert added == []


def test_rref_double_gives_twice_the_segments_of_the_same_length(tmp_path):
    from bortune import sizing
    tree = copy_tree(tmp_path)
    text = (ROOT / "tests" / "faults" / "rref_double.patch").read_text()
    assert text.lower().startswith("deliberate test bug")
    applied = subprocess.run(["patch", "-p1", "--forward", "--silent"], input=text, cwd=tree,
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    clean = sizing.load(ROOT / "designs" / "vref500").stacks["RREF"]
    faulty = sizing.load(tree / "designs" / "vref500").stacks["RREF"]
    assert faulty.segments == 2 * clean.segments
    assert faulty.segment_l == clean.segment_l
    others = sizing.load(tree / "designs" / "vref500")
    assert others.devices == sizing.load(ROOT / "designs" / "vref500").devices
