import os
import shutil
import sys
from argparse import Namespace

import numpy as np
import pytest

from bortune import continuation, measure
from bortune.kit import Kit, library_lines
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
    models = library_lines(Kit().models, "ss")
    assert text[0] == "title line"
    assert text[1:len(models) + 1] == models
    assert text[len(models) + 1:] == [".temp -40", ".param vdd=1.62", ".include /x/vref500.spice",
                                      "Xdut VDD 0 VREF vref500", ".end"]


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


ONE = continuation.OneBranch("the downward and return sweeps agree")
AGREE = continuation.Agree("VREF 0.5 uV and 0.0002 % of the supply current apart at 1.62 V")
MET = {"idd_min_ua": 0.1001, "vref_min_mv": 400.4}


def judged(result, listed=frozenset(), branches=ONE, modes=AGREE):
    return continuation.judge("vref500", ROWS, [("tt temp=27", result, branches, modes)],
                              listed)


def row_words(verdict):
    return [text.split(":")[0] for text in verdict.rows]


def test_figures_one_part_in_a_thousand_either_side_of_the_limits():
    verdict = judged({"idd_min_ua": 0.1001, "vref_min_mv": 400.4})
    assert row_words(verdict) == ["met", "met"]
    assert verdict.crashed == [] and verdict.unlisted == [] and verdict.split == []
    verdict = judged({"idd_min_ua": 0.0999, "vref_min_mv": 399.6})
    assert row_words(verdict) == ["missed", "missed"]
    assert verdict.unlisted == ["dc_start_current tt temp=27", "dc_start_vref tt temp=27"]


def test_one_row_missed_and_the_other_met_in_both_orders():
    assert judged({"idd_min_ua": 0.0999, "vref_min_mv": 400.4}).unlisted == \
        ["dc_start_current tt temp=27"]
    assert judged({"idd_min_ua": 0.1001, "vref_min_mv": 399.6}).unlisted == \
        ["dc_start_vref tt temp=27"]


def test_a_pending_row_covers_a_miss_and_a_refusal_but_never_a_crash():
    verdict = judged({"idd_min_ua": 0.0999, "vref_min_mv": 399.6}, LISTED)
    assert verdict.crashed == [] and verdict.unlisted == []
    verdict = judged(continuation.Refused("restarted"), LISTED)
    assert verdict.crashed == [] and verdict.unlisted == []
    assert len(judged(continuation.Refused("restarted")).unlisted) == 2
    verdict = judged(continuation.Crash("ngspice exited with 1"), LISTED,
                     continuation.NotCompared("the upward run wrote no sweep to compare with"),
                     continuation.NotCompared("the upward run crashed"))
    assert verdict.crashed == ["tt temp=27"]
    assert all("crashed: ngspice exited with 1" in line for line in verdict.lines[:2])


def test_each_point_prints_its_two_rows_a_hysteresis_line_and_a_modes_line():
    verdict = judged(MET)
    assert verdict.lines == [
        "dc_start_current tt temp=27: met: 0.1001 uA (at least 0.1)",
        "dc_start_vref tt temp=27: met: 400.4 mV (at least 400)",
        "hysteresis tt temp=27: one branch: the downward and return sweeps agree",
        "modes tt temp=27: agree: VREF 0.5 uV and 0.0002 % of the supply current apart at "
        "1.62 V"]


def verdict_line(monkeypatch, capsys, result, listed, branches=ONE, modes=AGREE):
    """Exit status and all printed lines of run over one point."""
    def check(cell, jobs=None):
        return continuation.judge(cell, ROWS, [("tt temp=27", result, branches, modes)], listed)
    monkeypatch.setattr(continuation, "check", check)
    status = continuation.run(Namespace(cell="vref500", jobs=None))
    return status, capsys.readouterr().out.splitlines()


def test_verdicts(monkeypatch, capsys):
    missed = {"idd_min_ua": 0.0999, "vref_min_mv": 400.4}
    status, lines = verdict_line(monkeypatch, capsys, MET, set())
    assert (status, lines[-1]) == (0, "CONTINUATION PASS: 2 met, 0 open")
    status, lines = verdict_line(monkeypatch, capsys, missed, LISTED)
    assert (status, lines[-1]) == (0, "CONTINUATION OPEN: 1 met, 1 open")
    status, lines = verdict_line(monkeypatch, capsys, missed, set())
    assert status == 1 and lines[-1].startswith("CONTINUATION FAIL: 1 unmet")
    status, lines = verdict_line(monkeypatch, capsys, continuation.Crash("no vectors"), LISTED)
    assert status == 1 and lines[-1].startswith("CONTINUATION FAIL: 1 run(s) crashed")


def test_limits_without_a_row_are_refused(tmp_path):
    (tmp_path / "signoff").mkdir()
    shutil.copy(CASES / "continuation" / "no_vref_row.limits.toml",
                tmp_path / "signoff" / "vref500.limits.toml")
    with pytest.raises(continuation.ContinuationError, match="dc_start_vref"):
        continuation.limits("vref500", tmp_path)


# the hysteresis deck

