"""The solver: node equations, slope model, design check and the predict command."""

import argparse
import json
import shutil
import subprocess
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from bortune import sizing as sizing_module
from bortune.fit import FitError, read_json
from bortune.models import thermal_voltage
from bortune.solver import SolverError, check, circuit, predict, slope, tables
from conftest import ROOT, bortune, copy_tree, one_line

DESIGN = ROOT / "designs" / "vref500"
FITS = ROOT / "data" / "fits"


@pytest.fixture(scope="module")
def sizing():
    return sizing_module.load(DESIGN)


@pytest.fixture(scope="module")
def typical(sizing):
    return predict.load_tables(FITS, "tt", sizing.cell)


@pytest.fixture(scope="module")
def solved(sizing, typical):
    return predict.solve_at(sizing, typical, 27.0, 1.8)


@pytest.fixture(scope="module")
def hot_curve(sizing, typical):
    return predict.curve(sizing, typical, 1.8)


# the slope model

def test_integrated_curve_follows_the_directly_solved_one(hot_curve):
    # the architecture's unit test: the level at 27 C plus the integral of the slope model
    # against the solved VREF at every temperature of the tc grid, within 0.2 mV
    gap = np.max(np.abs(hot_curve["vref"] - hot_curve["vref_direct"]))
    assert gap < 0.2e-3, f"{gap * 1e3:.3f} mV"


def test_slope_terms_sum_to_the_slope_of_the_direct_solution(hot_curve):
    temps = np.asarray(hot_curve["temps"])
    numeric = np.gradient(hot_curve["vref_direct"], temps)
    middle = slice(4, -4)
    assert np.max(np.abs(hot_curve["slope"][middle] - numeric[middle])) < 20e-6


def test_ctat_and_ptat_terms_have_their_signs(solved):
    block, x = solved
    parts = slope.terms(block, x)
    assert set(parts) == set(slope.TERMS)
    assert parts["ctat"] < -1e-3 and parts["ptat"] > 1e-3


class SmallCircuit:
    """VREF's node and R_ref, M1 and M2 alone, where every row moves VREF one to one."""

    n_nodes, size, index = 1, 4, {"VREF": 0}
    elements = [SimpleNamespace(name="RREF_1", table="RREF"),
                SimpleNamespace(name="M1", table="M1"), SimpleNamespace(name="M2", table="M2")]

    def __init__(self, rows, i1, i2):
        self.rows, self.i1, self.i2 = np.asarray(rows, float), i1, i2

    def jacobian(self, x, step):
        # so that -J^-T weighs every row of VREF's slope by one
        transposed = np.eye(self.size)
        transposed[:, 0] = -1.0
        return transposed.T

    def temperature_rows(self, x):
        return self.rows

    def point(self, x):
        return {"currents": {"M1": self.i1, "M2": self.i2}}


def test_rref_drift_is_split_between_r1_and_r2_by_their_currents():
    # 2 mV/K of R_ref drift with 1 uA through M1 and 3 uA through M2: a quarter goes with R1
    block = SmallCircuit([1e-4, 2e-3, 3e-4, -5e-4], 1e-6, 3e-6)
    parts = slope.terms(block, np.zeros(block.size))
    assert parts == pytest.approx({"ctat": 0.0, "ptat": -5e-4, "rref_r1": 0.5e-3,
                                   "rref_r2": 1.5e-3, "mirror": 0.0, "feed": 3e-4,
                                   "leakage": 1e-4}, abs=1e-15)


def test_zero_slope_and_balance_on_a_known_quadratic():
    temps = np.arange(-40.0, 125.1, 5.0)
    # V = 0.5 - 1e-6 (T - 60)^2 / 2 + 2e-5 T: slope 2e-5 - 1e-6 (T - 60), zero at 80 C
    values = 0.5 - 1e-6 * (temps - 60.0) ** 2 / 2 + 2e-5 * temps
    slopes = 2e-5 - 1e-6 * (temps - 60.0)
    assert slope.zero_slope(temps, slopes) == pytest.approx([80.0])
    # the chord's slope is the slope at the middle of the span, 42.5 C
    assert slope.balance_temperature(temps, slopes, values) == pytest.approx(42.5)


