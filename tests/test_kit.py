import os
import subprocess

import pytest

from bortune import files
from bortune.fit import spice
from bortune.kit import (NFET, PFET, TRAPS, Kit, KitError, check_agreement, library_lines,
                         spice_environment, trapped)

STEP = 0.005
# signoff's start-up file, line for line
SIGNOFF_INIT = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
                "set ngbehavior=hsa")


def instance(number, model, w, l, nf=1):
    # drain and gate at mid-supply, body on the source
    pins = "d g 0 0" if model == NFET else "0 g d d"
    return f"X{number} {pins} {model} L={l:.6g} W={w:.6g} nf={nf}"


def run_at(folder, corner, devices, kit_mode=True, model_check=True):
    """The log of one operating point at corner holding the given (model, w, l, nf) devices."""
    folder.mkdir(parents=True)
    lines = ["* kit trap probe", *library_lines(Kit().models, corner), "Vd d 0 0.9", "Vg g 0 0.9",
             *(instance(number, *device) for number, device in enumerate(devices)),
             ".control", "op", "print i(vd)", "quit", ".endc", ".end", ""]
    (folder / "probe.sp").write_text("\n".join(lines))
    environment = spice_environment(folder, kit_mode, model_check)
    result = subprocess.run(["ngspice", "-b", "probe.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=300, env=environment)
    return result.stdout + result.stderr


def stopped_by_pclm(log):
    return "Fatal: Pclm = " in log and "is not positive" in log


def ran(log):
    return "i(vd) = " in log and "Fatal" not in log


def run_all(jobs):
    return files.run_all(lambda job: run_at(*job), jobs, files.workers(None, len(jobs)),
                         "trap probe")


def bounds(model, corner, w):
    least, greatest = TRAPS[model][corner][w]
    return sorted({least, greatest})


# every bound of the table

TRAPPED = [(model, corner, w, l) for model, corners in TRAPS.items()
           for corner, table in corners.items() for w in table
           for l in bounds(model, corner, w)]


def outside(model, corner, w):
    """The lengths one grid step past each bound, and the neighbouring widths that trap nowhere
    at this corner at this width's bounds."""
    least, greatest = TRAPS[model][corner][w]
    sizes = [(w, round(least - STEP, 3))]
    if greatest < 20.0:
        sizes.append((w, round(greatest + STEP, 3)))
    for neighbour in (round(w - STEP, 3), round(w + STEP, 3)):
        if neighbour >= 0.42 and neighbour not in TRAPS[model][corner]:
            sizes += [(neighbour, l) for l in bounds(model, corner, w)]
    return sizes


@pytest.fixture(scope="module")
def trapped_logs(tmp_path_factory):
    # ngspice stops at the first failing model, so every trapped size gets a run of its own
    root = tmp_path_factory.mktemp("traps")
    return run_all([(root / f"run{index}", corner, [(model, w, l, 1)])
                    for index, (model, corner, w, l) in enumerate(TRAPPED)])


@pytest.mark.parametrize("index", range(len(TRAPPED)))
def test_every_listed_bound_stops_ngspice_in_the_kits_mode(trapped_logs, index):
    assert stopped_by_pclm(trapped_logs[index]), TRAPPED[index]


@pytest.mark.parametrize("corner", ["tt", "ss", "ff", "sf", "fs"])
def test_one_grid_step_past_every_bound_runs(tmp_path, corner):
    devices = [(model, w, l, 1) for model, corners in TRAPS.items()
               for listed, table in corners.items() if listed == corner for trap_w in table
               for w, l in outside(model, corner, trap_w)]
    # and every listed size at the corners where it is not listed
    devices += [(model, w, l, 1) for model, corners in TRAPS.items()
                for listed, table in corners.items() if listed != corner
                for w in table for l in bounds(model, listed, w) if w not in
                TRAPS[model].get(corner, {})]
    log = run_at(tmp_path / "run", corner, devices)
    assert ran(log), log[-2000:]


def test_the_kits_start_up_file_runs_every_trapped_size(tmp_path):
    # ng_nomodcheck skips the check that stops these runs
    jobs = [(tmp_path / corner, corner, [(model, w * nf, l, nf) for model, listed, w, l in TRAPPED
                                         if listed == corner for nf in (1, 2)], True, False)
            for corner in ("ss", "ff")]
    for log in run_all(jobs):
        assert ran(log), log[-2000:]


# multi-finger devices

@pytest.mark.parametrize("model, corner, w, l", [(NFET, "ss", 0.42, 18.805),
                                                 (PFET, "ss", 1.0, 5.56),
                                                 (PFET, "ff", 0.545, 19.55)])
def test_multi_finger_devices_trap_by_their_finger_width(tmp_path, model, corner, w, l):
    past = round(l - STEP if l == TRAPS[model][corner][w][0] else l + STEP, 3)
    stopped = run_at(tmp_path / "bound", corner, [(model, 2 * w, l, 2)])
    assert stopped_by_pclm(stopped)
    beyond = run_at(tmp_path / "past", corner, [(model, 2 * w, past, 2)])
    assert ran(beyond), beyond[-2000:]


def test_the_multi_finger_size_that_stops_the_default_mode_runs_in_the_kits_mode(tmp_path):
    # the default mode takes the 3 to 5 um bin for two 2 um fingers, and its Vsat goes negative
    device = [(PFET, 4.0, 2.0, 2)]
    default = run_at(tmp_path / "default", "ss", device, kit_mode=False)
    assert "Fatal: Vsat at current temperature" in default
    for corner in ("tt", "ss", "ff", "sf", "fs"):
        log = run_at(tmp_path / corner, corner, device)
        assert ran(log), log[-2000:]


def test_some_fingers_of_the_least_width_find_no_model_in_the_kits_mode(tmp_path):
    # W/nf of 2.1 um in five fingers rounds to just under the kit's least bin width
    lost = run_at(tmp_path / "five", "tt", [(NFET, 2.1, 1.0, 5)], model_check=False)
    assert "could not find a valid modelname" in lost
    kept = run_at(tmp_path / "four", "tt", [(NFET, 1.68, 1.0, 4)], model_check=False)
    assert ran(kept), kept[-2000:]


def test_trapped_picks_the_listed_width_and_lengths_only():
    assert trapped(NFET, 0.42, 18.805) == ("ss", 18.805, 20.0)
    assert trapped(NFET, 0.42, 18.8) is None
    assert trapped(NFET, 0.43, 20.0) is None
    assert trapped(PFET, 0.465, 20.0) == ("ss", 20.0, 20.0)
    assert trapped(PFET, 1.0, 10.0) == ("ss", 5.56, 20.0)
    assert trapped(PFET, 0.545, 19.55) == ("ff", 6.315, 19.55)
    assert trapped(PFET, 0.545, 19.555) is None
    assert trapped(PFET, 7.0, 20.0) is None


# the characterisation deck against signoff's start-up

def characterisation_deck():
    """The tool's deck of one pfet of four 2 um fingers, L = 1 um, at tt with Vsg 0.8 V and
    |Vds| 0.9 V."""
    body = ["VS s 0 0.9", "VG g 0 0.1", "VM dm 0 0",
            spice.fet_line("p", PFET, "dm", "g", "s", "s", 8.0, 1.0, 4)]
    text, names = spice.deck("multi-finger pfet", Kit().models, "tt", body, "dc vs 0.9 0.9 0.1",
                             ["i(vm)"], "pfet")
    return text, names, ["i(vm)"]


def current_under(folder, environment):
    """The deck's current run by hand in folder with the given environment."""
    text, names, vectors = characterisation_deck()
    folder.mkdir()
    (folder / "deck.spice").write_text(text)
    result = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, capture_output=True,
                            text=True, timeout=300, env=environment(folder))
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    _, values = spice.read_wrdata(folder / names[0], vectors)
    return abs(values["i(vm)"][0])


def signoff_environment(folder):
    (folder / ".spiceinit").write_text("\n".join(SIGNOFF_INIT) + "\n")
    return dict(os.environ, SPICE_USERINIT_DIR=str(folder))


def test_the_characterisation_deck_runs_a_multi_finger_device_as_signoff_does(tmp_path):
    text, names, vectors = characterisation_deck()
    _, values = spice.run(text, names, tmp_path / "tool", vectors)
    tool = abs(values["i(vm)"][0])
    signoff = current_under(tmp_path / "signoff", signoff_environment)
    default = current_under(tmp_path / "default",
                            lambda folder: spice_environment(folder, kit_mode=False))
    assert tool == pytest.approx(signoff, rel=1e-6)
    # the default mode is about a quarter lower for this device
    assert abs(default - signoff) / signoff > 0.10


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


# the library's corner sections

def test_a_corner_section_is_read_with_its_includes_made_absolute():
    kit = Kit()
    lines = library_lines(kit.models, "ss")
    includes = [line.split()[1] for line in lines if line.startswith(".include")]
    assert lines[0] == ".param MC_MM_SWITCH=0"
    assert str(kit.models.parent / "continuous" / "parameters_fet_ss.spice") in includes
    assert all(os.path.isabs(path) and os.path.isfile(path) for path in includes)
    assert not any("_tt" in path or "/tt/" in path for path in includes)


def test_the_corner_section_gives_what_the_lib_statement_gives(tmp_path):
    devices = [(PFET, 1.0, 1.0, 1), (NFET, 2.0, 0.5, 1)]
    kit_lines = run_at(tmp_path / "section", "ss", devices)
    text = (tmp_path / "section" / "probe.sp").read_text()
    folder = tmp_path / "lib"
    folder.mkdir()
    header = "\n".join(library_lines(Kit().models, "ss"))
    (folder / "probe.sp").write_text(text.replace(header, f".lib {Kit().models} ss"))
    assert f".lib {Kit().models} ss" in (folder / "probe.sp").read_text()
    result = subprocess.run(["ngspice", "-b", "probe.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=300, env=spice_environment(folder, True, True))
    printed = [line for line in kit_lines.splitlines() if line.startswith("i(vd) = ")]
    assert len(printed) == 1 and printed == [line for line in result.stdout.splitlines()
                                             if line.startswith("i(vd) = ")]


@pytest.mark.parametrize("text, corner", [
    (".lib ss\n.include a.spice\n", "ss"),
    (".lib tt\n.include a.spice\n.endl tt\n", "ss"),
    (".lib sss\n.include a.spice\n.endl sss\n", "ss"),
])
def test_a_library_without_the_whole_section_fails(tmp_path, text, corner):
    (tmp_path / "models.spice").write_text(text)
    with pytest.raises(KitError, match="no whole section 'ss'"):
        library_lines(tmp_path / "models.spice", corner)


def test_a_missing_library_fails(tmp_path):
    with pytest.raises(KitError, match="cannot read the model library"):
        library_lines(tmp_path / "nokit.spice", "tt")
