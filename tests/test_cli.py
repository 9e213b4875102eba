from pathlib import Path

import pytest

from bortune import cli, files
from conftest import CASES, ROOT, bortune, copy_tree, one_line, path_without

SIZINGS = CASES / "sizing"


def test_help_lists_every_command_with_its_purpose(capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main(["--help"])
    assert stop.value.code == 0
    text = capsys.readouterr().out
    for name, purpose in cli.COMMANDS.items():
        assert name in text
        assert purpose.split()[0] in text


@pytest.mark.parametrize("command", sorted(cli.COMMANDS))
def test_every_command_parses_help(command, capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main([command, "--help"])
    assert stop.value.code == 0
    assert capsys.readouterr().out.startswith(f"usage: python3 -m bortune {command}")


def test_area_takes_no_out(capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main(["area", "designs/vref500", "--out", "x"])
    assert stop.value.code == 1
    assert "--out" in capsys.readouterr().err


def test_cell_name_that_leaves_the_tree_is_refused_and_nothing_moves(tmp_path):
    tree = copy_tree(tmp_path / "tree")
    (tree / "build" / "emit-staging").mkdir(parents=True)
    sacrificial = tmp_path / "sacrificial"
    sacrificial.mkdir()
    (sacrificial / "keep.txt").write_text("keep\n")
    before = sorted(str(p) for p in tmp_path.rglob("*") if "build" not in p.parts)
    line = one_line(bortune(tree, "emit", SIZINGS / "escape.json", "--out", "outx"))
    assert "cell name '../../../sacrificial'" in line
    assert (sacrificial / "keep.txt").read_text() == "keep\n"
    after = sorted(str(p) for p in tmp_path.rglob("*") if "build" not in p.parts)
    assert after == before


@pytest.mark.parametrize("command", ["area", "emit", "build"])
def test_environment_and_sizing_must_name_one_kit(command):
    line = one_line(bortune(ROOT, command, "designs/vref500", env={"PDK": "nokit"}))
    assert "'nokit' (PDK)" in line and "designs/vref500/sizing.json names 'sky130A'" in line


def test_unknown_kit_in_a_sizing_names_the_file():
    line = one_line(bortune(ROOT, "area", SIZINGS / "nokit.json"))
    assert "nokit.json" in line and "unknown process kit 'nokit'" in line


def test_emit_without_magic_names_it_and_writes_nothing(tmp_path):
    tree = copy_tree(tmp_path / "tree")
    result = bortune(tree, "emit", "designs/vref500", "--out", "out",
                     env={"PATH": path_without(tmp_path, "magic")})
    assert one_line(result) == "bortune emit: magic is not on the PATH"
    assert not (tree / "out").exists()


def test_drawing_without_magic_names_it(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    sizing = cli.sizing_module.load(ROOT / "designs" / "vref500")
    with pytest.raises(cli.BuildError, match="magic is not on the PATH"):
        cli.draw(sizing, ROOT / "designs" / "vref500", tmp_path / "layout")


def test_emit_into_a_folder_under_a_file_is_one_line(tmp_path):
    tree = copy_tree(tmp_path / "tree")
    (tree / "blocked").write_text("a file where a folder should be\n")
    line = one_line(bortune(tree, "emit", "designs/vref500", "--out", "blocked/views"))
    assert "blocked is not a folder" in line


def changed_sizing(tree):
    path = tree / "designs" / "vref500" / "sizing.json"
    path.write_text(path.read_text().replace('"M1": {"w": 2.0', '"M1": {"w": 2.5'))


def test_emit_that_cannot_write_one_view_leaves_every_view_whole(tmp_path):
    tree = copy_tree(tmp_path / "tree")
    design = tree / "designs" / "vref500"
    before = {p: p.read_bytes() for p in design.rglob("*") if p.is_file()}
    (design / "vref500.tcl").unlink()
    (design / "vref500.tcl").mkdir()
    changed_sizing(tree)
    line = one_line(bortune(tree, "emit", "designs/vref500"))
    assert "vref500.tcl: it is a folder" in line
    for path, text in before.items():
        if path.name not in ("vref500.tcl", "sizing.json"):
            assert path.read_bytes() == text, path


def test_build_that_cannot_write_the_layout_leaves_the_views_alone(tmp_path):
    tree = copy_tree(tmp_path / "tree")
    (tree / "build").mkdir()
    (tree / "build" / "gds").write_text("a file where a folder should be\n")
    line = one_line(bortune(tree, "build", "designs/vref500"))
    assert "build/gds is not a folder" in line
    assert not (tree / "build" / "views").exists()


def test_plot_into_a_folder_under_a_file_is_one_line(tmp_path):
    from test_plot import tc_runs
    tree = copy_tree(tmp_path / "tree")
    tc_runs(tree)
    (tree / "blocked").write_text("a file where a folder should be\n")
    line = one_line(bortune(tree, "plot", "vref500", "blocked/tc.png"))
    assert "blocked is not a folder" in line


def read_only(monkeypatch, folder):
    # as root the mode bits do not bind, so os.access is told that folder is read-only
    real = files.os.access
    monkeypatch.setattr(files.os, "access", lambda path, mode: False
                        if Path(path).resolve() == folder.resolve() else real(path, mode))


@pytest.mark.parametrize("command", ["emit", "build"])
def test_a_read_only_output_folder_is_one_line(tmp_path, monkeypatch, capsys, command):
    out = tmp_path / "views"
    out.mkdir()
    read_only(monkeypatch, out if command == "emit" else tmp_path)
    monkeypatch.chdir(ROOT)
    assert cli.main([command, "designs/vref500", "--out", str(out)]) == 1
    error = capsys.readouterr().err
    assert len(error.splitlines()) == 1 and "read-only" in error
    assert list(out.iterdir()) == []


def test_plot_into_a_read_only_folder_is_one_line(tmp_path, monkeypatch, capsys):
    from test_plot import tc_runs
    tc_runs(tmp_path)
    (tmp_path / "plots").mkdir()
    read_only(monkeypatch, tmp_path / "plots")
    monkeypatch.chdir(tmp_path)
    assert cli.main(["plot", "vref500", "plots/tc.png"]) == 1
    error = capsys.readouterr().err
    assert len(error.splitlines()) == 1 and "the folder plots is read-only" in error


@pytest.mark.parametrize("command", [["continuation", "../../sacrificial"],
                                     ["measure", "tc", "../../sacrificial"],
                                     ["plot", "../../sacrificial", "tc.png"]])
def test_a_cell_name_on_the_command_line_stays_in_the_tree(command):
    line = one_line(bortune(ROOT, *command))
    assert "cell name '../../sacrificial' must be letters" in line
