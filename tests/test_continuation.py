import os
import shutil
from argparse import Namespace

import pytest

from bortune import continuation
from bortune.kit import Kit
from conftest import CASES, ROOT, bortune, one_line, path_without


def test_rows_and_temperatures_come_from_the_locked_limits():
    corners, rows, temps = continuation.limits("vref500", ROOT)
    assert [c["name"] for c in corners] == ["tt", "ss", "ff", "sf", "fs"]
    assert rows["dc_start_current"]["min"] == 0.1 and rows["dc_start_vref"]["min"] == 400
    assert temps == [-40, 27, 125]


def test_deck_gets_models_temperature_supply_and_netlist(tmp_path):
    bench = tmp_path / "dcsweep.sp"
    bench.write_text("title line\nXdut VDD 0 VREF vref500\n.end\n")
    corner = {"name": "ss", "process": "ss", "vdd": 1.62}
    text = continuation.deck_text(bench, Kit(), corner, -40, "/x/vref500.spice").splitlines()
    assert text[0] == "title line"
    assert text[1].endswith("sky130.lib.spice ss")
    assert text[2:5] == [".temp -40", ".param vdd=1.62", ".include /x/vref500.spice"]
    assert text[5] == "Xdut VDD 0 VREF vref500"


def test_missing_netlist_fails(tmp_path):
    (tmp_path / "signoff").mkdir()
    with pytest.raises(continuation.ContinuationError, match="missing"):
        continuation.check("vref500", tmp_path)


def test_pending_keys_skip_comments_and_blank_lines(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "pending").write_text(
        "# a comment\n\ncontinuation:vref500:dc_start_vref  reason words\n")
    assert continuation.pending_keys(tmp_path) == {"continuation:vref500:dc_start_vref"}


# judging

ROWS = {"dc_start_current": {"min": 0.1, "unit": "uA"},
        "dc_start_vref": {"min": 400, "unit": "mV"}}
LISTED = {"continuation:vref500:dc_start_current", "continuation:vref500:dc_start_vref"}


def judged(result, listed=frozenset()):
    return continuation.judge("vref500", ROWS, [("tt temp=27", result)], listed)


def test_figures_one_part_in_a_thousand_either_side_of_the_limits():
    lines, crashed, unlisted = judged({"idd_min_ua": 0.1001, "vref_min_mv": 400.4})
    assert [line.split(": ")[1] for line in lines] == ["met", "met"]
    assert crashed == [] and unlisted == []
    lines, crashed, unlisted = judged({"idd_min_ua": 0.0999, "vref_min_mv": 399.6})
    assert [line.split(": ")[1] for line in lines] == ["missed", "missed"]
    assert unlisted == ["dc_start_current tt temp=27", "dc_start_vref tt temp=27"]


def test_one_row_missed_and_the_other_met_in_both_orders():
    lines, _, unlisted = judged({"idd_min_ua": 0.0999, "vref_min_mv": 400.4})
    assert unlisted == ["dc_start_current tt temp=27"]
    lines, _, unlisted = judged({"idd_min_ua": 0.1001, "vref_min_mv": 399.6})
    assert unlisted == ["dc_start_vref tt temp=27"]


def test_a_pending_row_covers_a_miss_and_a_refusal_but_never_a_crash():
    _, crashed, unlisted = judged({"idd_min_ua": 0.0999, "vref_min_mv": 399.6}, LISTED)
    assert crashed == [] and unlisted == []
    _, crashed, unlisted = judged(continuation.Refused("restarted"), LISTED)
    assert crashed == [] and unlisted == []
    _, crashed, unlisted = judged(continuation.Refused("restarted"))
    assert len(unlisted) == 2
    lines, crashed, _ = judged(continuation.Crash("ngspice exited with 1"), LISTED)
    assert crashed == ["tt temp=27"]
    assert all("crashed: ngspice exited with 1" in line for line in lines)


def verdict(monkeypatch, capsys, result, listed):
    def check(cell, jobs=None):
        return continuation.judge(cell, ROWS, [("tt temp=27", result)], listed)
    monkeypatch.setattr(continuation, "check", check)
    status = continuation.run(Namespace(cell="vref500", jobs=None))
    return status, capsys.readouterr().out.splitlines()[-1]


