import subprocess

import pytest

from bortune import files
from bortune.kit import NFET, PFET, TRAPS, Kit, KitError, check_agreement, trapped


def instance(number, model, w, l, nf=1):
    # drain and gate at mid-supply, body on the source
    pins = "d g 0 0" if model == NFET else "0 g d d"
    return f"X{number} {pins} {model} L={l:.6g} W={w:.6g} nf={nf}"


def run_at_ss(folder, devices):
    """The log of one operating point at ss holding the given (model, w, l, nf) devices."""
    folder.mkdir(parents=True)
    lines = ["* kit trap probe", f".lib {Kit().models} ss", "Vd d 0 0.9", "Vg g 0 0.9",
             *(instance(number, *device) for number, device in enumerate(devices)),
             ".control", "set num_threads=1", "op", "print i(vd)", "quit", ".endc", ".end", ""]
    (folder / "probe.sp").write_text("\n".join(lines))
    result = subprocess.run(["ngspice", "-b", "probe.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=300)
    return result.stdout + result.stderr


BOUNDARIES = [(model, w, least) for model, table in TRAPS.items()
              for w, least in table.items()]


@pytest.fixture(scope="module")
def trapped_logs(tmp_path_factory):
    # ngspice stops at the first failing model, so every trapped size gets a run of its own
    root = tmp_path_factory.mktemp("traps")
    jobs = [(root / f"run{index}", [(model, w, least, 1)])
            for index, (model, w, least) in enumerate(BOUNDARIES)]
    return files.run_all(lambda job: run_at_ss(*job), jobs, files.workers(None, len(jobs)),
                         "trap probe")


@pytest.mark.parametrize("index", range(len(BOUNDARIES)))
def test_every_listed_boundary_stops_ngspice(trapped_logs, index):
    assert "Pclm" in trapped_logs[index] and "is not positive" in trapped_logs[index]


def test_one_grid_step_shorter_and_the_next_widths_run(tmp_path):
    devices = [(model, w, round(least - 0.005, 3), 1) for model, w, least in BOUNDARIES]
    devices += [(NFET, 0.43, 20.0, 1), (PFET, 0.47, 20.0, 1)]
    log = run_at_ss(tmp_path / "run", devices)
    assert "Fatal" not in log and "is not positive" not in log
    assert "i(vd) = " in log


def test_a_multi_finger_device_can_stop_ngspice_too(tmp_path):
    # the trap table is single-finger only; this size is accepted by the sizing check
    log = run_at_ss(tmp_path / "run", [(PFET, 4.0, 2.0, 2)])
    assert "Vsat" in log and "is not positive" in log


def test_trapped_picks_the_listed_width_only():
    assert trapped(NFET, 0.42, 18.805) == 18.805
    assert trapped(NFET, 0.42, 18.8) is None
    assert trapped(NFET, 0.43, 20.0) is None
    assert trapped(PFET, 0.465, 20.0) == 20.0


def test_environment_and_sizing_kits_must_agree(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(KitError, match="'nokit' \\(PDK\\) but sizing.json names 'sky130A'"):
        check_agreement("sky130A", "sizing.json")
    monkeypatch.setenv("PDK", "sky130A")
    check_agreement("sky130A", "sizing.json")
    monkeypatch.delenv("PDK")
    check_agreement("sky130A", "sizing.json")


def test_unknown_kit_is_refused():
    with pytest.raises(KitError, match="unknown process kit 'nokit'"):
        Kit("nokit")
