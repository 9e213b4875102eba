import re
from pathlib import Path

import pytest

from bortune import reference
from bortune.emit import layout, probe
from bortune.kit import NFET
from bortune.sizing import load
from conftest import CASES, ROOT, bortune, copy_tree

FIXTURES = Path(__file__).parent / "fixtures" / "magic"
SIZINGS = [ROOT / "designs" / "vref500", CASES / "xschem" / "sizing.json"]


def test_generated_fingers_give_stripes_and_gate_pads():
    nfet = probe.geometry(probe.read_mag(FIXTURES / "nfet_w10_l1_nf2.mag"))
    assert len(nfet.stripes) == 3
    assert len(nfet.gate_pads) == 2
    assert [s[0] for s in nfet.stripes] == sorted(s[0] for s in nfet.stripes)
    # stripes span the 10 um finger, 2000 internal units
    assert nfet.stripes[0][3] - nfet.stripes[0][1] == 2000
    pfet = probe.geometry(probe.read_mag(FIXTURES / "pfet_w1_l10_nf1.mag"))
    assert len(pfet.stripes) == 2 and len(pfet.gate_pads) == 1
    # the stripes sit 10 um of gate plus one contact pitch apart
    assert pfet.stripes[1][0] - pfet.stripes[0][0] == 2000 + 58


def test_cell_without_paint_fails(tmp_path):
    path = tmp_path / "empty.mag"
    path.write_text("magic\ntech sky130A\n<< end >>\n")
    with pytest.raises(probe.ProbeError):
        probe.geometry(probe.read_mag(path))


def test_cell_without_contacts_fails(tmp_path):
    path = tmp_path / "bare.mag"
    path.write_text("magic\ntech sky130A\n<< metal1 >>\nrect 0 0 10 10\n<< end >>\n")
    with pytest.raises(probe.ProbeError, match="stripes"):
        probe.geometry(probe.read_mag(path))


def test_tracks_share_only_when_a_pitch_apart():
    apart = [("A", 0, 500), ("B", 500 + layout.PITCH, 900)]
    slot, count = layout.pack_tracks(apart)
    assert count == 1
    close = [("A", 0, 500), ("B", 500 + layout.PITCH - 5, 900)]
    slot, count = layout.pack_tracks(close)
    assert count == 2 and slot["A"] != slot["B"]


def test_track_packing_is_the_same_in_either_order():
    spans = [("A", 0, 300), ("B", 1000, 1400), ("C", 200, 1200), ("D", 1500, 1600)]
    forward = layout.pack_tracks(spans)
    backward = layout.pack_tracks(list(reversed(spans)))
    assert forward == backward
    assert forward[1] == 2


def test_smallest_floorplan_picks_least_area_in_either_order(monkeypatch):
    class Plan:
        def __init__(self, width):
            self.bbox = (0, 0, width, 30000 // width)
            self.width = width

    monkeypatch.setattr(layout, "widths", lambda s: [100, 120, 90])
    areas = {100: (0, 0, 100, 300), 120: (0, 0, 120, 200), 90: (0, 0, 90, 400)}

    def build(s, g, width):
        plan = Plan(width)
        plan.bbox = areas[width]
        return plan

    monkeypatch.setattr(layout, "build", build)
    assert layout.smallest(None, None).width == 120
    monkeypatch.setattr(layout, "widths", lambda s: [120, 90, 100])
    assert layout.smallest(None, None).width == 120


def placed(sizing):
    """Group and well of every item the floorplan draws, by item name."""
    out = {}
    for well, groups in layout.floorplan(sizing):
        for group in groups:
            for item in group:
                assert item.name not in out
                out[item.name] = (group, well, item)
    return out


@pytest.mark.parametrize("path", SIZINGS, ids=lambda path: path.parent.name)
def test_floorplan_draws_every_core_device_and_segment_once(path):
    sizing = load(path)
    items = placed(sizing)
    for name, (model, *_) in reference.CORE.items():
        _, well, item = items[name]
        assert well == ("n" if model == NFET else "p")
    segments = [device for device in reference.devices(sizing) if device.stack]
    chunks = [item for _, _, item in items.values()
              if item.name.split("_")[0] in reference.STACK_ENDS]
    drawn = sum(item.shape.nf for item in chunks)
    assert drawn == len(segments)
    assert [name for name, (_, _, item) in items.items() if item.strap] == ["M4"]


@pytest.mark.parametrize("path", SIZINGS, ids=lambda path: path.parent.name)
def test_capacitor_stands_alone_on_its_terminals(path):
    sizing = load(path)
    group, well, item = placed(sizing)["MC"]
    assert [member.name for member in group] == ["MC"]
    assert well == "n" and item.gate == "G" and not (item.strap or item.tie)
    stripes = sorted(k for lead in item.leads if lead.net == "VSS" for k in lead.stripes)
    assert stripes == list(range(item.shape.nf + 1))
    assert {lead.net for lead in item.leads} == {"VSS"}


@pytest.mark.parametrize("path", SIZINGS, ids=lambda path: path.parent.name)
def test_diode_routes_its_gate_to_its_drain_net(path):
    group, well, item = placed(load(path))["MD"]
    assert well == "n" and item.gate == "VG" and not item.strap
    assert {lead.net for lead in item.leads} == {"VG", "VREF"}
    assert "VG" in layout.gate_nets(group)


def test_emitted_script_draws_each_core_device_once(emitted):
    lines = (emitted / "vref500.tcl").read_text().splitlines()
    names = [line.split()[2] for line in lines if line.startswith("fet ")]
    stacks = tuple(f"{stack}_" for stack in reference.STACK_ENDS)
    dummies = [name for name in names if re.fullmatch(r"D(M\d+|R\d+)[LR]", name)]
    core = [name for name in names if not name.startswith(stacks) and name not in dummies]
    assert sorted(core) == sorted(reference.CORE)


def test_emitted_script_draws_each_ring_and_the_strap_once(emitted):
    lines = (emitted / "vref500.tcl").read_text().splitlines()
    assert lines[0].startswith("# vref500.tcl: written by bortune emit")
    assert sum(line.startswith("guard_ring_p ") for line in lines) == 1
    assert sum(line.startswith("guard_ring_n ") for line in lines) == 1
    assert sum(line.strip().startswith("diode_strap ") for line in lines) == 1
    for port in ("VDD", "VSS", "VREF"):
        assert sum(line.startswith(f"port_label {port} ") for line in lines) == 1


def test_planned_bounding_box_is_magics(tmp_path):
    tree = copy_tree(tmp_path)
    result = bortune(tree, "build", "designs/vref500")
    assert result.returncode == 0, result.stderr
    log = (tree / "build" / "mag" / "vref500" / "vref500.out").read_text()
    lines = [line.split()[1:] for line in log.splitlines() if line.startswith("BORTUNE-BBOX")]
    assert len(lines) == 1
    measured, planned = lines[0][:4], lines[0][5:]
    assert measured == planned
