import json

import pytest

from bortune import cli, reference, sizing
from bortune.kit import Kit, KitError, check_corner

DESIGN = "designs/vref500"


def design_sizing():
    with open(f"{DESIGN}/sizing.json") as handle:
        return json.load(handle)


def write(tmp_path, data):
    path = tmp_path / "sizing.json"
    path.write_text(data if isinstance(data, str) else json.dumps(data))
    return path


def test_stack_of_40_um_is_two_segments():
    assert sizing.stack_segments("R1", 40.0) == (2, 20.0)


def test_stack_just_over_40_um_is_three_segments():
    count, length = sizing.stack_segments("R1", 40.005)
    assert count == 3
    assert length == pytest.approx(13.335)


def test_stack_that_splits_off_grid_is_refused():
    with pytest.raises(sizing.SizingError, match="equal segments"):
        sizing.stack_segments("R1", 40.01)


def test_least_width_is_accepted_and_just_below_refused():
    sizing.check_width("M1", 0.42)
    with pytest.raises(sizing.SizingError, match="below"):
        sizing.check_width("M1", 0.415)


def test_length_past_model_limit_is_refused():
    sizing.check_length("M1", 20.0)
    with pytest.raises(sizing.SizingError, match="outside"):
        sizing.check_length("M1", 20.005)


def test_off_grid_width_is_refused():
    with pytest.raises(sizing.SizingError, match="grid"):
        sizing.check_width("M1", 0.4225)


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("{\"cell\": \"vref500\",", "not valid JSON"),
    ("[1, 2]", "JSON object"),
])
def test_garbled_sizing_fails_and_writes_nothing(tmp_path, text, message):
    path = write(tmp_path, text)
    with pytest.raises(sizing.SizingError, match=message):
        sizing.load(path)
    out = tmp_path / "views"
    assert cli.main(["emit", str(tmp_path), "--out", str(out)]) == 1
    assert not out.exists()


def test_missing_sizing_fails_and_writes_nothing(tmp_path):
    out = tmp_path / "views"
    with pytest.raises(sizing.SizingError, match="cannot read"):
        sizing.load(tmp_path / "absent")
    assert cli.main(["emit", str(tmp_path / "absent"), "--out", str(out)]) == 1
    assert not out.exists()


def test_missing_device_is_named(tmp_path):
    data = design_sizing()
    del data["devices"]["M2C"]
    with pytest.raises(sizing.SizingError, match="M2C"):
        sizing.load(write(tmp_path, data))


def test_unknown_kit_fails(tmp_path):
    data = design_sizing()
    data["kit"] = "nokit"
    with pytest.raises(KitError, match="nokit"):
        sizing.load(write(tmp_path, data))
    with pytest.raises(KitError):
        Kit("nokit")


def test_unknown_corner_fails():
    assert check_corner("sf") == "sf"
    with pytest.raises(KitError):
        check_corner("typ")


def test_m2_keeps_its_own_width_when_m3_changes(tmp_path):
    data = design_sizing()
    data["devices"]["M3"]["w"] /= 2
    changed = sizing.load(write(tmp_path, data))
    assert changed.devices["M2"].w == design_sizing()["devices"]["M2"]["w"]


def test_gate_area_of_the_design_matches_hand_sum():
    # M1 4x2, M2 800x1, M2C 1x4, M3 100x1, M4 50x1, M5 100x1, M5C 400x0.5, M6 50x1,
    # M6C 300x0.5, MD 1x10, MC 37x10, stacks 0.5 wide and 157.5 + 95.75 + 114.6 um long in all
    hand = (8 + 800 + 4 + 100 + 50 + 100 + 200 + 50 + 150 + 10 + 370
            + 0.5 * (157.5 + 95.75 + 114.6))
    assert reference.gate_area(sizing.load(DESIGN)) == pytest.approx(hand, rel=1e-9)


def test_stack_segments_are_separate_devices_in_series():
    devices = [d for d in reference.devices(sizing.load(DESIGN)) if d.stack == "R2"]
    assert len(devices) == 5
    assert all(d.l == pytest.approx(19.15) for d in devices)
    assert devices[0].d == "B" and devices[-1].s == "VSS"
    for upper, lower in zip(devices, devices[1:]):
        assert upper.s == lower.d


def test_stack_may_name_more_segments_than_it_needs():
    assert sizing.stack_segments("R1", 458.4, 24) == (24, pytest.approx(19.1))


def test_stack_with_too_few_segments_or_an_off_grid_split_fails():
    with pytest.raises(sizing.SizingError, match="at least 23"):
        sizing.stack_segments("R1", 458.4, 22)
    with pytest.raises(sizing.SizingError, match="equal segments"):
        sizing.stack_segments("R1", 458.4, 23)


# cell names

@pytest.mark.parametrize("cell", ["../../sacrificial", "vref/500", "", "5vref", "vref 500",
                                  ".hidden", 500])
def test_cell_name_that_is_no_plain_identifier_is_refused(tmp_path, cell):
    data = design_sizing()
    data["cell"] = cell
    with pytest.raises(sizing.SizingError, match="cell name"):
        sizing.load(write(tmp_path, data))