def test_zero_slope_finds_both_crossings_in_either_order():
    temps = np.array([0.0, 10.0, 20.0, 30.0])
    assert slope.zero_slope(temps, np.array([1.0, -1.0, -1.0, 1.0])) == pytest.approx([5, 25])
    assert slope.zero_slope(temps, np.array([-1.0, 1.0, 1.0, -1.0])) == pytest.approx([5, 25])


def test_a_slope_of_exactly_zero_on_the_grid_is_one_crossing_either_way():
    temps = np.array([0.0, 10.0, 20.0])
    assert slope.zero_slope(temps, np.array([1.0, 0.0, -1.0])) == [10.0]
    assert slope.zero_slope(temps, np.array([-1.0, 0.0, 1.0])) == [10.0]
    assert slope.zero_slope(temps, np.array([2.0, 1.0, 0.0])) == [20.0]
    assert slope.zero_slope(temps, np.array([-2.0, -1.0, 0.0])) == [20.0]


def test_balance_is_none_where_the_slope_never_meets_the_chord():
    temps = np.array([0.0, 10.0, 20.0])
    values = np.array([0.0, 1.0, 2.0])
    assert slope.balance_temperature(temps, np.array([0.2, 0.2, 0.2]), values) is None


def test_integration_of_a_constant_slope_is_a_straight_line():
    temps = np.arange(-40.0, 125.1, 5.0)
    curve = slope.integrate(temps, np.full(len(temps), 1e-4), 27.0, 0.5)
    assert curve == pytest.approx(0.5 + 1e-4 * (temps - 27.0), abs=1e-12)


# hand calculations at one point

def test_supply_current_is_the_sum_of_the_branch_currents(solved):
    block, x = solved
    point = block.point(x)
    mirror = sum(point["currents"][name] for name in ("M4", "M5", "M6"))
    # the rest is the junction leakage of the pMOS drains into the wells, a few pA at 27 C
    assert point["idd"] == pytest.approx(mirror, rel=1e-4)
    assert point["currents"]["M4"] == pytest.approx(point["currents"]["M1"]
                                                    + point["currents"]["M2C"], rel=1e-3)


def test_ptat_voltage_against_n_vt_ln_m_i3_over_i2(sizing, solved):
    block, x = solved
    point = block.point(x)
    currents = point["currents"]
    table = block.library["M3"]
    u = x[block.n_nodes + [e.name for e in block.elements].index("M3")]
    v = block.voltages(x)
    n = check.local_slope(table, u, v["D"], 0.0) / float(thermal_voltage(27.0))
    hand = n * float(thermal_voltage(27.0)) * np.log(sizing.m_ratio * currents["M3"]
                                                    / currents["M2"])
    # M2's source sits at B with its body on VSS, so its body effect takes about a fifth off
    # (finding 1 of the design review); a factor of 2 or a sign would fall outside
    assert 0.6 < point["nodes"]["B"] / hand < 1.0


def test_m2_drain_junction_at_125_c_against_ngspice(tmp_path, sizing, typical):
    from bortune.fit import spice
    from bortune.kit import from_environment

    block, x = predict.solve_at(sizing, typical, 125.0, 1.8)
    v = block.voltages(x)
    table = block.library["M2"]
    predicted = float(table.junction("drain", v["C"])[0] + table.junction("source", v["B"])[0])
    fet = sizing.devices["M2"]
    body = ["VD d 0 {:.6f}".format(v["C"]), "VG g 0 {:.6f}".format(v["A"]),
            "VS s 0 {:.6f}".format(v["B"]), "VB 0 b 0",
            spice.fet_line("M2", spice.model_name("nfet"), "d", "g", "s", "b", fet.w, fet.l,
                           fet.nf), ".temp 125"]
    text, files = spice.deck("M2 alone at its solved point, 125 C", from_environment().models,
                             "tt", body, "op", ["i(vb)"], "m2")
    _, values = spice.run(text, files, tmp_path, ["i(vb)"])
    simulated = abs(float(values["i(vb)"][0]))
    # the body current of the device alone holds both junctions
    assert predicted == pytest.approx(simulated, rel=0.05)
    assert simulated > 1e-9


def test_loop_gain_against_the_second_simulation(sizing, solved):
    # the core issue's second simulation on the schematic (stack gates off VG on a source moved
    # 1 mV either side, tt, 27 C, 1.8 V) gave -0.509
    block, x = solved
    assert check.loop_gain(block, x) == pytest.approx(-0.509, rel=0.05)


