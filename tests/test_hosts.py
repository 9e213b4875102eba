import json
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from bortune import files
from bortune.fit import DIGITS
from bortune.solver.predict import resolution
from conftest import ROOT, copy_tree

# The Makefile's and .ci/run's pins, on which data/fits and the committed predictions are made,
# and the maths library's variants that the Makefile masks for the fit and the predictions
EXPORTED = {"NPY_DISABLE_CPU_FEATURES": "X86_V4 AVX512_ICL AVX512_SPR",
            "OPENBLAS_CORETYPE": "Prescott", "OPENBLAS_NUM_THREADS": "1"}
FIXED_MATHS = {"GLIBC_TUNABLES": "glibc.cpu.hwcaps=-AVX2,-FMA,-FMA4"}
PINS = {**EXPORTED, **FIXED_MATHS}

# Other hosts, emulated on this one: NumPy's dispatched code masked down to SSE4 (X86_V2), as on
# a host without AVX2, or to AVX2 (X86_V3), three more OpenBLAS core types that every AVX2 host runs, one and four BLAS
# threads, and the C maths library's FMA and AVX2 variants allowed or masked. OpenBLAS runs its
# Haswell kernels for the Zen core type, so Zen is not among them.
VARIANTS = {
    "avx2-haswell-4": {"NPY_DISABLE_CPU_FEATURES": "X86_V4 AVX512_ICL AVX512_SPR",
                       "OPENBLAS_CORETYPE": "Haswell", "OPENBLAS_NUM_THREADS": "4",
                       "GLIBC_TUNABLES": ""},
    "avx2-sandybridge-1": {"NPY_DISABLE_CPU_FEATURES": "X86_V4 AVX512_ICL AVX512_SPR",
                           "OPENBLAS_CORETYPE": "Sandybridge", "OPENBLAS_NUM_THREADS": "1",
                           "GLIBC_TUNABLES": PINS["GLIBC_TUNABLES"]},
    "sse4-nehalem-4": {"NPY_DISABLE_CPU_FEATURES": "X86_V3 X86_V4 AVX512_ICL AVX512_SPR",
                       "OPENBLAS_CORETYPE": "Nehalem", "OPENBLAS_NUM_THREADS": "4",
                       "GLIBC_TUNABLES": ""},
}
# The predictions take most of the test's time, so they run on two of the variants, which with
# the committed file cover both NumPy paths, three core types and both thread counts, and at
# one corner, which runs every part of the solver that the others run.
PREDICTED = ("avx2-haswell-4", "sse4-nehalem-4")
PREDICTED_CORNER = "ss"
HARNESS = ROOT / "tests" / "hosts.py"
PARTS = ("bortune", "designs", "data", "signoff")
MARGIN = 1e3


def run(tree, environment, *args):
    """tests/hosts.py, which runs python3 -m bortune ARGS and dumps each figure whole into raw."""
    result = subprocess.run([sys.executable, str(HARNESS), "raw", *map(str, args)], cwd=tree,
                            env={**os.environ, "PYTHONPATH": str(tree), **environment},
                            capture_output=True, text=True, timeout=1800)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return tree


@pytest.fixture(scope="module")
def hosts(tmp_path_factory):
    """Trees in which the fit and the predictions ran, on the pins (the fit only, with its
    ngspice runs kept, or on the runs that BORTUNE_FIT_RUNS names) and on every variant (both,
    on the pinned fit's runs)."""
    root = tmp_path_factory.mktemp("hosts")
    kept = os.environ.get("BORTUNE_FIT_RUNS")
    if kept:
        # make check's fit ran on the pins just before and kept its runs
        sweeps = ROOT / kept
        pinned = run(copy_tree(root / "pinned", PARTS), PINS, "fit", "--sweeps", sweeps, "--out",
                     "fit")
    else:
        pinned = run(copy_tree(root / "pinned", PARTS), PINS, "fit", "--keep", "--out", "fit")
        sweeps = pinned / "build" / "fit-run"

    def variant(name):
        tree = copy_tree(root / name, PARTS)
        run(tree, VARIANTS[name], "fit", "--sweeps", sweeps, "--out", "fit")
        if name not in PREDICTED:
            return tree
        return run(tree, VARIANTS[name], "predict", "designs/vref500", "--out",
                   "predictions.json", "--corner", PREDICTED_CORNER)

    trees = files.run_all(variant, list(VARIANTS), len(VARIANTS), "emulated hosts")
    return {"pinned": pinned, **dict(zip(VARIANTS, trees))}


def written(tree):
    """Every file that the fit or the predictions wrote in tree, by its name there."""
    paths = sorted((tree / "fit").rglob("*.json"))
    if (tree / "predictions.json").exists():
        paths.append(tree / "predictions.json")
    return {path.relative_to(tree).as_posix(): path.read_bytes() for path in paths}