def test_escaping_cell_name_case_is_refused():
    with pytest.raises(sizing.SizingError, match="escape.json: cell name"):
        sizing.load("tests/cases/sizing/escape.json")


# kit traps

def test_stack_at_the_trapped_width_is_refused_naming_it():
    with pytest.raises(sizing.SizingError) as refused:
        sizing.load("tests/cases/sizing/stack_trap.json")
    text = str(refused.value)
    assert "stack_trap.json: R1 segment" in text and "stops ngspice at ss" in text


def sized(tmp_path, name, entry, group="devices"):
    data = design_sizing()
    data[group][name] = entry
    return sizing.load(write(tmp_path, data))


@pytest.mark.parametrize("w, refused_l, accepted_l, corner", [(0.42, 19.97, 19.965, "ss"),
                                                              (0.465, 20.0, 19.995, "ss"),
                                                              (1.0, 5.56, 5.555, "ss"),
                                                              (0.545, 6.315, 6.31, "ff"),
                                                              (0.545, 19.55, 19.555, "ff"),
                                                              (6.995, 7.985, 7.98, "ff")])
def test_pfet_trap_boundaries(tmp_path, w, refused_l, accepted_l, corner):
    assert sized(tmp_path, "M6C", {"w": w, "l": accepted_l, "nf": 1}).devices["M6C"].l == accepted_l
    with pytest.raises(sizing.SizingError, match=f"M6C: a pfet .* stops ngspice at {corner}"):
        sized(tmp_path, "M6C", {"w": w, "l": refused_l, "nf": 1})


def test_nfet_trap_boundary(tmp_path):
    assert sized(tmp_path, "M1", {"w": 0.42, "l": 18.8, "nf": 1}).devices["M1"].l == 18.8
    with pytest.raises(sizing.SizingError, match="M1: a nfet .* stops ngspice at ss"):
        sized(tmp_path, "M1", {"w": 0.42, "l": 18.805, "nf": 1})


def test_untrapped_widths_run_at_the_longest_length(tmp_path):
    sized(tmp_path, "M1", {"w": 0.43, "l": 20.0, "nf": 1})
    for w in (0.47, 1.04, 7.0):
        sized(tmp_path, "M6C", {"w": w, "l": 20.0, "nf": 1})


def test_multi_finger_devices_are_checked_by_finger_width(tmp_path):
    assert sized(tmp_path, "M1", {"w": 0.84, "l": 18.8, "nf": 2}).devices["M1"].finger_w == 0.42
    with pytest.raises(sizing.SizingError, match="M1: a nfet of 0.42 um finger width .* at ss"):
        sized(tmp_path, "M1", {"w": 0.84, "l": 18.805, "nf": 2})
    with pytest.raises(sizing.SizingError, match="M6C: a pfet of 1 um finger width .* at ss"):
        sized(tmp_path, "M6C", {"w": 2.0, "l": 10.0, "nf": 2})


def test_multi_finger_size_that_runs_in_the_kits_mode_is_accepted(tmp_path):
    # tests/test_kit.py runs it at every corner
    assert sized(tmp_path, "M4", {"w": 4.0, "l": 2.0, "nf": 2}).devices["M4"].nf == 2


@pytest.mark.xfail(strict=True, reason="listed miss (signoff/pending "
                   "bortune:case:multi_finger_trap): the sizing check looks a multi-finger "
                   "device up by its finger width, but ngspice rounds W/nf to just under a bin "
                   "edge for some nf. Five fingers of 0.42 um then find no model and stop every "
                   "run in the kit's mode, signoff's too, and seven pfet fingers of 7 um take the "
                   "5 to 7 um bin, whose Pclm is negative at ff from 7.975 um")
@pytest.mark.parametrize("name, entry", [("M1", {"w": 2.1, "l": 1.0, "nf": 5}),
                                         ("M6C", {"w": 49.0, "l": 10.0, "nf": 7})])
def test_multi_finger_trap_is_refused(tmp_path, name, entry):
    with pytest.raises(sizing.SizingError, match="stops ngspice"):
        sized(tmp_path, name, entry)


# stack errors

def test_stack_errors_name_the_stack(tmp_path):
    with pytest.raises(sizing.SizingError, match="R2: stack length 40.001 um is off the"):
        sized(tmp_path, "R2", {"w": 0.5, "length": 40.001}, group="stacks")
    with pytest.raises(sizing.SizingError, match="RREF: a stack of 60.0 um needs at least 3"):
        sized(tmp_path, "RREF", {"w": 0.5, "length": 60.0, "segments": 2}, group="stacks")


def test_unknown_stack_is_reported_as_a_stack(tmp_path):
    data = design_sizing()
    data["stacks"]["R4"] = {"w": 0.5, "length": 40.0}
    with pytest.raises(sizing.SizingError, match=r"stacks missing \[\], unknown \['R4'\]"):
        sizing.load(write(tmp_path, data))