def test_loop_gain_of_a_broken_loop_is_zero(sizing, typical, solved):
    # with the stacks on a still source, moving another still source does nothing to VG
    block, x = solved
    vg = x[block.index["VG"]]
    opened = circuit.Circuit(sizing, typical, 27.0, 1.8, gate_override=vg)
    y = opened.solve(x)
    assert y[opened.index["VREF"]] == pytest.approx(x[block.index["VREF"]], abs=1e-9)


def test_top_overdrive_near_the_tc_benchs_figure(sizing, typical):
    # the tc bench on the extracted block printed 0.127 to 0.129 V of overdrive at R_ref's top
    # when cold (doc/crossings.md); the triode law's threshold read from the table comes close
    block, x = predict.solve_at(sizing, typical, 27.0, 1.8)
    for t_c in range(20, -41, -20):
        block, x = predict.solve_at(sizing, typical, float(t_c), 1.8, x)
    report = check.report(sizing, typical, block, x)
    assert 0.10 < report["rref_top_overdrive_v"] < 0.16


class BentTable:
    """A device table whose slope dVgs / d ln I rises straight from 1 V at u = 0, by 0.06 V
    a unit of u, over an axis from 0 to 8."""

    name = "M3"
    axis = np.array([0.0, 8.0])

    def gate(self, u, vds, vsb):
        return np.atleast_1d(u + 0.03 * u ** 2)


def test_weak_margin_runs_to_where_the_slope_has_risen_by_a_fifth():
    # the slope passes 1.2 V at u = 3.33, so the first of the 81 axis points past it is 3.4
    least, decades = check.weak_slope(BentTable(), 1.1, 0.5, 0.0)
    assert least == pytest.approx(1.0, rel=1e-9)
    assert decades == pytest.approx((3.4 - 1.1) / np.log(10.0), rel=1e-9)


# bad input

def test_a_point_just_outside_a_window_is_refused(sizing, typical):
    library = tables.library(typical, 27.0)
    table = library["M3"]
    edge = table.vds[-1]
    assert table.inside(table.axis[3], edge + 0.9e-3, 0.0)[0]
    assert not table.inside(table.axis[3], edge + 1.1e-3, 0.0)[0]
    assert not table.inside(table.axis[-1] + 1e-6, table.vds[2], 0.0)[0]


def test_tables_of_another_geometry_are_refused(sizing, typical):
    changed = json.loads(json.dumps(typical))
    changed["tables"]["M3"]["w"] = 50.0
    with pytest.raises(SolverError, match="fit must run again"):
        circuit.Circuit(sizing, changed, 27.0, 1.8)


def test_a_temperature_outside_the_tables_is_refused(typical):
    with pytest.raises(FitError, match="outside"):
        tables.library(typical, 130.0)


def test_missing_empty_and_garbled_table_files_fail(tmp_path, sizing):
    folder = tmp_path / "fits" / "tt"
    folder.mkdir(parents=True)
    with pytest.raises(FitError, match="cannot read"):
        predict.load_tables(tmp_path / "fits", "tt", sizing.cell)
    (folder / "vref500_tables.json").write_text("")
    with pytest.raises(FitError, match="empty"):
        predict.load_tables(tmp_path / "fits", "tt", sizing.cell)
    (folder / "vref500_tables.json").write_text("{\"generator\": \"x\", \"tables\"")
    with pytest.raises(FitError, match="not valid JSON"):
        predict.load_tables(tmp_path / "fits", "tt", sizing.cell)
    (folder / "vref500_tables.json").write_text("{\"generator\": \"x\", \"corner\": \"tt\"}")
    with pytest.raises(FitError, match="no 'temps'"):
        predict.load_tables(tmp_path / "fits", "tt", sizing.cell)


def test_a_garbled_table_entry_fails(typical):
    changed = json.loads(json.dumps(typical))
    changed["tables"]["M3"]["vgs"] = changed["tables"]["M3"]["vgs"][:-1]
    with pytest.raises(FitError, match="shape"):
        tables.library(changed, 27.0)


@pytest.fixture(scope="module")
def small_tree(tmp_path_factory):
    tree = copy_tree(tmp_path_factory.mktemp("predict"), ("bortune", "designs", "signoff"))
    return tree


