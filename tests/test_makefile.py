import os
import subprocess

from conftest import ROOT
from test_hosts import EXPORTED, FIXED_MATHS, PINS


def recipe(*args):
    result = subprocess.run(["make", "-n", "--no-print-directory", *args], cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    return result.stdout.splitlines()


def test_signoff_verdict_is_the_last_thing_the_block_recipe_prints():
    lines = recipe("signoff-vref500")
    stand_in = next(k for k, line in enumerate(lines) if "-m bortune continuation" in line)
    verdict = next(k for k, line in enumerate(lines) if "signoff run" in line)
    assert stand_in < verdict == len(lines) - 1
    assert lines[verdict].rstrip().endswith("exit $status")


def test_jobs_reaches_signoff_the_fit_and_the_stand_in():
    text = "\n".join(recipe("signoff-vref500", "JOBS=2"))
    assert "signoff extract -j 2" in text and "signoff run -j 2" in text
    assert "continuation --jobs 2 vref500" in text
    assert "fit --biases --keep --out build/fits --jobs 2" in text


def test_without_jobs_every_tool_takes_its_own_count():
    text = "\n".join(recipe("signoff-vref500"))
    assert "-j " not in text and "--jobs" not in text


def test_every_recipe_runs_on_the_pinned_code_paths():
    # a second makefile from standard input prints what a recipe's environment holds
    names = sorted(EXPORTED)
    probe = "pins:\n\t@" + " && ".join(f'echo "{name}=$${name}"' for name in names) + "\n"
    result = subprocess.run(["make", "--no-print-directory", "-f", "Makefile", "-f", "-", "pins"],
                            cwd=ROOT, input=probe, capture_output=True, text=True, timeout=60,
                            env={key: value for key, value in os.environ.items()
                                 if key not in PINS})
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [f"{name}={EXPORTED[name]}" for name in names]


def test_the_fit_and_the_predictions_run_on_the_fixed_maths_library():
    (name, value), = FIXED_MATHS.items()
    for target in ("fit", "fits", "predict", "predictions-vref500"):
        lines = [line for line in recipe(target) if "-m bortune fit" in line or
                 "-m bortune predict" in line]
        assert lines and all(f"{name}={value} " in line for line in lines), target
    # the benches of signoff run on the host's own variants
    assert not any(name in line for line in recipe("signoff-vref500") if "signoff run" in line)


def test_ci_exports_the_same_pins():
    text = (ROOT / ".ci" / "run").read_text()
    for name, value in EXPORTED.items():
        assert f'export {name}="{value}"' in text
    assert "GLIBC_TUNABLES" not in text