def test_hysteresis_deck_keeps_the_header_and_dut_and_sweeps_down_then_up(tmp_path):
    bench = tmp_path / "dcsweep.sp"
    bench.write_text("title line\nXdut VDD 0 VREF vref500\n.option gmin=1e-15\nVSUP VDD 0 0\n"
                     ".control\nop\ndc VSUP 0 1.98 0.01\n.endc\n.end\n")
    corner = {"name": "ss", "process": "ss", "vdd": 1.62}
    text = continuation.hysteresis_text(bench, Kit(), corner, -40, "/x/vref500.spice")
    models = library_lines(Kit().models, "ss")
    lines = text.splitlines()
    assert lines[0] == "title line" and lines[1:len(models) + 1] == models
    del lines[1:len(models) + 1]
    assert lines[1:8] == [".temp -40", ".param vdd=1.62", ".include /x/vref500.spice",
                          "Xdut VDD 0 VREF vref500", ".option gmin=1e-15", "VSUP VDD 0 0",
                          ".control"]
    # the bench's own control section is gone; the working point at 1.98 V comes first
    assert "dc VSUP 0 1.98 0.01" in lines and lines.count(".control") == 1
    down, back = lines.index("dc VSUP 1.98 0 -0.01"), lines.index("dc VSUP 0 1.98 0.01")
    assert lines[down - 3:down] == ["alter VSUP dc = 1.98", "op",
                                    'echo "bortune: downward sweep starts"']
    assert lines[back - 3:back] == ["alter VSUP dc = 0", "op",
                                    'echo "bortune: return sweep starts"']
    assert down < back and lines[-1] == ".end"


def test_a_bench_without_its_supply_or_control_section_is_refused(tmp_path):
    bench = tmp_path / "dcsweep.sp"
    bench.write_text("title\nXdut VDD 0 VREF vref500\nVSUP VDD 0 0\n.end\n")
    with pytest.raises(continuation.ContinuationError, match="no .control section"):
        continuation.bench_header(bench)
    bench.write_text("title\nXdut VDD 0 VREF vref500\nVX VDD 0 0\n.control\n.endc\n")
    with pytest.raises(continuation.ContinuationError, match="no source VSUP"):
        continuation.bench_header(bench)


# the hysteresis comparison

GRID = np.arange(199) * 0.01
VREF_V, CURRENT_A = 0.49, -1e-6


def table(vdd, vref=VREF_V, current=CURRENT_A):
    return np.array([vdd, vref + 0 * vdd, current + 0 * vdd])


def upward(transient=False):
    return continuation.Sweep(table(GRID), transient)


def legs(down=None, back=None, restarts=(0, 0), transient=False):
    """Legs that follow the upward sweep but where down or back say (columns by supply)."""
    sweeps = {"downward": continuation.Sweep(table(1.98 - GRID), transient),
              "return": continuation.Sweep(table(GRID), False)}
    for leg, change in (("downward", down), ("return", back)):
        for (vdd, column), value in (change or {}).items():
            columns = sweeps[leg].table
            columns[column][np.argmin(np.abs(columns[0] - vdd))] = value
    return continuation.Legs(sweeps, dict(zip(continuation.LEGS, restarts)))


def test_the_same_sweeps_both_ways_are_one_branch():
    assert isinstance(continuation.compare(upward(), legs()), continuation.OneBranch)


def test_vref_just_past_the_tolerance_fails_and_just_inside_passes():
    past = continuation.compare(upward(), legs(down={(1.8, 1): VREF_V + 1.001e-3}))
    assert isinstance(past, continuation.TwoBranches)
    assert past == "at 1.80 V the downward sweep gives VREF 491.0 mV, the upward one 490.0 mV " \
                   "(1 of 74 points differ)"
    inside = continuation.compare(upward(), legs(down={(1.8, 1): VREF_V + 0.999e-3}))
    assert isinstance(inside, continuation.OneBranch)


def test_current_just_past_one_percent_and_a_nanoampere_fails_and_just_inside_passes():
    tolerance = 0.01 * 1e-6 + 1e-9
    past = continuation.compare(upward(), legs(down={(1.7, 2): CURRENT_A - 1.001 * tolerance}))
    assert isinstance(past, continuation.TwoBranches)
    assert past.startswith("at 1.70 V the downward sweep gives a supply current of 1.011 uA, "
                           "the upward one 1 uA")
    inside = continuation.compare(upward(), legs(down={(1.7, 2): CURRENT_A - 0.999 * tolerance}))
    assert isinstance(inside, continuation.OneBranch)


@pytest.mark.parametrize("leg", ["down", "back"])
@pytest.mark.parametrize("column, offset", [(1, 0.05), (1, -0.05), (2, 2e-7), (2, -2e-7)])
def test_a_leg_above_or_below_the_upward_sweep_fails(leg, column, offset):
    base = VREF_V if column == 1 else CURRENT_A
    verdict = continuation.compare(upward(), legs(**{leg: {(1.9, column): base + offset}}))
    assert isinstance(verdict, continuation.TwoBranches)
    assert verdict.startswith("at 1.90 V the " + ("downward" if leg == "down" else "return"))


def test_the_upward_sweep_off_its_legs_fails_the_same_in_both_orders():
    # the upward sweep above both legs, then below them, by the same amount
    for sign in (1, -1):
        sweep = continuation.Sweep(table(GRID, vref=VREF_V + sign * 0.01), False)
        verdict = continuation.compare(sweep, legs())
        assert isinstance(verdict, continuation.TwoBranches)
        assert "(74 of 74 points differ)" in verdict


def test_the_worst_point_is_named_and_points_below_the_window_do_not_count():
    verdict = continuation.compare(upward(), legs(down={(1.65, 1): 0.5, (1.9, 1): 0.6,
                                                        (1.0, 1): 0.9}))
    assert verdict.startswith("at 1.90 V the downward sweep gives VREF 600.0 mV")
    assert "(2 of 74 points differ)" in verdict


