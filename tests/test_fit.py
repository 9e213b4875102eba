import json
import os
import shutil
from pathlib import Path

import numpy as np
import pytest

from bortune.fit import FitError, bias, spice
from bortune.kit import Kit
from conftest import CASES, bortune, copy_tree, one_line

FITS = Path(__file__).resolve().parent.parent / "data" / "fits"
K_Q = 8.617333262e-5


def fit_file(corner, kind):
    return json.loads((FITS / corner / f"{kind}.json").read_text())


def sweep(tmp_path, devices, temp):
    """Gate sweeps of (name, w, l, nf, vds, vs, vb) nfets at one temperature."""
    body = ["VX x 0 0"]
    vectors = []
    for name, w, l, nf, vds, vs, vb in devices:
        body += [f"VS_{name} s_{name} 0 {vs}", f"VD_{name} d_{name} 0 {vs + vds}",
                 f"VB_{name} b_{name} 0 {vb}", f"BG_{name} g_{name} 0 V = v(x) + {vs}",
                 f"VM_{name} d_{name} dm_{name} 0",
                 spice.fet_line(name, spice.model_name("nfet"), f"dm_{name}", f"g_{name}",
                                f"s_{name}", f"b_{name}", w, l, nf)]
        vectors.append(f"i(vm_{name})")
    body.append(f".options temp={temp}")
    text, files = spice.deck("test sweep", Kit().models, "tt", body, "dc vx 0.15 0.7 0.0005",
                             vectors, "sweep")
    scale, values = spice.run(text, files, tmp_path, vectors)
    return scale, {name: np.abs(values[f"i(vm_{name.lower()})"]) for name, *_ in devices}


def gate_at(scale, current, target):
    return float(np.interp(np.log(target), np.log(current), scale))


def test_constant_current_threshold_agrees_with_the_fitted_vth(tmp_path):
    p = fit_file("tt", "nfet")["lengths"]["1"]["weak"]
    t = 125.0
    dt = t - 27.0
    vt = K_Q * (t + 273.15)
    n = p["n"] * (1 + p["nk"] * dt + p["nk2"] * dt ** 2)
    mu_cox = p["kp"] * (300.15 / (t + 273.15)) ** p["m"]
    it = 2 * n * mu_cox * vt ** 2
    vth = p["vth"] - p["mk"] * dt - p["mk2"] * dt ** 2
    scale, currents = sweep(tmp_path, [("cc", 10.0, 1.0, 1, 0.5, 0.0, 0.0)], t)
    read = gate_at(scale, currents["cc"], it * 10.0 * (1 + p["lam"] * 0.5))
    assert abs(read - vth) < 3e-3


def test_ptat_voltage_of_m2_over_m3_agrees_with_n_vt_ln_m(tmp_path):
    fits = fit_file("tt", "nfet")["vref500"]
    data = bias.load()
    k = data["temperatures"].index(25.0)
    nodes = data["corners"]["tt"]["nodes"]
    currents = {name: data["corners"]["tt"]["devices"][name]["id"][k] for name in ("M2", "M3")}
    vb, vc, vd = nodes["B"][k], nodes["C"][k], nodes["D"][k]
    m3, m2 = data["devices"]["M3"], data["devices"]["M2"]
    scale, measured = sweep(tmp_path, [("m3", m3["w"], m3["l"], m3["nf"], vd, 0.0, 0.0),
                                       ("m2", m2["w"], m2["l"], m2["nf"], vc - vb, vb, 0.0)], 25.0)
    delta = (gate_at(scale, measured["m3"], currents["M3"])
             - gate_at(scale, measured["m2"], currents["M2"]))

    def gate(p, w, id_a, vds, vsb):
        dt = 25.0 - 27.0
        vt = K_Q * (25.0 + 273.15)
        n = p["n"] * (1 + p["nk"] * dt + p["nk2"] * dt ** 2)
        it = 2 * n * p["kp"] * (300.15 / 298.15) ** p["m"] * vt ** 2
        vth = p["vth"] - p["mk"] * dt - p["mk2"] * dt ** 2
        vth += p["gamma"] * (np.sqrt(p["phi2"] + vsb) - np.sqrt(p["phi2"]))
        return n * vt * np.log(id_a / (it * w * (1 + p["lam"] * vds))) + vth

    # n VT ln(m I3 / I2) and the threshold lift of M2 when both share n
    predicted = (gate(fits["M3"], m3["w"], currents["M3"], vd, 0.0)
                 - gate(fits["M2"], m2["w"], currents["M2"], vc - vb, vb))
    m = (m2["w"] / m2["l"]) / (m3["w"] / m3["l"])
    n_vt_ln_m = fits["M3"]["n"] * K_Q * 298.15 * np.log(m * currents["M3"] / currents["M2"])
    # the lifted source of M2 keeps the PTAT voltage well below n VT ln(m I3 / I2)
    assert 0.5 * n_vt_ln_m < delta < 0.9 * n_vt_ln_m
    assert abs(predicted - delta) < 1e-3


def test_a_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(FitError, match="not on the PATH"):
        spice.run("* empty\n.end\n", [], tmp_path, [])