def test_every_host_writes_the_same_fits(hosts):
    pinned = written(hosts["pinned"])
    assert len(pinned) == 15
    for name in VARIANTS:
        fits = {key: value for key, value in written(hosts[name]).items()
                if key.startswith("fit/")}
        assert fits.keys() == pinned.keys()
        assert [key for key in pinned if fits[key] != pinned[key]] == [], name


def test_every_host_writes_the_committed_predictions(hosts):
    # the committed file is made on the pins, so it stands for the pinned host; a number that
    # reads back equal was written with the same digits
    committed = json.loads((ROOT / "designs" / "vref500" / "predictions.json").read_text())
    committed["corners"] = {PREDICTED_CORNER: committed["corners"][PREDICTED_CORNER]}
    for name in PREDICTED:
        assert json.loads((hosts[name] / "predictions.json").read_text()) == committed, name


def leaves(value, step=None, path=""):
    """(path, number, step of its unit) of every number in a prediction file's body."""
    if isinstance(value, dict):
        for key, item in value.items():
            yield from leaves(item, resolution(str(key)) or step, f"{path}/{key}")
    elif isinstance(value, list):
        for index, item in enumerate(value):
            yield from leaves(item, step, f"{path}[{index}]")
    elif isinstance(value, float):
        yield path, value, step


def digit_step(value):
    """The last written digit's step of a number rounded to the fits' significant digits."""
    return 10.0 ** (math.floor(math.log10(abs(value))) - DIGITS + 1) if value else math.inf


def spreads(trees, name):
    """(spread over the trees, written step, path) of every number of one raw dump."""
    dumps = [dict((path, (value, step)) for path, value, step in
                  leaves(json.loads((tree / "raw" / name).read_text()))) for tree in trees]
    out = []
    for path, (value, step) in dumps[0].items():
        values = [dump[path][0] for dump in dumps]
        written_step = step if name == "predictions.json" else \
            min(digit_step(item) for item in values)
        out.append((max(values) - min(values), written_step, f"{name}{path}"))
    return out


def worst_margin(trees, names):
    figures = [item for name in names for item in spreads(trees, name)]
    return min((step / spread if spread else math.inf, path) for spread, step, path in figures)


def test_the_fits_spread_three_decades_below_their_last_digit(hosts):
    trees = [hosts["pinned"], *(hosts[name] for name in VARIANTS)]
    names = sorted(path.relative_to(trees[0] / "raw").as_posix()
                   for path in (trees[0] / "raw").rglob("*.json"))
    assert len(names) == 15
    margin, path = worst_margin(trees, names)
    assert margin >= MARGIN, path


def test_the_predictions_spread_three_decades_below_their_step(hosts):
    margin, path = worst_margin([hosts[name] for name in PREDICTED], ["predictions.json"])
    assert margin >= MARGIN, path


# the margin's own arithmetic

def test_digit_step_is_the_sixth_significant_digit():
    assert digit_step(1.23456) == pytest.approx(1e-5)
    assert digit_step(-0.000123456) == pytest.approx(1e-9)
    assert digit_step(0.0) == math.inf


def test_worst_margin_picks_the_least_whatever_the_order(tmp_path):
    for order in ((1e-12, 1e-9), (1e-9, 1e-12)):
        trees = []
        for index in range(2):
            tree = tmp_path / f"{order[0]:g}" / str(index)
            (tree / "raw").mkdir(parents=True)
            body = {"a_v": 0.5 + index * order[0], "b_v": 0.25 + index * order[1]}
            (tree / "raw" / "predictions.json").write_text(json.dumps(body))
            trees.append(tree)
        margin, path = worst_margin(trees, ["predictions.json"])
        # a spread of 1e-9 V against a step of 1e-7 V is a margin of 100
        assert margin == pytest.approx(100, rel=1e-6)
        assert path.endswith("b_v" if order[1] > order[0] else "a_v")


def test_a_spread_just_past_the_margin_fails(tmp_path):
    trees = []
    for index, value in enumerate((0.5, 0.5 + 1.01e-10)):
        tree = tmp_path / str(index)
        (tree / "raw").mkdir(parents=True)
        (tree / "raw" / "predictions.json").write_text(json.dumps({"a_v": value}))
        trees.append(tree)
    assert worst_margin(trees, ["predictions.json"])[0] < MARGIN


def test_a_garbled_dump_fails(tmp_path):
    tree = tmp_path / "tree"
    (tree / "raw").mkdir(parents=True)
    (tree / "raw" / "predictions.json").write_text('{"a_v": 0.5')
    with pytest.raises(json.JSONDecodeError):
        worst_margin([tree, tree], ["predictions.json"])


def test_a_figure_without_a_unit_has_no_step():
    (path, value, step), = leaves({"figure": 1.5})
    assert step is None
    assert list(leaves({"vref_mv": [1.5]})) == [("/vref_mv[0]", 1.5, 1e-4)]