def test_predict_without_table_files_says_so_in_one_line(small_tree):
    line = one_line(bortune(small_tree, "predict", "designs/vref500", "--fits", "nofits",
                            "--out", "out.json"))
    assert "nofits/tt/vref500_tables.json" in line and "cannot read" in line
    assert not (small_tree / "out.json").exists()


def test_predict_refuses_the_kit_nokit(small_tree):
    sizing_file = small_tree / "designs" / "vref500" / "sizing.json"
    data = json.loads(sizing_file.read_text())
    data["kit"] = "nokit"
    (small_tree / "nokit").mkdir(exist_ok=True)
    (small_tree / "nokit" / "sizing.json").write_text(json.dumps(data))
    line = one_line(bortune(small_tree, "predict", "nokit", "--out", "out.json"))
    assert "nokit" in line


def test_predict_keeps_the_old_file_when_it_fails(small_tree):
    out = small_tree / "kept.json"
    out.write_text("old\n")
    one_line(bortune(small_tree, "predict", "designs/vref500", "--fits", "nofits",
                     "--out", "kept.json"))
    assert out.read_text() == "old\n"


# garbled tables files

def garbled_fits(tree, name, process, change):
    """A copy of the committed fits under tree/name, with one corner's tables changed."""
    shutil.copytree(FITS, tree / name)
    path = predict.tables_path(tree / name, process, "vref500")
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))
    return name


def refused(tree, fits, out):
    """The one line of a predict run on the fits folder, which must write nothing."""
    result = bortune(tree, "predict", "designs/vref500", "--fits", fits, "--out", out)
    line = one_line(result)
    assert not (tree / out).exists()
    return line


def set_point(value, where=(5, 4, 2, 1)):
    def change(data):
        t, k, j, m = where
        data["tables"]["M2"]["vgs"][t][k][j][m] = value
    return change


@pytest.mark.parametrize("value", [None, float("nan")], ids=["null", "nan"])
def test_predict_refuses_a_gate_voltage_between_known_points_that_is_unknown(small_tree, value):
    name = f"fits_{value}"
    line = refused(small_tree, garbled_fits(small_tree, name, "tt", set_point(value)),
                   f"{name}.json")
    assert f"{name}/tt/vref500_tables.json" in line and "M2" in line
    assert "vgs[5][4][2][1]" in line


def test_an_unknown_gate_voltage_is_accepted_only_at_an_end_of_the_current_axis(typical):
    # the fit writes null for a point the device cannot reach, always in a run at an end
    for where, accepted in (((5, 0, 2, 1), True), ((5, 1, 2, 1), False),
                            ((5, 8, 2, 1), True), ((5, 7, 2, 1), False)):
        changed = json.loads(json.dumps(typical))
        set_point(None, where)(changed)
        if accepted:
            tables.check(changed, "tt")
        else:
            with pytest.raises(FitError, match=r"unknown \(null\) gate voltage at vgs\[5\]"):
                tables.check(changed, "tt")


@pytest.mark.parametrize("value", ["0.3", True, float("inf"), [0.3]],
                         ids=["string", "boolean", "infinite", "list"])
def test_a_gate_voltage_that_is_not_a_finite_number_is_refused(typical, value):
    changed = json.loads(json.dumps(typical))
    set_point(value)(changed)
    with pytest.raises(FitError, match=r"vgs\[5\]\[4\]\[2\]"):
        tables.check(changed, "tt")


@pytest.mark.parametrize("key", ["tables", "temps"])
def test_predict_refuses_empty_tables_or_temperatures(small_tree, key):
    name = f"fits_empty_{key}"
    line = refused(small_tree, garbled_fits(small_tree, name, "tt",
                                            lambda data: data.update({key: []})),
                   f"{name}.json")
    assert f"{name}/tt/vref500_tables.json: {key} is " in line


def first_temperatures(data, count):
    data["temps"] = data["temps"][:count]
    for entry in data["tables"].values():
        for key in ("vgs", "junction_drain", "junction_source"):
            entry[key] = entry[key][:count]


@pytest.mark.parametrize("count, accepted", [(2, True), (1, False)])
def test_tables_need_two_temperatures(typical, count, accepted):
    changed = json.loads(json.dumps(typical))
    first_temperatures(changed, count)
    if accepted:
        tables.check(changed, "tt")
    else:
        with pytest.raises(FitError, match="at least two temperatures"):
            tables.check(changed, "tt")