def test_a_restart_refuses_agreeing_legs_but_excuses_no_second_solution():
    refused = continuation.compare(upward(), legs(restarts=(1, 0)))
    assert isinstance(refused, continuation.Refused)
    assert refused.startswith("the downward sweep restarted 1 time(s) after the first point")
    split = continuation.compare(upward(), legs(down={(1.8, 1): 0.3}, restarts=(1, 0)))
    assert isinstance(split, continuation.TwoBranches)
    assert split.endswith("; the downward sweep restarted 1 time(s) after the first point)")


def test_a_difference_after_a_transient_op_is_refused_not_failed():
    for up_transient, leg_transient in ((True, False), (False, True)):
        verdict = continuation.compare(upward(up_transient),
                                       legs(down={(1.8, 1): 0.3}, transient=leg_transient))
        assert isinstance(verdict, continuation.Refused)
        assert "transient op" in verdict


def test_no_upward_sweep_or_a_crashed_hysteresis_run_compares_nothing():
    assert isinstance(continuation.compare(None, legs()), continuation.NotCompared)
    crash = continuation.Crash("ngspice exited with 1")
    assert continuation.compare(upward(), crash) is crash
    off_grid = continuation.Sweep(table(GRID + 0.005), False)
    assert "no point at" in continuation.compare(off_grid, legs())


# the hysteresis run's outputs

STEPPING = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"


def hysteresis_log(down_alone="", down_sweep="", back_alone="", back_sweep=""):
    marks = continuation.MARKS
    return "\n".join(["Circuit: vref500 dcsweep bench", marks["downward"][0], down_alone,
                      marks["downward"][1], down_sweep, marks["return"][0], back_alone,
                      marks["return"][1], back_sweep, continuation.END_MARK, ""])


def write_table(path, vdd):
    rows = [" v-sweep v(VREF) i(VSUP)"]
    rows += [f" {v:.8e} {VREF_V:.8e} {CURRENT_A:.8e}" for v in vdd]
    path.write_text("\n".join(rows) + "\n")


def hysteresis_folder(folder, log):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text(log)
    write_table(folder / "hysteresis_down.txt", 1.98 - GRID)
    write_table(folder / "hysteresis_return.txt", GRID)
    return folder


def test_stepping_of_each_leg_counts_for_that_leg_only(tmp_path):
    folder = hysteresis_folder(tmp_path, hysteresis_log(down_sweep=STEPPING))
    assert continuation.read_legs(folder).restarts == {"downward": 1, "return": 0}
    folder = hysteresis_folder(tmp_path, hysteresis_log(STEPPING, STEPPING, STEPPING, STEPPING))
    assert continuation.read_legs(folder).restarts == {"downward": 0, "return": 0}
    folder = hysteresis_folder(tmp_path, hysteresis_log(back_sweep=STEPPING * 2))
    assert continuation.read_legs(folder).restarts == {"downward": 0, "return": 2}


def test_a_transient_op_is_noted_for_its_leg(tmp_path):
    transient = "Note: Transient op started\nNote: Transient op finished successfully\n"
    legs_read = continuation.read_legs(hysteresis_folder(tmp_path,
                                                         hysteresis_log(down_sweep=transient)))
    assert legs_read.sweeps["downward"].transient and not legs_read.sweeps["return"].transient


def test_a_transient_op_of_the_lone_solution_is_noted_but_is_no_restart(tmp_path):
    transient = "Note: Transient op started\nNote: Transient op finished successfully\n"
    legs_read = continuation.read_legs(hysteresis_folder(tmp_path,
                                                         hysteresis_log(back_alone=transient)))
    assert legs_read.sweeps["return"].transient and not legs_read.sweeps["downward"].transient
    assert legs_read.restarts == {"downward": 0, "return": 0}


def test_a_transient_op_before_the_upward_mark_is_noted(tmp_path):
    write_table(tmp_path / "dcsweep.txt", GRID)
    (tmp_path / "run.log").write_text("Note: Transient op started\n" + measure.SWEEP_MARK + "\n")
    assert continuation.read_upward(tmp_path).transient


def test_a_gmin_restart_in_the_downward_log_is_refused_not_passed(tmp_path, monkeypatch,
                                                                  capsys):
    folder = hysteresis_folder(tmp_path, hysteresis_log(down_sweep=STEPPING))
    branches = continuation.compare(upward(), continuation.read_legs(folder))
    assert isinstance(branches, continuation.Refused)
    verdict = judged(MET, LISTED, branches)
    assert row_words(verdict) == ["refused", "refused"]
    assert verdict.lines[-2].startswith("hysteresis tt temp=27: refused: the downward sweep "
                                        "restarted 1 time(s)")
    status, lines = verdict_line(monkeypatch, capsys, MET, LISTED, branches)
    assert (status, lines[-1]) == (0, "CONTINUATION OPEN: 0 met, 2 open")
    status, lines = verdict_line(monkeypatch, capsys, MET, set(), branches)
    assert (status, lines[-1]) == (1, "CONTINUATION FAIL: 2 unmet and not in signoff/pending")


def test_a_second_solution_fails_both_rows_whatever_the_pending_list(monkeypatch, capsys):
    branches = continuation.compare(upward(), legs(down={(1.8, 1): 0.3}))
    status, lines = verdict_line(monkeypatch, capsys, MET, LISTED, branches)
    assert status == 1
    assert lines == [
        "dc_start_current tt temp=27: failed: a second DC solution, see the hysteresis line",
        "dc_start_vref tt temp=27: failed: a second DC solution, see the hysteresis line",
        "hysteresis tt temp=27: two branches: at 1.80 V the downward sweep gives VREF 300.0 mV, "
        "the upward one 490.0 mV (1 of 74 points differ)",
        "modes tt temp=27: agree: VREF 0.5 uV and 0.0002 % of the supply current apart at 1.62 V",
        "CONTINUATION FAIL: 1 point(s) with a second DC solution (tt temp=27)"]


