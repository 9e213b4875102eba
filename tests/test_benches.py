import subprocess
from dataclasses import replace

import pytest

from bortune import measure, reference
from bortune.emit import benches
from bortune.emit.xschem import check_netlist, decimal
from bortune.kit import Kit, library_lines, spice_environment
from bortune.sizing import load
from conftest import ROOT

SOURCE = "designs/vref500/sizing.json"
COPIED = benches.SATURATED + benches.TRIODE
# the kit's fet symbols write these after L, W and nf (xschem's template)
KIT_PARAMETERS = ("ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' "
                  "pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' "
                  "nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1")


@pytest.fixture(scope="module")
def sizing():
    return load(ROOT / "designs" / "vref500")


def deck(sizing, bench):
    return benches.deck(sizing, bench, SOURCE)


def test_op_deck_copies_every_listed_device_on_its_nets(sizing):
    lines = deck(sizing, "op")
    devices = {device.name: device for device in reference.devices(sizing)}
    wrdata = [line for line in lines if line.startswith("wrdata op.txt ")]
    assert wrdata == ["wrdata op.txt " + " ".join(f"{name.lower()}_{quantity}" for name in COPIED
                                                  for quantity in ("vds", "vdsat"))]
    for name in COPIED:
        device = devices[name]
        nodes = ["0" if net == "VSS" else f"copy_{net.lower()}"
                 for net in (device.d, device.g, device.s, device.b)]
        assert (f"XCOPY_{name} {' '.join(nodes)} {device.model} W={device.w:g} L={device.l:g} "
                f"nf={device.nf}") in lines
        for net in (device.d, device.g, device.s, device.b):
            if net != "VSS":
                inside = net if net in ("VDD", "VREF") else f"xdut.{net.lower()}"
                assert f"ECOPY_{net} copy_{net.lower()} 0 {inside} 0 1" in lines
        for quantity in ("vds", "vdsat"):
            assert (f"let {name.lower()}_{quantity} = @m.xcopy_{name.lower()}."
                    f"m{device.model}[{quantity}]") in lines
    assert 'echo "vref_mv = $&vref_mv"' in lines


def test_stability_deck_steps_the_supply_from_the_operating_point(sizing):
    lines = deck(sizing, "stability")
    assert "VSUP VDD 0 dc {vdd} pwl(0 {vdd} 100u {vdd} 100.1u {vdd + 0.02})" in lines
    assert "tran 20n 400u 0 100n" in lines and not any("uic" in line for line in lines)
    assert "wrdata stability.txt v(xdut.g) v(VREF)" in lines
    assert "stability" in benches.BENCHES


def write_netlist(path, sizing, devices):
    cards = [f".subckt {sizing.cell} {' '.join(reference.PORTS)}"]
    for device in devices:
        cards.append(f"X{device.name} {device.d} {device.g} {device.s} {device.b} {device.model} "
                     f"L={decimal(device.l)} W={decimal(device.w)} nf={device.nf} "
                     + KIT_PARAMETERS)
    path.write_text("\n".join(cards + [".ends"]) + "\n")
    check_netlist(path, devices)
    return path


@pytest.fixture(scope="module")
def netlist(sizing, tmp_path_factory):
    """The block's schematic netlist, written as xschem writes the kit's devices."""
    path = tmp_path_factory.mktemp("netlist") / f"{sizing.cell}.spice"
    return write_netlist(path, sizing, reference.devices(sizing))


def simulate(folder, lines, temp, netlist, parameters=()):
    """Runs a bench deck in ngspice, on one thread in the kit's mode, at tt and 1.8 V, as
    signoff would."""
    folder.mkdir()
    environment = spice_environment(folder)
    title, *body = lines
    (folder / "run.sp").write_text("\n".join([title, *library_lines(Kit().models, "tt"),
                                              f".temp {temp}",
                                              ".param vdd=1.8", *parameters,
                                              f".include {netlist}", *body]) + "\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    (folder / "run.log").write_text(result.stdout + result.stderr)
    return result.stdout


def test_copies_read_the_headroom_of_the_devices_themselves(sizing, netlist, tmp_path):
    # the schematic netlist keeps the devices' names, so the block's own ones can be read too
    lines = deck(sizing, "op")
    real = [f"real_{device.lower()}_{quantity}" for device in COPIED
            for quantity in ("vds", "vdsat")]
    probes = [f"let real_{device.lower()}_{quantity} = @m.xdut.x{device.lower()}."
              f"m{reference.CORE[device][0]}[{quantity}]"
              for device in COPIED for quantity in ("vds", "vdsat")]
    end = lines.index(".endc")
    lines = lines[:end] + probes + ["wrdata real.txt " + " ".join(real)] + lines[end:]
    log = simulate(tmp_path / "op", lines, 27, netlist)
    assert "vref_mv = " in log
    copies = measure.figures("op", tmp_path / "op", None)
    point = measure.read_point(tmp_path / "op" / "real.txt", real)
    devices = measure.headroom({name[5:]: value for name, value in point.items()})
    assert set(copies) == {f"{name.lower()}_margin_mv" for name in benches.SATURATED} | \
        {f"{name.lower()}_drop_mv" for name in benches.TRIODE}
    assert copies == pytest.approx(devices, abs=1.0)


def test_stability_deck_runs_and_measures(sizing, netlist, tmp_path):
    simulate(tmp_path / "stability", deck(sizing, "stability"), 125, netlist)
    values = measure.figures("stability", tmp_path / "stability", None)
    assert set(values) == {"overshoot_pct", "tail_swing_uv"}
    assert values["overshoot_pct"] >= 0 and values["tail_swing_uv"] >= 0


@pytest.mark.parametrize("ramp_us", [1, 1000])
def test_startup_deck_settles_on_its_working_point(sizing, netlist, tmp_path, monkeypatch,
                                                   ramp_us):
    folder = tmp_path / "startup"
    simulate(folder, deck(sizing, "startup"), -40, netlist, [f".param ramp_us={ramp_us}"])
    monkeypatch.setenv("SIGNOFF_RAMP_US", str(ramp_us))
    values = measure.figures("startup", folder, measure.output_window("vref500"),
                             least_current=measure.least_working_current("vref500"))
    assert 400 < values["vref_dc_mv"] < 600 and values["idd_dc_ua"] > 0.1
    assert values["settle_us"] < 200
    assert values["vref_end_mv"] == pytest.approx(values["vref_dc_mv"], rel=0.01)


def test_startup_deck_fails_the_block_with_its_stacks_on_node_d(sizing, tmp_path, monkeypatch):
    # the stack_gates_node_d fault, planted in the test's own netlist
    devices = [replace(device, g="D") if device.stack else device
               for device in reference.devices(sizing)]
    netlist = write_netlist(tmp_path / "dead.spice", sizing, devices)
    folder = tmp_path / "startup"
    simulate(folder, deck(sizing, "startup"), -40, netlist, [".param ramp_us=1"])
    monkeypatch.setenv("SIGNOFF_RAMP_US", "1")
    values = measure.figures("startup", folder, measure.output_window("vref500"),
                             least_current=measure.least_working_current("vref500"))
    assert values["settle_us"] == measure.NOT_SETTLED_US
    assert not 400 < values["vref_dc_mv"] < 600