@pytest.mark.parametrize("pick, accepted", [(lambda entries: {}, False),
                                             (lambda entries: "M3", False),
                                             (lambda entries: {"M3": entries["M3"]}, True)],
                         ids=["empty", "string", "one_device"])
def test_tables_must_map_at_least_one_device(typical, pick, accepted):
    changed = json.loads(json.dumps(typical))
    changed["tables"] = pick(changed["tables"])
    if accepted:
        tables.check(changed, "tt")
    else:
        with pytest.raises(FitError, match="not a mapping of devices"):
            tables.check(changed, "tt")


def test_predict_refuses_a_table_width_that_is_not_finite(small_tree):
    def change(data):
        data["tables"]["M3"]["w"] = float("nan")
    line = refused(small_tree, garbled_fits(small_tree, "fits_nan_w", "tt", change),
                   "nan_w.json")
    assert "fits_nan_w/tt/vref500_tables.json: the table of M3, w is NaN" in line


@pytest.mark.parametrize("value", [float("inf"), 0.0, -100.0, "100"])
def test_a_width_that_is_not_a_positive_number_is_refused(typical, value):
    changed = json.loads(json.dumps(typical))
    changed["tables"]["M3"]["w"] = value
    with pytest.raises(FitError, match="the table of M3, w is"):
        tables.check(changed, "tt")


@pytest.mark.parametrize("offset, agrees", [(0.9e-6, True), (1.1e-6, False),
                                            (float("nan"), False)])
def test_the_sizing_check_never_lets_a_nan_width_pass(sizing, typical, offset, agrees):
    # the read refuses a NaN first; the sizing check must refuse it on its own as well
    changed = json.loads(json.dumps(typical))
    changed["tables"]["M3"]["w"] += offset
    if agrees:
        circuit.Circuit(sizing, changed, 27.0, 1.8)
    else:
        with pytest.raises(SolverError, match="fit must run again"):
            circuit.Circuit(sizing, changed, 27.0, 1.8)


def shrink_m3(data):
    data["tables"]["M3"]["w"] = 50.0


@pytest.mark.parametrize("change, error", [(set_point(float("nan")), FitError),
                                           (shrink_m3, SolverError)],
                         ids=["nan_point", "other_geometry"])
def test_a_garbled_last_corner_fails_before_any_corner_is_solved(small_tree, monkeypatch,
                                                                 change, error):
    # the corners run one after the other in this process, so that every solve is seen
    name = garbled_fits(small_tree, f"fits_last_{error.__name__}", "fs", change)
    solves = []

    def solve(block, guess=None):
        solves.append((block.t_c, block.vdd))
        raise RuntimeError("a corner was solved")

    monkeypatch.chdir(small_tree)
    monkeypatch.setattr(circuit.Circuit, "solve", solve)
    monkeypatch.setattr(predict.files, "run_all", lambda function, jobs, *rest, **options:
                        [function(job) for job in jobs])
    arguments = argparse.Namespace(design="designs/vref500", out="last.json", fits=name, jobs=1,
                                   only=None)
    with pytest.raises(error, match=f"{name}/fs/vref500_tables.json"):
        predict.run(arguments)
    assert solves == []


def test_tables_that_stop_short_of_the_tc_grid_are_refused(tmp_path, sizing):
    name = garbled_fits(tmp_path, "fits_short", "tt",
                        lambda data: first_temperatures(data, len(data["temps"]) - 1))
    with pytest.raises(FitError, match="cover -40 to 110 C, not the tc grid's -40 to 125 C"):
        predict.load_tables(tmp_path / name, "tt", sizing.cell)


# the committed predictions

def test_committed_predictions_name_their_generator_and_every_corner_and_supply():
    data = json.loads((DESIGN / "predictions.json").read_text())
    assert next(iter(data)) == "generator" and "predict" in data["generator"]
    assert data["ngspice_runs"] == 0
    assert sorted(data["corners"]) == ["ff", "fs", "sf", "ss", "tt"]
    for corner in data["corners"].values():
        assert sorted(corner["supplies"]) == ["1.62", "1.8", "1.98"]
        assert sorted(corner["line_mv_per_v"]) == ["-40", "125", "27"]
        for entry in corner["supplies"].values():
            assert len(entry["vref_mv"]) == len(data["temps"]) == 34


