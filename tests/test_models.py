import json

import numpy as np
import pytest
from scipy.integrate import quad

from bortune import models
from bortune.fit import FitError, fitting, read_json
from bortune.kit import Kit, KitError, check_corner
from bortune.measure import box_tc

TEMPS = np.arange(-40.0, 125.1, 5.0)
STACK = {"law": "triode", "kp": 2.2e-4, "m": 1.6, "vth": 0.55, "mk": 1e-3, "gamma": 0.6,
         "phi2": 0.9, "lam": 0.0}
WEAK = {"law": "weak", "kp": 2e-5, "m": 1.6, "vth": 0.5, "mk": 1e-3, "n": 1.5, "nk": -2e-4,
        "lam": 0.1}


def test_stack_law_equals_the_integral_over_the_channel():
    vg, v_top, t = 1.8, 0.5, 80.0
    vth0 = models.threshold(STACK["vth"], STACK["mk"], t)
    integrand = lambda v: vg - v - models.body_threshold(vth0, STACK["gamma"], STACK["phi2"], v)
    numeric, _ = quad(integrand, 0.0, v_top)
    kp = models.mobility(STACK["kp"], STACK["m"], t)
    expected = kp * 0.5 / (12 * 20.0) * numeric
    assert models.stack_current(STACK, 0.5, 20.0, 12, vg, v_top, t) == pytest.approx(expected,
                                                                                      rel=1e-9)


def test_a_segment_without_body_effect_follows_the_plain_triode_law():
    p = dict(STACK, gamma=0.0)
    vgs, vds, t = 1.3, 0.04, 27.0
    plain = p["kp"] * (0.5 / 20) * ((vgs - p["vth"]) * vds - vds ** 2 / 2)
    assert models.current(p, 0.5, 20, vgs, vds, 0.3, t) == pytest.approx(plain, rel=1e-12)


@pytest.mark.parametrize("p", [WEAK, dict(STACK, law="saturation"), STACK])
def test_gate_voltage_inverts_the_current(p):
    vgs = np.array([0.7, 0.9, 1.3]) if p["law"] != "weak" else np.array([0.3, 0.35, 0.4])
    id_a = models.current(p, 10.0, 1.0, vgs, 0.3, 0.1, 100.0)
    assert models.gate_voltage(p, 10.0, 1.0, id_a, 0.3, 0.1, 100.0) == pytest.approx(vgs)


def test_weak_law_carries_it_exactly_at_threshold():
    # at Vgs = Vth and no drain term the current is It W/L, It = 2 n mu Cox VT^2
    p = dict(WEAK, lam=0.0)
    t = 125.0
    vth = p["vth"] - p["mk"] * (t - 27.0)
    n = p["n"] * (1 + p["nk"] * (t - 27.0))
    mu_cox = p["kp"] * (300.15 / (t + 273.15)) ** p["m"]
    it = 2 * n * mu_cox * (8.617333262e-5 * (t + 273.15)) ** 2
    assert models.current(p, 10.0, 2.0, vth, 0.5, 0.0, t) == pytest.approx(it * 5, rel=1e-9)


def reference_curve(vth_tilt=0.0, n_scale=1.0):
    # a fixed Vgs(T) of a weak-inversion device plus n VT ln 32, weighted to cancel at 27 C
    vgs = models.gate_voltage(WEAK, 10.0, 1.0, 2e-7, 1.0, 0.0, TEMPS)
    ptat = models.slope_factor(WEAK, TEMPS) * models.thermal_voltage(TEMPS) * np.log(32)
    gain = -np.polyfit(TEMPS, vgs, 1)[0] / np.polyfit(TEMPS, ptat, 1)[0]
    vgs = vgs + vth_tilt * (TEMPS - TEMPS[0]) / (TEMPS[-1] - TEMPS[0])
    return vgs + gain * n_scale * ptat


def test_budget_tilt_and_n_each_move_the_tc_by_more_than_a_tenth():
    _, _, base = box_tc(TEMPS, reference_curve())
    assert 10 < base < 400
    _, _, tilted = box_tc(TEMPS, reference_curve(vth_tilt=0.002))
    _, _, scaled = box_tc(TEMPS, reference_curve(n_scale=1.01))
    assert abs(tilted - base) > 0.1 * base
    assert abs(scaled - base) > 0.1 * base


def test_worst_case_is_picked_in_both_orders():
    low, high = {"dvgs_dt_uv_per_k": 1.0}, {"dvgs_dt_uv_per_k": 5.0}
    assert fitting.worst({"M1": low, "M2": high})["dvgs_dt_uv_per_k"] == ("M2", 5.0)
    assert fitting.worst({"M1": high, "M2": low})["dvgs_dt_uv_per_k"] == ("M1", 5.0)


def test_missing_empty_or_garbled_fit_files_fail(tmp_path):
    with pytest.raises(FitError, match="cannot read"):
        read_json(tmp_path / "absent.json")
    empty = tmp_path / "empty.json"
    empty.write_text("  \n")
    with pytest.raises(FitError, match="is empty"):
        read_json(empty)
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"generator": "x", "lengths": {')
    with pytest.raises(FitError, match="not valid JSON"):
        read_json(garbled)
    foreign = tmp_path / "foreign.json"
    foreign.write_text(json.dumps({"lengths": {}}))
    with pytest.raises(FitError, match="no generator"):
        read_json(foreign)


def test_unknown_kit_and_corner_fail():
    with pytest.raises(KitError, match="nokit"):
        Kit("nokit")
    with pytest.raises(KitError, match="tf"):
        check_corner("tf")
    assert check_corner("sf") == "sf"


def test_unknown_law_fails():
    with pytest.raises(models.ModelError, match="linear"):
        models.current(dict(WEAK, law="linear"), 1, 1, 0.5, 0.5, 0, 27)
