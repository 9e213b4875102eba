import json

import pytest

from bortune import cli, reference, sizing
from bortune.kit import Kit, KitError, check_corner

DESIGN = "designs/vref500"


def first_cut():
    with open(f"{DESIGN}/sizing.json") as handle:
        return json.load(handle)


def write(tmp_path, data):
    path = tmp_path / "sizing.json"
    path.write_text(data if isinstance(data, str) else json.dumps(data))
    return path


def test_stack_of_40_um_is_two_segments():
    assert sizing.stack_segments(40.0) == (2, 20.0)


def test_stack_just_over_40_um_is_three_segments():
    count, length = sizing.stack_segments(40.005)
    assert count == 3
    assert length == pytest.approx(13.335)


def test_stack_that_splits_off_grid_is_refused():
    with pytest.raises(sizing.SizingError, match="equal segments"):
        sizing.stack_segments(40.01)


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
    data = first_cut()
    del data["devices"]["M2C"]
    with pytest.raises(sizing.SizingError, match="M2C"):
        sizing.load(write(tmp_path, data))


def test_unknown_kit_fails(tmp_path):
    data = first_cut()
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
    data = first_cut()
    data["devices"]["M3"]["w"] /= 2
    changed = sizing.load(write(tmp_path, data))
    assert changed.devices["M2"].w == first_cut()["devices"]["M2"]["w"]


def test_gate_area_of_first_cut_matches_hand_sum():
    # M1 2x4, M2 320x1, M2C 4x1, M3 10x1, M4 200x2, M5 400x2, M6 200x2, M6C 100x1, M7 2.5x1,
    # M8 0.42x18, stacks 0.5 wide and 360 + 229.8 + 229.2 um long in all
    hand = 8 + 320 + 4 + 10 + 400 + 800 + 400 + 100 + 2.5 + 7.56 + 0.5 * (360 + 229.8 + 229.2)
    assert reference.gate_area(sizing.load(DESIGN)) == pytest.approx(hand, rel=1e-9)


def test_stack_segments_are_separate_devices_in_series():
    devices = [d for d in reference.devices(sizing.load(DESIGN)) if d.stack == "R2"]
    assert len(devices) == 12
    assert all(d.l == pytest.approx(19.15) for d in devices)
    assert devices[0].d == "B" and devices[-1].s == "VSS"
    for upper, lower in zip(devices, devices[1:]):
        assert upper.s == lower.d


def test_stack_may_name_more_segments_than_it_needs():
    assert sizing.stack_segments(458.4, 24) == (24, pytest.approx(19.1))


def test_stack_with_too_few_segments_or_an_off_grid_split_fails():
    with pytest.raises(sizing.SizingError, match="at least 23"):
        sizing.stack_segments(458.4, 22)
    with pytest.raises(sizing.SizingError, match="equal segments"):
        sizing.stack_segments(458.4, 23)