@pytest.mark.parametrize("device, bench", [("M1", 73.8287), ("M2", 438.325), ("M5", 59.313),
                                           ("M6", 72.7292), ("M5C", 274.999)])
def test_saturation_margins_near_the_op_benchs_at_ss_cold(device, bench):
    # the op bench's VDS - VDSAT (BSIM's vdsat) at ss, -40 C, 1.62 V on the extracted block, in
    # the whole signoff run of the commit "Solver and predictions"; the solver's estimate
    # 2 Id / (gm n_w) reads 2 to 33 mV lower there, so it errs on the safe side, and a factor
    # of 2 in vdsat (2 Id / gm alone) would put M5 and M6 near zero
    sizing = sizing_module.load(DESIGN)
    data = predict.load_tables(FITS, "ss", sizing.cell)
    block, x = predict.solve_at(sizing, data, 27.0, 1.62)
    for t_c in range(20, -41, -5):
        block, x = predict.solve_at(sizing, data, float(t_c), 1.62, x)
    margin = check.report(sizing, data, block, x)["devices"][device]["saturation_margin_mv"]
    assert bench - 40.0 < margin < bench + 5.0


def tilted_tc(sizing, data, monkeypatch=None, ptat_scale=1.0):
    """The predicted box TC at tt, 1.8 V, with the PTAT term scaled."""
    if ptat_scale != 1.0:
        original = slope.terms

        def scaled(block, x, output="VREF"):
            parts = original(block, x, output)
            parts["ptat"] *= ptat_scale
            return parts
        monkeypatch.setattr(slope, "terms", scaled)
    result = predict.curve(sizing, data, 1.8)
    return predict.box_tc(result["temps"], result["vref"])


@pytest.mark.xfail(strict=True, reason="listed miss (signoff/pending "
                   "bortune:case:slope_sensitivity): on the committed design, 277 ppm/C at "
                   "tt, 1.8 V, 1 % of PTAT slope moves the predicted box TC by 8.6 % and 2 mV "
                   "of tilt in M3 by 9.7 %")
def test_one_percent_of_ptat_slope_moves_the_predicted_tc_past_the_row(sizing, typical,
                                                                        monkeypatch, hot_curve):
    # finding 4: the budget is set on slopes because a 1 % error in the PTAT slope moves the
    # box TC by more than the 10 % row
    clean = predict.box_tc(hot_curve["temps"], hot_curve["vref"])
    moved = tilted_tc(sizing, typical, monkeypatch, ptat_scale=1.01)
    assert abs(moved - clean) / clean > 0.10


@pytest.mark.xfail(strict=True, reason="listed miss (signoff/pending "
                   "bortune:case:slope_sensitivity): on the committed design, 277 ppm/C at "
                   "tt, 1.8 V, 1 % of PTAT slope moves the predicted box TC by 8.6 % and 2 mV "
                   "of tilt in M3 by 9.7 %")
def test_two_millivolts_of_tilt_in_m3_moves_the_predicted_tc_past_the_row(sizing, typical,
                                                                         hot_curve):
    # finding 4: 2 mV of tilt in Vgs3(T) over the span moves the box TC by more than 10 %
    tilted = json.loads(json.dumps(typical))
    temps = tilted["temps"]
    table = tilted["tables"]["M3"]["vgs"]

    def shift(values, amount):
        if isinstance(values, list):
            return [shift(item, amount) for item in values]
        return None if values is None else values + amount
    tilted["tables"]["M3"]["vgs"] = [shift(layer, 2e-3 * (t_c + 40.0) / 165.0)
                                     for layer, t_c in zip(table, temps)]
    clean = predict.box_tc(hot_curve["temps"], hot_curve["vref"])
    moved = tilted_tc(sizing, tilted)
    assert abs(moved - clean) / clean > 0.10


def test_one_percent_of_ptat_slope_is_more_than_a_tenth_of_the_tc_row(sizing, typical,
                                                                       monkeypatch, hot_curve):
    # the same shift in absolute terms: more than 10 % of a design that sits at the tc row's
    # 150 ppm/C, which is what makes the slope budgets binding once the TC is met
    clean = predict.box_tc(hot_curve["temps"], hot_curve["vref"])
    moved = tilted_tc(sizing, typical, monkeypatch, ptat_scale=1.01)
    assert abs(moved - clean) > 15.0