@pytest.mark.parametrize("damage, message", [
    (lambda folder: (folder / "hysteresis_down.txt").unlink(), "cannot read"),
    (lambda folder: (folder / "hysteresis_down.txt").write_text(" v-sweep v(VREF) i(VSUP)\n"
                                                                " 1.98 abc -1e-6\n"),
     "not a number"),
    (lambda folder: write_table(folder / "hysteresis_down.txt", GRID), "must fall"),
    (lambda folder: (folder / "run.log").write_text("Circuit: no marks\n"), "no mark"),
])
def test_a_missing_or_garbled_downward_output_fails_in_one_line(tmp_path, monkeypatch, capsys,
                                                                 damage, message):
    folder = hysteresis_folder(tmp_path, hysteresis_log())
    damage(folder)
    branches = continuation.compare(upward(), continuation.read_legs(folder))
    assert isinstance(branches, continuation.Crash) and message in branches
    status, lines = verdict_line(monkeypatch, capsys, MET, LISTED, branches)
    assert status == 1
    assert [line for line in lines if message in line] == \
        [f"hysteresis tt temp=27: crashed: {branches}"]
    assert lines[-1] == "CONTINUATION FAIL: 1 run(s) crashed or wrote no vectors " \
                        "(tt temp=27 hysteresis)"


FAKE_NGSPICE = """#!/bin/sh
# writes the first point's own stepping to stderr on either side of the mark on stdout, as
# ngspice does, and a clean upward sweep
echo "Note: Starting dynamic gmin stepping" >&2
echo "bortune: upward sweep starts"
echo "Note: Starting dynamic gmin stepping" >&2
{PYTHON} -c "
rows = [' v-sweep v(VREF) i(VSUP)'] + [' %.8e 4.9e-01 -1e-06' % (i * 0.01) for i in range(199)]
open('dcsweep.txt', 'w').write(chr(10).join(rows) + chr(10))"
"""