def test_verdicts(monkeypatch, capsys):
    met = {"idd_min_ua": 0.1001, "vref_min_mv": 400.4}
    missed = {"idd_min_ua": 0.0999, "vref_min_mv": 400.4}
    assert verdict(monkeypatch, capsys, met, set()) == (0, "CONTINUATION PASS: 2 met, 0 open")
    assert verdict(monkeypatch, capsys, missed, LISTED) == \
        (0, "CONTINUATION OPEN: 1 met, 1 open")
    status, line = verdict(monkeypatch, capsys, missed, set())
    assert status == 1 and line.startswith("CONTINUATION FAIL: 1 unmet")
    status, line = verdict(monkeypatch, capsys, continuation.Crash("no vectors"), LISTED)
    assert status == 1 and line.startswith("CONTINUATION FAIL: 1 run(s) crashed")


def test_limits_without_a_row_are_refused(tmp_path):
    (tmp_path / "signoff").mkdir()
    shutil.copy(CASES / "continuation" / "no_vref_row.limits.toml",
                tmp_path / "signoff" / "vref500.limits.toml")
    with pytest.raises(continuation.ContinuationError, match="dc_start_vref"):
        continuation.limits("vref500", tmp_path)


# runs

def run_root(tmp_path, netlist):
    """A project root holding the limits, the pending list, the bench and an extracted netlist."""
    shutil.copytree(ROOT / "signoff", tmp_path / "signoff")
    benches = tmp_path / "build" / "views" / "vref500" / "benches"
    benches.mkdir(parents=True)
    shutil.copy(ROOT / "designs" / "vref500" / "benches" / "dcsweep.sp", benches)
    (tmp_path / "build" / "extracted").mkdir()
    shutil.copy(netlist, tmp_path / "build" / "extracted" / "vref500.spice")
    return tmp_path


def test_a_failing_ngspice_fails_the_check_though_every_row_is_pending(tmp_path):
    root = run_root(tmp_path, CASES / "continuation" / "vref500_truncated.spice")
    calls = tmp_path / "calls"
    fake = f"{CASES / 'bin'}{os.pathsep}{os.environ['PATH']}"
    result = bortune(root, "continuation", "vref500", "--jobs", "2",
                     env={"PATH": fake, "BORTUNE_TEST_CALLS": str(calls),
                          "PYTHONPATH": str(ROOT)})
    assert result.returncode == 1
    assert len(calls.read_text().splitlines()) == 15
    assert result.stdout.splitlines()[-1].startswith("CONTINUATION FAIL: 15 run(s) crashed")
    assert "continuation: 15 of 15 runs done" in result.stderr.splitlines()


def test_a_truncated_netlist_fails_the_check_in_ngspice_itself(tmp_path):
    root = run_root(tmp_path, CASES / "continuation" / "vref500_truncated.spice")
    result = bortune(root, "continuation", "vref500", "--jobs", "2",
                     env={"PYTHONPATH": str(ROOT)})
    assert result.returncode == 1, result.stdout
    assert result.stdout.splitlines()[-1].startswith("CONTINUATION FAIL: 15 run(s) crashed")
    progress = [line for line in result.stderr.splitlines() if line.startswith("continuation:")]
    assert progress[0] == "continuation: 1 of 15 runs done" and len(progress) == 15


def test_without_ngspice_the_check_names_it(tmp_path):
    root = run_root(tmp_path, CASES / "continuation" / "vref500_truncated.spice")
    line = one_line(bortune(root, "continuation", "vref500",
                            env={"PATH": path_without(tmp_path, "ngspice"),
                                 "PYTHONPATH": str(ROOT)}))
    assert line == "bortune continuation: ngspice is not on the PATH"


def test_help_is_not_a_cell_name():
    result = bortune(ROOT, "continuation", "--help")
    assert result.returncode == 0 and result.stdout.startswith("usage:")


def test_runs_at_a_time_follow_the_affinity(tmp_path, monkeypatch):
    root = run_root(tmp_path, CASES / "continuation" / "vref500_truncated.spice")
    counts = []

    def run_all(function, jobs, workers, what):
        counts.append(workers)
        return [continuation.Crash("not run")] * len(jobs)

    monkeypatch.setattr(continuation.files, "run_all", run_all)
    monkeypatch.setattr(continuation.files.os, "sched_getaffinity", lambda pid: {0, 1})
    monkeypatch.setattr(continuation.files.os, "cpu_count", lambda: 8)
    continuation.check("vref500", root)
    continuation.check("vref500", root, jobs=3)
    assert counts == [2, 3]
