import subprocess

import pytest

from conftest import ROOT, bortune, copy_tree

# patch: the emitted layout line it must remove, and nothing else
LAYOUT_FAULTS = {
    "guard_ring_left_out.patch": "guard_ring_p ",
    "mirror_strap_open.patch": "diode_strap ",
}


def patched_copy(tmp_path, patch):
    """A copy of the tree with one fault's patch applied; the patch must say it is a test bug."""
    tree = copy_tree(tmp_path)
    text = (ROOT / "tests" / "faults" / patch).read_text()
    assert text.lower().startswith("deliberate test bug")
    applied = subprocess.run(["patch", "-p1", "--forward", "--silent"], input=text, cwd=tree,
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    return tree


def logical_lines(path):
    """A netlist's lines with each continuation joined to its own, as xschem wraps by length."""
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def emitted_script(tree):
    result = bortune(tree, "emit", "designs/vref500", "--out", "out")
    assert result.returncode == 0, result.stderr
    return (tree / "out" / "vref500.tcl").read_text().splitlines()


@pytest.fixture(scope="module")
def clean_script(emitted):
    return (emitted / "vref500.tcl").read_text().splitlines()


@pytest.mark.parametrize("patch, removed", sorted(LAYOUT_FAULTS.items()))
def test_layout_fault_removes_exactly_its_call(tmp_path, clean_script, patch, removed):
    tree = patched_copy(tmp_path, patch)
    faulty = emitted_script(tree)
    gone = [line for line in clean_script if line not in faulty]
    added = [line for line in faulty if line not in clean_script]
    assert len(gone) == 1 and gone[0].strip().startswith(removed)
    assert added == []


def test_rref_double_gives_twice_the_segments_of_the_same_length(tmp_path):
    from bortune import sizing
    tree = patched_copy(tmp_path, "rref_double.patch")
    clean = sizing.load(ROOT / "designs" / "vref500").stacks["RREF"]
    faulty = sizing.load(tree / "designs" / "vref500").stacks["RREF"]
    assert faulty.segments == 2 * clean.segments
    assert faulty.segment_l == clean.segment_l
    others = sizing.load(tree / "designs" / "vref500")
    assert others.devices == sizing.load(ROOT / "designs" / "vref500").devices


def test_stack_gates_node_d_moves_only_the_stack_gates(tmp_path, emitted):
    tree = patched_copy(tmp_path, "stack_gates_node_d.patch")
    result = bortune(tree, "emit", "designs/vref500", "--out", "out")
    assert result.returncode == 0, result.stderr
    clean = logical_lines(emitted / "vref500.spice")
    faulty = logical_lines(tree / "out" / "vref500.spice")
    assert len(clean) == len(faulty)
    changed = [(a.split(), b.split()) for a, b in zip(clean, faulty) if a != b]
    stacks = [line for line in clean if line.startswith(("XR1_", "XR2_", "XRREF_"))]
    # every segment of the three stacks, and in each only the gate, from VG to D
    assert len(changed) == len(stacks) > 0
    for a, b in changed:
        assert a[0].startswith(("XR1_", "XR2_", "XRREF_"))
        assert (a[2], b[2]) == ("VG", "D")
        assert a[:2] + a[3:] == b[:2] + b[3:]


def test_ptat_slope_sign_moves_the_predicted_curves_far_off(tmp_path):
    # at tt alone, to keep the unit tests short; signoff's faults check holds the patch at every
    # corner and supply
    import json

    tree = copy_tree(tmp_path, ("bortune", "designs", "signoff"))
    text = (ROOT / "tests" / "faults" / "ptat_slope_sign.patch").read_text()
    assert text.lower().startswith("deliberate test bug")
    applied = subprocess.run(["patch", "-p1", "--forward", "--silent"], input=text, cwd=tree,
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    result = bortune(tree, "predict", "designs/vref500", "--fits", ROOT / "data" / "fits",
                     "--out", "faulty.json", "--corner", "tt")
    assert result.returncode == 0, result.stderr
    clean = json.loads((ROOT / "designs" / "vref500" / "predictions.json").read_text())
    faulty = json.loads((tree / "faulty.json").read_text())
    assert list(faulty["corners"]) == ["tt"]
    for supply, figures in clean["corners"]["tt"]["supplies"].items():
        wrong = faulty["corners"]["tt"]["supplies"][supply]
        # the level at 27 C stays; the curve and its TC move far past the 10 % rows
        level = lambda values: sum(values[13:15]) / 2
        assert level(wrong["vref_mv"]) == pytest.approx(level(figures["vref_mv"]), rel=0.01)
        worst = max(abs(a - b) / b for a, b in zip(wrong["vref_mv"], figures["vref_mv"]))
        assert worst > 0.10, (supply, worst)
        assert abs(wrong["tc_ppm"] - figures["tc_ppm"]) / figures["tc_ppm"] > 0.5