def test_a_failed_run_fails(tmp_path):
    text, files = spice.deck("bad", Kit().models, "tt", ["Xbad a 0 0 0 no_such_model"],
                             "op", ["v(a)"], "bad")
    with pytest.raises(FitError):
        spice.run(text, files, tmp_path, ["v(a)"])


def test_an_unparsed_line_fails(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(" v-sweep i(vm)\n 0.1 1e-9\n 0.2 garbage\n")
    with pytest.raises(FitError, match="line 3"):
        spice.read_wrdata(path, ["i(vm)"])


def test_every_corner_holds_both_devices():
    for corner in ("tt", "ss", "ff", "sf", "fs"):
        for kind in ("nfet", "pfet"):
            data = fit_file(corner, kind)
            assert list(data)[0] == "generator"
            assert set(data["lengths"]) == {"0.5", "1", "2", "4", "8", "12", "16", "20"}


# the fit command on bad outputs and failed runs

def fit_tree(tmp_path):
    tree = copy_tree(tmp_path / "tree", ("bortune", "designs", "data"))
    calls = tmp_path / "calls"
    env = {"PATH": f"{CASES / 'bin'}{os.pathsep}{os.environ['PATH']}",
           "BORTUNE_TEST_CALLS": str(calls)}
    return tree, calls, env


def test_a_blocked_output_fails_before_any_run(tmp_path):
    tree, calls, env = fit_tree(tmp_path)
    (tree / "out").mkdir()
    (tree / "out" / "ss").write_text("a file where a folder should be\n")
    line = one_line(bortune(tree, "fit", "--out", "out", env=env))
    assert "out/ss is not a folder" in line
    assert not calls.exists()


def test_a_failed_run_keeps_its_folder_and_the_old_set(tmp_path):
    tree, calls, env = fit_tree(tmp_path)
    shutil.copytree(tree / "data" / "fits", tree / "out")
    before = {p: p.read_bytes() for p in (tree / "out").rglob("*") if p.is_file()}
    line = one_line(bortune(tree, "fit", "--out", "out", "--jobs", "2", env=env))
    assert "ngspice failed (exit 1)" in line and "the run folder build/fit-run is kept" in line
    assert (tree / "build" / "fit-run").is_dir()
    assert len(calls.read_text().splitlines()) >= 1
    after = {p: p.read_bytes() for p in (tree / "out").rglob("*") if p.is_file()}
    assert after == before


def test_runs_report_progress_with_a_count(tmp_path, capsys):
    jobs = [(spice.deck("divider", Kit().models, "tt", ["V1 a 0 1", "R1 a b 1k", "R2 b 0 1k"],
                        "dc V1 0 1 0.5", ["v(b)"], "out")[0], ["out_0.txt"],
                 tmp_path / f"run{index}", ["v(b)"]) for index in range(3)]
    results = spice.run_all(jobs, 2)
    assert [list(values["v(b)"]) for _, values in results] == [[0.0, 0.25, 0.5]] * 3
    lines = capsys.readouterr().err.splitlines()
    assert lines == [f"fit: {done} of 3 runs done" for done in (1, 2, 3)]


def test_the_fit_takes_its_workers_from_the_affinity(tmp_path, monkeypatch):
    from argparse import Namespace

    from bortune import fit
    tree, _, _ = fit_tree(tmp_path)
    monkeypatch.chdir(tree)
    counts = []

    def run_all(jobs, workers=None, what="fit", sweeps=False):
        counts.append(workers)
        raise FitError("stopped by the test")

    monkeypatch.setattr(spice, "run_all", run_all)
    monkeypatch.setattr(fit.files.os, "sched_getaffinity", lambda pid: {0, 1})
    monkeypatch.setattr(fit.files.os, "cpu_count", lambda: 8)
    for jobs in (None, 3):
        with pytest.raises(FitError, match="stopped by the test"):
            fit.run(Namespace(out="out", biases=False, keep=False, jobs=jobs, sweeps=None))
    assert counts == [2, 3]


# fits on kept runs

def test_sweeps_refuses_biases_and_a_missing_folder(tmp_path):
    tree, calls, env = fit_tree(tmp_path)
    line = one_line(bortune(tree, "fit", "--sweeps", "kept", "--biases", "--out", "out", env=env))
    assert "--sweeps fits on the biases of data/fits, so it takes no --biases" in line
    line = one_line(bortune(tree, "fit", "--sweeps", "kept", "--out", "out", env=env))
    assert "the kept run folder kept is missing" in line
    assert not calls.exists() and not (tree / "out").exists()


def test_a_kept_run_of_another_deck_or_without_its_files_fails(tmp_path):
    text, names = spice.deck("divider", Kit().models, "tt", ["V1 a 0 1", "R1 a b 1k",
                                                              "R2 b 0 1k"],
                             "dc V1 0 1 0.5", ["v(b)"], "out")
    spice.run(text, names, tmp_path, ["v(b)"])
    assert list(spice.collect(text, names, tmp_path, ["v(b)"])[1]["v(b)"]) == [0.0, 0.25, 0.5]
    with pytest.raises(FitError, match="is not the deck this fit would run"):
        spice.collect(text.replace("1k", "2k"), names, tmp_path, ["v(b)"])
    (tmp_path / "out_0.txt").unlink()
    with pytest.raises(FitError, match="cannot read"):
        spice.collect(text, names, tmp_path, ["v(b)"])
    (tmp_path / "run.log").unlink()
    with pytest.raises(FitError, match="cannot read the run"):
        spice.collect(text, names, tmp_path, ["v(b)"])


def test_the_fits_run_in_the_kits_mode(tmp_path):
    text, names = spice.deck("divider", Kit().models, "tt", ["V1 a 0 1", "R1 a b 1k",
                                                              "R2 b 0 1k"],
                             "dc V1 0 1 0.5", ["v(b)"], "out")
    spice.run(text, names, tmp_path, ["v(b)"])
    assert "set ngbehavior=hsa" in (tmp_path / ".spiceinit").read_text().splitlines()


# flat directions and full precision

def test_condition_of_two_nearly_parallel_columns_by_hand():
    from bortune.fit.fitting import condition

    # unit columns at an angle a apart have singular values sqrt(1 +- cos a)
    for angle in (1e-2, 0.5):
        jacobian = np.array([[1.0, np.cos(angle)], [0.0, np.sin(angle)]]) * [3.0, 0.2]
        expected = np.sqrt((1 + np.cos(angle)) / (1 - np.cos(angle)))
        assert condition(jacobian) == pytest.approx(expected, rel=1e-9)


def test_complex_step_jacobian_against_the_derivative_by_hand():
    from bortune.fit.fitting import jacobian

    t = np.linspace(0.0, 1.0, 5)

    def residuals(x):
        return x[0] * np.exp(x[1] * t) - np.sqrt(x[0]) * t

    x = np.array([2.0, -0.3])
    by_hand = np.array([np.exp(x[1] * t) - t / (2 * np.sqrt(x[0])),
                        x[0] * t * np.exp(x[1] * t)]).T
    assert np.allclose(jacobian(residuals, x), by_hand, rtol=1e-14, atol=1e-15)


def test_polish_settles_a_fit_to_rounding_and_refuses_one_that_cannot():
    from bortune.fit.fitting import polish

    t = np.linspace(0.0, 2.0, 40)
    data = 1.7 * np.exp(-0.8 * t) + 0.01 * np.sin(7 * t)

    def residuals(x):
        return x[0] * np.exp(x[1] * t) - data

    x = polish(residuals, np.array([1.6, -0.7]), "test")
    step = np.linalg.lstsq(np.array([np.exp(x[1] * t), x[0] * t * np.exp(x[1] * t)]).T,
                           -residuals(x), rcond=None)[0]
    assert np.all(np.abs(step) < 1e-14 * np.abs(x))
    with pytest.raises(FitError, match="did not settle in 2 Gauss-Newton steps"):
        polish(residuals, np.array([1.0, -0.1]), "test", iterations=2)


def test_a_parameter_just_inside_a_bound_is_reported_and_one_further_in_is_not():
    from bortune.fit.fitting import PARAMETERS, on_bound

    _, low, high = PARAMETERS["lam"]
    span = high - low
    assert on_bound(["lam", "lam"], [low + 0.9e-6 * span, high - 0.9e-6 * span]) == \
        ["lam", "lam"]
    assert on_bound(["lam", "lam"], [low + 1.1e-6 * span, high - 1.1e-6 * span]) == []


def every_fit():
    from bortune.fit import entries

    for corner in sorted(path.name for path in FITS.iterdir() if path.is_dir()):
        kinds = {kind: fit_file(corner, kind) for kind in ("nfet", "pfet")}
        for name, entry in entries(kinds):
            yield f"{corner} {name}", entry


def test_the_summary_names_the_worst_condition_and_every_bound_whatever_the_order():
    from bortune.fit import summary

    def corner(first, second):
        fit = {"condition": first, "bounded": [], "budgets": {"vth_mv": 1.0}}
        other = {"condition": second, "bounded": ["lam"], "budgets": {"vth_mv": 2.0}}
        return {"nfet": {"lengths": {"1": {"weak": fit}}, "vref500": {"M3": other}}}

    for first, second in ((10.0, 20.0), (20.0, 10.0)):
        worst, bounded = summary({"tt": corner(first, second)})
        name = "M3" if second > first else "nfet L=1 weak"
        assert worst["tt"]["condition"] == (name, 20.0)
        assert worst["tt"]["vth_mv"] == ("M3", 2.0)
        assert bounded == ["tt M3 lam"]


def test_no_committed_fit_has_a_flat_direction_or_a_parameter_on_a_bound():
    from bortune.fit.fitting import CONDITION_MAX, WEAK_MOBILITY_EXPONENT

    entries = list(every_fit())
    assert len(entries) == 5 * (8 * 3 + 8 * 2 + 13)
    for where, entry in entries:
        assert entry["bounded"] == [], where
        assert 1.0 <= entry["condition"] < CONDITION_MAX, where
        if entry["law"] == "weak":
            assert entry["m"] == WEAK_MOBILITY_EXPONENT, where