def flat_curve(idd):
    """What predict.curve gives for a VREF that rises 10 uV/K from 500 mV at 27 C, with the
    small circuit standing at the level."""
    temps = np.array(predict.TC_TEMPS)
    return {"temps": list(temps), "vref": 0.5 + 1e-5 * (temps - 27.0),
            "slope": np.full(len(temps), 1e-5), "idd": np.asarray(idd, float),
            "solved": {27.0: (SmallCircuit([0.0, 1e-5, 0.0, 0.0], 1e-6, 1e-6), np.zeros(4))}}


@pytest.mark.parametrize("order", [1, -1], ids=["rising", "falling"])
def test_the_largest_supply_current_is_taken_from_either_end(monkeypatch, order):
    idd = np.linspace(1e-6, 2e-6, len(predict.TC_TEMPS))[::order]
    monkeypatch.setattr(predict, "curve", lambda sizing, data, vdd: flat_curve(idd))
    figures, _ = predict.supply_figures(None, None, 1.8)
    assert figures["idd_max_ua"] == pytest.approx(2.0, rel=1e-12)


def test_line_figure_is_the_vref_span_over_the_supply_span_in_mv_per_v(monkeypatch):
    # VREF spans 3.6 mV over 1.62 to 1.98 V: 10 mV/V
    vref = {1.62: 0.5, 1.8: 0.5036, 1.98: 0.5018}
    block = SimpleNamespace(index={"VREF": 0})
    monkeypatch.setattr(predict, "solve_at", lambda sizing, data, t_c, vdd, guess:
                        (block, np.array([vref[vdd]])))
    figure = predict.line(None, None, 27.0, supplies=(1.62, 1.8, 1.98))
    assert figure == pytest.approx(10.0, rel=1e-9)


# full precision and the written steps

def test_a_solve_ends_where_newton_no_longer_moves_it(solved):
    block, x = solved
    assert np.max(np.abs(block.residual(x))) < 1e-13
    step = np.linalg.lstsq(block.jacobian(x), -block.residual(x), rcond=None)[0]
    assert abs(step[block.index["VREF"]]) < 1e-13
    assert np.max(np.abs(step[:block.n_nodes])) < 1e-12


def test_figures_are_written_to_the_step_of_their_unit():
    body = {"vref_mv": [500.123449, 500.12351], "tc_ppm": -0.04, "idd_ua": 1.2345674,
            "slope_terms_27c_uv_per_k": {"ctat": -3076.0899}, "balance_c": 12.3449,
            "line_mv_per_v": {"-40": 3.98766}, "process": "tt", "ngspice_runs": 0,
            "check": {"cold": {"devices": {"M1": {"vds_v": 0.13500034999}},
                               "vg_loop_gain": -0.1420449}}}
    assert predict.quantized(body) == {
        "vref_mv": [500.1234, 500.1235], "tc_ppm": -0.04, "idd_ua": 1.234567,
        "slope_terms_27c_uv_per_k": {"ctat": -3076.09}, "balance_c": 12.345,
        "line_mv_per_v": {"-40": 3.9877},
        "process": "tt", "ngspice_runs": 0,
        "check": {"cold": {"devices": {"M1": {"vds_v": 0.1350003}}, "vg_loop_gain": -0.14204}}}
    assert str(predict.quantized({"tc_ppm": -0.0004})["tc_ppm"]) == "0.0"


def test_a_value_just_either_side_of_half_a_step_rounds_apart():
    low, high = predict.quantized({"vref_mv": [500.000049, 500.000051]})["vref_mv"]
    assert (low, high) == (500.0, 500.0001)


def test_a_figure_without_a_unit_or_not_finite_is_refused():
    with pytest.raises(SolverError, match="/corners/tt/figure has no unit"):
        predict.quantized({"corners": {"tt": {"figure": 1.5}}})
    with pytest.raises(SolverError, match="/vref_mv is not finite"):
        predict.quantized({"vref_mv": [float("nan")]})


def test_predict_solves_the_named_corners_alone_in_the_limits_order():
    assert predict.corners_of("vref500", ["ff", "tt"]) == [("tt", "tt"), ("ff", "ff")]
    assert [name for name, _ in predict.corners_of("vref500")] == ["tt", "ss", "ff", "sf", "fs"]
    with pytest.raises(SolverError, match="no corner nokit"):
        predict.corners_of("vref500", ["tt", "nokit"])