def test_stepping_on_stderr_stays_on_its_side_of_the_mark(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    fake = folder / "ngspice"
    fake.write_text(FAKE_NGSPICE.replace("{PYTHON}", sys.executable))
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    bench = tmp_path / "dcsweep.sp"
    bench.write_text("title\nVSUP VDD 0 0\n.control\ndc VSUP 0 1.98 0.01\n.endc\n.end\n")
    corner = {"name": "tt", "process": "tt", "vdd": 1.8}
    result = continuation.run_one(("upward", bench, Kit(), corner, 27, "/x.spice",
                                   tmp_path / "run"))
    assert result == {"idd_min_ua": pytest.approx(1.0), "vref_min_mv": pytest.approx(490.0)}
    log = (tmp_path / "run" / "run.log").read_text().splitlines()
    assert log.index("bortune: upward sweep starts") == 1


# the upward deck's node table

BENCH = ROOT / "designs" / "vref500" / "benches" / "dcsweep.sp"


def test_the_upward_deck_writes_every_vector_right_after_its_sweep():
    corner = {"name": "tt", "process": "tt", "vdd": 1.8}
    lines = continuation.upward_text(BENCH, Kit(), corner, 27, "/x/vref500.spice").splitlines()
    sweep = lines.index("dc VSUP 0 1.98 0.01")
    assert lines[sweep + 1:sweep + 3] == ["wrdata nodes.txt all",
                                          "wrdata dcsweep.txt v(VREF) i(VSUP)"]
    # otherwise the deck is the bench's own
    lines.remove("wrdata nodes.txt all")
    assert lines == continuation.deck_text(BENCH, Kit(), corner, 27,
                                           "/x/vref500.spice").splitlines()


def test_a_bench_without_a_dc_sweep_in_its_control_section_is_refused_in_one_line(tmp_path):
    bench = tmp_path / "dcsweep.sp"
    bench.write_text("title\ndc VSUP 0 1.98 0.01\nVSUP VDD 0 0\n.control\nop\n.endc\n.end\n")
    with pytest.raises(continuation.ContinuationError, match="has no dc sweep"):
        continuation.upward_lines(bench)
    root = run_root(tmp_path / "root", CASES / "continuation" / "vref500_truncated.spice")
    shutil.copy(bench, root / "build" / "views" / "vref500" / "benches" / "dcsweep.sp")
    line = one_line(bortune(root, "continuation", "vref500", env={"PYTHONPATH": str(ROOT)}))
    assert line.startswith("bortune continuation: ") and \
        line.endswith("dcsweep.sp has no dc sweep in a .control section")


# the mode deck

def nodes_at(vref=VREF_V, current=CURRENT_A, extra=()):
    """The upward sweep's nodes at each supply of the mode comparison, all alike but the supply."""
    return {supply: {"vdd": supply, "vref": vref, "xdut.a": 0.4,
                     **{name: 0.1 for name in extra}, "vsup#branch": current}
            for supply in continuation.MODE_SUPPLIES_V}


def test_the_mode_deck_holds_a_copy_at_each_supply_with_its_own_nodesets(tmp_path):
    bench = tmp_path / "dcsweep.sp"
    bench.write_text("title\n* the DUT\nXdut VDD 0 VREF\n+ vref500\n.option gmin=1e-15\n"
                     "+ reltol=1e-3\nVSUP VDD 0 0\n.control\nop\n.endc\n.end\n")
    corner = {"name": "ss", "process": "ss", "vdd": 1.62}
    nodes = nodes_at(extra=[f"xdut.n{number}" for number in range(7)])
    lines = continuation.modes_text(bench, Kit(), corner, -40, "/x/vref500.spice",
                                    nodes).splitlines()
    models = library_lines(Kit().models, "ss")
    assert lines[:len(models) + 11] == ["title", *models, ".temp -40", ".param vdd=1.62",
                          ".include /x/vref500.spice", ".option gmin=1e-15", "+ reltol=1e-3",
                          ".subckt bortune_bench_copy", "Xdut VDD 0 VREF", "+ vref500",
                          "VSUP VDD 0 0", ".ends"]
    copies = [line for line in lines if line.startswith("Xcopy")]
    assert copies == [f"Xcopy{index} bortune_bench_copy" for index in range(5)]
    first, second = lines.index("Xcopy0 bortune_bench_copy"), lines.index(copies[1])
    settings = [line.split()[1:] for line in lines[first + 1:second]]
    assert all(line.startswith(".nodeset ") for line in lines[first + 1:second])
    assert [len(group) for group in settings] == [8, 2]
    assert settings[0][:3] == ["v(xcopy0.vdd)=1.62", "v(xcopy0.vref)=0.49",
                               "v(xcopy0.xdut.a)=0.4"]
    assert not any("#" in setting for group in settings for setting in group)
    assert "v(xcopy4.vdd)=1.98" in lines[lines.index(copies[4]) + 1]
    control = lines[lines.index(".control"):]
    assert control == [".control", "set wr_singlescale", "set wr_vecnames",
                       "alter v.xcopy0.vsup dc = 1.62", "alter v.xcopy1.vsup dc = 1.71",
                       "alter v.xcopy2.vsup dc = 1.8", "alter v.xcopy3.vsup dc = 1.89",
                       "alter v.xcopy4.vsup dc = 1.98", "op", "wrdata modes.txt all", ".endc",
                       ".end"]


# what the mode comparison reads

NODE_NAMES = ["v-sweep", "vdd", "vref", "xdut.a", "m.xdut.x0.msky130_fd_pr__pfet_01v8#body",
              "v-sweep", "vsup#branch"]


def write_nodes(path, vdd=GRID, names=NODE_NAMES):
    rows = [" " + " ".join(names)]
    rows += [f" {v:.8e} {v:.8e} {VREF_V:.8e} 4e-01 {v:.8e} {v:.8e} {CURRENT_A:.8e}" for v in vdd]
    path.write_text("\n".join(rows) + "\n")


def test_the_upward_nodes_are_read_at_each_supply_without_device_internal_nodes(tmp_path):
    write_nodes(tmp_path / "nodes.txt")
    nodes = continuation.read_nodes(tmp_path)
    assert list(nodes) == [1.62, 1.71, 1.8, 1.89, 1.98]
    assert nodes[1.71] == {"vdd": pytest.approx(1.71), "vref": VREF_V, "xdut.a": 0.4,
                           "vsup#branch": CURRENT_A}


@pytest.mark.parametrize("damage, message", [
    (lambda path: path.unlink(), "cannot read"),
    (lambda path: path.write_text(" v-sweep vref vsup#branch\n 1.62 abc -1e-6\n"), "not a number"),
    (lambda path: write_nodes(path, names=[name.replace("vref", "vout") for name in NODE_NAMES]),
     "holds no vector vref"),
    (lambda path: write_nodes(path, names=[name.replace("vsup", "vdd") for name in NODE_NAMES]),
     "holds no vector vsup#branch"),
    (lambda path: write_nodes(path, vdd=GRID + 0.005), "has no point at 1.62 V"),
])
def test_a_missing_or_garbled_node_table_fails_the_mode_comparison(tmp_path, monkeypatch, capsys,
                                                                   damage, message):
    folder = tmp_path / "tt_27"
    folder.mkdir()
    write_nodes(folder / "nodes.txt")
    damage(folder / "nodes.txt")
    with pytest.raises(continuation.measure.MeasureError, match=message):
        continuation.read_nodes(folder)
    corner = {"name": "tt", "process": "tt", "vdd": 1.8}
    jobs = [("upward", BENCH, Kit(), corner, 27, "/x.spice", folder),
            ("hysteresis", BENCH, Kit(), corner, 27, "/x.spice", tmp_path / "tt_27_hysteresis")]
    standing, wanted = continuation.mode_jobs([(corner, 27)], [MET, legs()], jobs)
    assert wanted == [] and isinstance(standing[0], continuation.Crash)
    assert standing[0].startswith("the upward run's node table: ") and message in standing[0]
    status, lines = verdict_line(monkeypatch, capsys, MET, LISTED, ONE, standing[0])
    assert status == 1
    assert lines[:2] == ["dc_start_current tt temp=27: crashed: the mode comparison, see the "
                         "modes line",
                         "dc_start_vref tt temp=27: crashed: the mode comparison, see the modes "
                         "line"]
    assert lines[3] == f"modes tt temp=27: crashed: {standing[0]}"
    assert lines[-1] == "CONTINUATION FAIL: 1 run(s) crashed or wrote no vectors (tt temp=27 modes)"


def test_the_mode_comparison_runs_after_an_upward_run_that_wrote_its_nodes(tmp_path):
    corner = {"name": "tt", "process": "tt", "vdd": 1.8}
    folders = [tmp_path / name for name in ("tt_27", "tt_125")]
    folders[0].mkdir()
    write_nodes(folders[0] / "nodes.txt")
    jobs = [("upward", BENCH, Kit(), corner, temp, "/x.spice", folder)
            for temp, folder in zip((27, 125), folders)]
    standing, wanted = continuation.mode_jobs(
        [(corner, 27), (corner, 125)], [continuation.Refused("restarted"),
                                        continuation.Crash("ngspice exited with 1")], jobs)
    # a refused sweep still holds DC solutions to compare; a crashed one holds nothing
    assert standing[0] is None
    assert standing[1] == "the upward run crashed"
    assert isinstance(standing[1], continuation.NotCompared)
    (kind, _, _, _, temp, _, folder, nodes), = wanted
    assert (kind, temp, folder) == ("modes", 27, tmp_path / "tt_27_modes")
    assert nodes[1.98]["vref"] == VREF_V


def test_hysteresis_runs_wherever_it_can_change_a_verdict(tmp_path):
    corner = {"name": "tt", "process": "tt", "vdd": 1.8}
    cases = [  # upward result, whether its sweep ran the transient op, whether the legs run
        (continuation.Refused("restarted"), True, False),
        (continuation.Refused("restarted"), False, True),
        ({"idd_min_ua": 1.0, "vref_min_mv": 490.0}, True, True),
        ({"idd_min_ua": 1.0, "vref_min_mv": 490.0}, False, True),
        (continuation.Crash("ngspice exited with 1"), None, True),
    ]
    jobs = [("upward", BENCH, Kit(), corner, 27, "/x.spice", tmp_path / f"tt_{index}")
            for index in range(len(cases))]
    sweeps = [None if transient is None else continuation.Sweep(None, transient)
              for _, transient, _ in cases]
    standing, wanted = continuation.hysteresis_jobs([result for result, _, _ in cases], sweeps,
                                                    jobs)
    assert [item is None for item in standing] == [runs for _, _, runs in cases]
    assert isinstance(standing[0], continuation.NotCompared)
    assert "transient op" in standing[0]
    assert [job[0] for job in wanted] == ["hysteresis"] * 4
    assert [job[-1].name for job in wanted] == [f"tt_{index}_hysteresis" for index in (1, 2, 3, 4)]


def test_a_left_out_hysteresis_run_leaves_the_rows_refused(monkeypatch, capsys):
    branches = continuation.NotCompared("not run, because the upward sweep is refused and ran "
                                        "ngspice's transient op")
    verdict = continuation.judge("vref500", ROWS, [("tt temp=-40", continuation.Refused(
        "the upward sweep restarted 30 time(s)"), branches, continuation.Agree("close"))], LISTED)
    assert row_words(verdict) == ["refused", "refused"]
    assert verdict.lines[-2] == ("hysteresis tt temp=-40: not compared: not run, because the "
                                 "upward sweep is refused and ran ngspice's transient op")
    assert verdict.split == [] and verdict.crashed == []


def test_fill_puts_the_results_in_the_open_places():
    assert continuation.fill([None, "a", None], [1, 2]) == [1, "a", 2]


def kit_names(index):
    return [f"xcopy{index}.vdd", f"xcopy{index}.vref", f"xcopy{index}.xdut.a",
            f"v.xcopy{index}.vsup#branch"]


def write_modes(folder, log="Note: Simulation executed from .control section\n"):
    """A modes table as ngspice writes it for an op, with one vector ahead of the named ones."""
    names = ["xcopy0.xdut.a"] + [name for index in range(5) for name in kit_names(index)]
    values = [0.4] + [value for supply in continuation.MODE_SUPPLIES_V
                      for value in (supply, VREF_V + 1e-4, 0.4, CURRENT_A)]
    (folder / "modes.txt").write_text(" " + " ".join(names) + "\n " +
                                      " ".join(f"{value:.8e}" for value in values) + "\n")
    (folder / "run.log").write_text(log)


def test_the_kit_s_solution_is_read_under_the_upward_names(tmp_path):
    write_modes(tmp_path)
    solution = continuation.read_modes(tmp_path, nodes_at())
    assert isinstance(solution, continuation.KitSolution) and not solution.stepped
    assert solution.nodes[1.89] == {"vdd": 1.89, "vref": pytest.approx(VREF_V + 1e-4),
                                    "xdut.a": 0.4, "vsup#branch": CURRENT_A}
    write_modes(tmp_path, "Note: Starting dynamic gmin stepping\n")
    solution = continuation.read_modes(tmp_path, nodes_at())
    assert solution.stepped
    assert continuation.compare_modes(nodes_at(), solution).endswith(
        " at 1.98 V (the kit's op stepped from the nodesets)")


@pytest.mark.parametrize("damage, message", [
    (lambda folder: (folder / "modes.txt").unlink(), "cannot read"),
    (lambda folder: (folder / "modes.txt").write_text(" xcopy0.vref\n abc\n"), "not a number"),
    (lambda folder: (folder / "modes.txt").write_text(
        (folder / "modes.txt").read_text().replace("xcopy3.vref", "xcopy3.vout")),
     "holds no vector xcopy3.vref"),
    (lambda folder: (folder / "modes.txt").write_text(
        (folder / "modes.txt").read_text() + (folder / "modes.txt").read_text().splitlines()[1]),
     "expected one operating point"),
    (lambda folder: (folder / "run.log").unlink(), "run.log"),
])
def test_a_missing_or_garbled_mode_output_fails_in_one_line(tmp_path, monkeypatch, capsys,
                                                            damage, message):
    write_modes(tmp_path)
    damage(tmp_path)
    modes = continuation.compare_modes(nodes_at(), continuation.read_modes(tmp_path, nodes_at()))
    assert isinstance(modes, continuation.Crash) and message in modes
    status, lines = verdict_line(monkeypatch, capsys, MET, LISTED, ONE, modes)
    assert status == 1
    assert [line for line in lines if message in line] == [f"modes tt temp=27: crashed: {modes}"]
    assert lines[-1] == "CONTINUATION FAIL: 1 run(s) crashed or wrote no vectors (tt temp=27 modes)"


# the mode comparison

def kit(changes=None, stepped=False):
    """The upward sweep's nodes as the kit's solution, but where changes say (by supply, name)."""
    nodes = nodes_at()
    for (supply, name), value in (changes or {}).items():
        nodes[supply][name] = value
    return continuation.KitSolution(nodes, stepped)


def test_the_same_point_in_both_modes_agrees():
    verdict = continuation.compare_modes(nodes_at(), kit())
    assert isinstance(verdict, continuation.Agree)
    assert verdict == "VREF 0 uV and 0 % of the supply current apart at 1.62 V, 0 uV and 0 % at " \
                      "1.71 V, 0 uV and 0 % at 1.80 V, 0 uV and 0 % at 1.89 V, 0 uV and 0 % at " \
                      "1.98 V"


@pytest.mark.parametrize("sign", [1, -1])
def test_vref_just_past_two_millivolts_either_way_disagrees_and_just_inside_agrees(sign):
    shifted = VREF_V + sign * 2.002e-3
    past = continuation.compare_modes(nodes_at(), kit({(1.8, "vref"): shifted}))
    assert isinstance(past, continuation.Disagree)
    assert past.startswith(f"at 1.80 V the kit's mode gives VREF {shifted * 1e3:.1f} mV and 1 uA, "
                           "the default one 490.0 mV and 1 uA; VREF 0 uV and 0 % of")
    assert "2 mV and 0 % at 1.80 V" in past
    inside = continuation.compare_modes(nodes_at(), kit({(1.8, "vref"): VREF_V + sign * 1.998e-3}))
    assert isinstance(inside, continuation.Agree) and "2 mV and 0 % at 1.80 V" in inside


@pytest.mark.parametrize("sign", [1, -1])
def test_current_just_past_one_percent_and_a_nanoampere_either_way_disagrees(sign):
    tolerance = 0.01 * 1e-6 + 1e-9
    past = continuation.compare_modes(
        nodes_at(), kit({(1.71, "vsup#branch"): CURRENT_A - sign * 1.001 * tolerance}))
    assert isinstance(past, continuation.Disagree)
    assert past.startswith(f"at 1.71 V the kit's mode gives VREF 490.0 mV and "
                           f"{1 + sign * 0.011011:.4g} uA, the default one 490.0 mV and 1 uA")
    assert "0 uV and 1.1 % at 1.71 V" in past
    inside = continuation.compare_modes(
        nodes_at(), kit({(1.71, "vsup#branch"): CURRENT_A - sign * 0.999 * tolerance}))
    assert isinstance(inside, continuation.Agree)


def test_the_floor_keeps_a_dead_block_s_leakage_from_disagreeing():
    dead = nodes_at(vref=1e-3, current=-1e-11)
    assert isinstance(continuation.compare_modes(
        dead, continuation.KitSolution(nodes_at(vref=1e-3, current=-5e-11), False)),
        continuation.Agree)
    assert isinstance(continuation.compare_modes(
        dead, continuation.KitSolution(nodes_at(vref=1e-3, current=-1.1e-9), False)),
        continuation.Disagree)


@pytest.mark.parametrize("low, high, worst", [(3e-3, 5e-3, "1.98"), (5e-3, 3e-3, "1.62")])
def test_the_worst_supply_is_named_whichever_end_it_is(low, high, worst):
    verdict = continuation.compare_modes(nodes_at(), kit({(1.62, "vref"): VREF_V + low,
                                                          (1.98, "vref"): VREF_V + high}))
    assert verdict.startswith(f"at {worst} V the kit's mode gives VREF")
    assert f"VREF {low * 1e3:g} mV and 0 % of the supply current apart at 1.62 V" in verdict
    assert f"{high * 1e3:g} mV and 0 % at 1.98 V" in verdict


@pytest.mark.parametrize("vref_at, current_at, worst", [(1.62, 1.98, "1.98"), (1.98, 1.62, "1.62")])
def test_the_worst_supply_weighs_vref_and_current_by_their_tolerances(vref_at, current_at, worst):
    # VREF 1.5 times its tolerance off at one supply, the current 2.7 times at the other
    verdict = continuation.compare_modes(nodes_at(), kit({(vref_at, "vref"): VREF_V + 3e-3,
                                                          (current_at, "vsup#branch"): -1.03e-6}))
    assert verdict.startswith(f"at {worst} V the kit's mode gives VREF 490.0 mV and 1.03 uA")


def test_a_mode_disagreement_fails_both_rows_whatever_the_pending_list(monkeypatch, capsys):
    modes = continuation.compare_modes(nodes_at(), kit({(1.62, "vref"): 0.6}))
    status, lines = verdict_line(monkeypatch, capsys, MET, LISTED, ONE, modes)
    assert status == 1
    assert lines == [
        "dc_start_current tt temp=27: failed: the two modes disagree, see the modes line",
        "dc_start_vref tt temp=27: failed: the two modes disagree, see the modes line",
        "hysteresis tt temp=27: one branch: the downward and return sweeps agree",
        "modes tt temp=27: disagree: at 1.62 V the kit's mode gives VREF 600.0 mV and 1 uA, the "
        "default one 490.0 mV and 1 uA; VREF 110 mV and 0 % of the supply current apart at "
        "1.62 V, 0 uV and 0 % at 1.71 V, 0 uV and 0 % at 1.80 V, 0 uV and 0 % at 1.89 V, 0 uV "
        "and 0 % at 1.98 V",
        "CONTINUATION FAIL: 1 point(s) where the kit's mode and the default one disagree "
        "(tt temp=27)"]
    # on a refused point too
    status, lines = verdict_line(monkeypatch, capsys, continuation.Refused("restarted"), LISTED,
                                 ONE, modes)
    assert status == 1 and lines[0].endswith("failed: the two modes disagree, see the modes line")


# runs

def run_root(tmp_path, netlist, limits=None):
    """A project root holding the limits, the pending list, the bench and an extracted netlist.

    limits, when given, replaces vref500's locked limits."""
    shutil.copytree(ROOT / "signoff", tmp_path / "signoff")
    if limits:
        shutil.copy(limits, tmp_path / "signoff" / "vref500.limits.toml")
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
    assert len(calls.read_text().splitlines()) == 30
    assert result.stdout.splitlines()[-1].startswith("CONTINUATION FAIL: 30 run(s) crashed")
    assert "continuation: 15 of 15 runs done" in result.stderr.splitlines()
    assert "hysteresis and modes: 15 of 15 runs done" in result.stderr.splitlines()


ONE_POINT = CASES / "continuation" / "one_point.limits.toml"


def one_point_run(tmp_path, netlist):
    """The stand-in at tt, 27 C alone on one of the test netlists, with real ngspice."""
    root = run_root(tmp_path, CASES / "continuation" / netlist, ONE_POINT)
    return root, bortune(root, "continuation", "vref500", "--jobs", "2",
                         env={"PYTHONPATH": str(ROOT)})


def test_a_truncated_netlist_fails_the_check_in_ngspice_itself(tmp_path):
    # at one point, tt and 27 C: each run loads the models for some seconds before it fails
    _, result = one_point_run(tmp_path, "vref500_truncated.spice")
    assert result.returncode == 1, result.stdout
    assert result.stdout.splitlines()[-1] == \
        "CONTINUATION FAIL: 2 run(s) crashed or wrote no vectors (tt temp=27, " \
        "tt temp=27 hysteresis)"
    progress = [line for line in result.stderr.splitlines() if " runs done" in line]
    assert progress == ["continuation: 1 of 1 runs done", "hysteresis and modes: 1 of 1 runs done"]


def test_a_block_with_one_solution_passes_in_ngspice(tmp_path):
    root, result = one_point_run(tmp_path, "beta_multiplier.spice")
    assert result.returncode == 0, result.stdout + result.stderr
    lines = result.stdout.splitlines()
    assert lines[0].startswith("dc_start_current tt temp=27: met: 0.8")
    assert lines[1].startswith("dc_start_vref tt temp=27: met: 42")
    assert lines[2] == "hysteresis tt temp=27: one branch: the downward and return sweeps " \
                       "agree with the upward one from 1.62 to 1.98 V"
    assert lines[3].startswith("modes tt temp=27: agree: VREF ")
    assert lines[4:] == ["CONTINUATION PASS: 2 met, 0 open"]
    work = root / "build" / "continuation" / "vref500"
    assert (work / "tt_27_hysteresis" / "hysteresis_down.txt").is_file()
    # the upward and hysteresis runs in ngspice's default mode, the mode comparison in the kit's
    for folder in ("tt_27", "tt_27_hysteresis"):
        assert "ngbehavior" not in (work / folder / ".spiceinit").read_text()
    assert "set ngbehavior=hsa" in (work / "tt_27_modes" / ".spiceinit").read_text()
    assert "Compatibility modes selected: hs a" in (work / "tt_27_modes" / "run.log").read_text()


def test_the_dead_state_shows_two_branches_in_ngspice(tmp_path):
    _, result = one_point_run(tmp_path, "vref500_dead_state.spice")
    assert result.returncode == 1, result.stdout + result.stderr
    lines = result.stdout.splitlines()
    assert lines[2].startswith("hysteresis tt temp=27: two branches: at 1.")
    assert "the downward sweep gives" in lines[2]
    # the nodesets hold the kit's op on the dead state that the upward sweep reached, where a
    # fresh op finds the working one
    assert lines[3].startswith("modes tt temp=27: agree: ")
    assert lines[-1] == "CONTINUATION FAIL: 1 point(s) with a second DC solution (tt temp=27)"


def test_a_multi_finger_mirror_fails_on_the_modes_in_ngspice(tmp_path):
    _, result = one_point_run(tmp_path, "multi_finger_mirror.spice")
    assert result.returncode == 1, result.stdout + result.stderr
    lines = result.stdout.splitlines()
    assert lines[0] == "dc_start_current tt temp=27: failed: the two modes disagree, see the " \
                       "modes line"
    assert lines[2].startswith("hysteresis tt temp=27: one branch")
    assert lines[3].startswith("modes tt temp=27: disagree: at 1.98 V the kit's mode gives VREF "
                               "1092.")
    assert lines[-1] == "CONTINUATION FAIL: 1 point(s) where the kit's mode and the default one " \
                        "disagree (tt temp=27)"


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
    # the upward runs, then the hysteresis runs and the mode comparisons
    assert counts == [2, 2, 3, 3]
