import re
from pathlib import Path

import pytest

from bortune import reference
from bortune.emit import xschem
from bortune.emit.xschem import (NetlistError, XschemError, check_netlist, kit_instances, netlist,
                                 write_schematic)
from bortune.kit import Kit
from bortune.sizing import load

CASES = Path(__file__).parent / "cases" / "xschem"
MARK = "written by bortune emit; do not edit"


@pytest.fixture(scope="module")
def sizing():
    return load(CASES / "sizing.json")


@pytest.fixture(scope="module")
def written(sizing, tmp_path_factory):
    return write_schematic(sizing, tmp_path_factory.mktemp("emit"))


@pytest.fixture(scope="module")
def emitted(written):
    sch, sym = written
    return sch, sym, netlist(sch, sch.with_suffix(".spice"), Kit())


def cards(path):
    text = Path(path).read_text()
    return re.sub(r"\n\+", " ", text).splitlines()


def test_netlist_holds_the_reference_devices(sizing, emitted):
    _, _, spice = emitted
    lines = spice.read_text().splitlines()
    assert lines[0] == "* vref500.spice: netlisted by xschem from vref500.sch, which bortune emit wrote"
    assert not any(line.startswith("** sch_path: /") for line in lines)
    check_netlist(spice, reference.devices(sizing))


def test_schematic_draws_every_device_once_in_its_own_place(sizing, written):
    sch, _ = written
    names = [device.name for device in reference.devices(sizing)]
    assert kit_instances(sch) == names
    assert set(xschem.CORE_PLACES) == set(reference.CORE)
    spots = list(xschem.places(reference.devices(sizing)).values())
    assert len(set(spots)) == len(spots)


def test_capacitor_and_diode_terminals_follow_the_topology(emitted):
    _, _, spice = emitted
    nets = {card.split()[0]: card.split()[1:5] for card in cards(spice) if card[:1] == "X"}
    assert nets["XMC"] == ["VSS", "G", "VSS", "VSS"]
    assert nets["XMD"] == ["VG", "VG", "VREF", "VSS"]
    assert nets["XM6C"][0] == "VG"
    stacks = [name for name in nets if name[1:].startswith(tuple(reference.STACK_ENDS))]
    assert stacks and all(nets[name][1] == "VG" for name in stacks)


def test_device_without_a_place_fails(sizing, monkeypatch, tmp_path):
    places = {name: spot for name, spot in xschem.CORE_PLACES.items() if name != "MC"}
    monkeypatch.setattr(xschem, "CORE_PLACES", places)
    with pytest.raises(XschemError, match="no place for device MC"):
        write_schematic(sizing, tmp_path)


def test_emit_is_repeatable(sizing, written, tmp_path):
    sch, sym = written
    again_sch, again_sym = write_schematic(sizing, tmp_path)
    assert again_sch.read_bytes() == sch.read_bytes()
    assert again_sym.read_bytes() == sym.read_bytes()
    for path in (sch, sym):
        assert MARK in path.read_text().splitlines()[1]


def test_port_line_and_no_multiplier(emitted, tmp_path):
    sch, sym, spice = emitted
    subckts = [card for card in cards(spice) if card.startswith(".subckt")]
    assert subckts == [".subckt vref500 VDD VSS VREF"]

    # a parent placing our symbol, to see the line that instantiates the cell
    parent = tmp_path / "parent.sch"
    parent.write_text(
        "v {xschem version=3.4.7 file_version=1.2\n}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
        "C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=VDD}\n"
        "C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=VSS}\n"
        "C {devices/opin.sym} -200 80 0 0 {name=p3 lab=VREF}\n"
        f"C {{{sym}}} 0 0 0 0 {{name=x1}}\n"
        "C {devices/lab_pin.sym} 0 -60 0 0 {name=l1 lab=VDD}\n"
        "C {devices/lab_pin.sym} 0 60 0 0 {name=l2 lab=VSS}\n"
        "C {devices/lab_pin.sym} 80 0 0 1 {name=l3 lab=VREF}\n")
    top = netlist(parent, tmp_path / "parent.spice", Kit())
    uses = [card for card in cards(top) if card.split()[-1:] == ["vref500"]]
    assert uses == ["x1 VDD VSS VREF vref500"]
    for card in cards(top) + cards(spice):
        if "vref500" in card.split():
            assert "m=" not in card


def edited(spice, tmp_path, pattern, replacement):
    text = re.sub(pattern, replacement, spice.read_text(), count=1, flags=re.MULTILINE)
    assert text != spice.read_text()
    copy = tmp_path / "edited.spice"
    copy.write_text(text)
    return copy


def test_check_catches_a_changed_width(sizing, emitted, tmp_path):
    copy = edited(emitted[2], tmp_path, r"^(XM2C .*) W=2\.1 ", r"\1 W=2.2 ")
    with pytest.raises(NetlistError, match="M2C W=2.2"):
        check_netlist(copy, reference.devices(sizing))


def test_check_catches_a_missing_device(sizing, emitted, tmp_path):
    copy = edited(emitted[2], tmp_path, r"^XMD .*\n(\+.*\n)*", "")
    with pytest.raises(NetlistError, match=r"missing \['MD'\]"):
        check_netlist(copy, reference.devices(sizing))


def test_check_rejects_a_truncated_netlist(sizing, emitted, tmp_path):
    text = emitted[2].read_text()
    copy = tmp_path / "truncated.spice"
    copy.write_text(text[:len(text) // 2])
    with pytest.raises(NetlistError, match="truncated"):
        check_netlist(copy, reference.devices(sizing))
