import os

import pytest

from bortune import files


def staged(tmp_path, names):
    folder = tmp_path / "staged"
    folder.mkdir()
    for name in names:
        (folder / name).write_text(f"new {name}\n")
    return folder


def test_install_moves_every_staged_file(tmp_path):
    source = staged(tmp_path, ["a.txt", "b.txt"])
    target = tmp_path / "out"
    target.mkdir()
    (target / "a.txt").write_text("old a\n")
    files.install([(source / "a.txt", target / "a.txt"),
                   (source / "b.txt", target / "sub" / "b.txt")])
    assert (target / "a.txt").read_text() == "new a.txt\n"
    assert (target / "sub" / "b.txt").read_text() == "new b.txt\n"
    assert sorted(p.name for p in target.iterdir()) == ["a.txt", "sub"]


def test_install_replaces_a_folder_whole(tmp_path):
    source = tmp_path / "staged"
    (source / "views").mkdir(parents=True)
    (source / "views" / "new.txt").write_text("new\n")
    target = tmp_path / "views"
    target.mkdir()
    (target / "stale.txt").write_text("stale\n")
    files.install([(source / "views", target)])
    assert [p.name for p in target.iterdir()] == ["new.txt"]


@pytest.mark.parametrize("order", [1, -1])
def test_a_folder_in_a_file_place_leaves_every_target_whole(tmp_path, order):
    source = staged(tmp_path, ["a.txt", "b.txt"])
    target = tmp_path / "out"
    target.mkdir()
    (target / "a.txt").write_text("old a\n")
    (target / "b.txt").mkdir()
    pairs = [(source / "a.txt", target / "a.txt"), (source / "b.txt", target / "b.txt")][::order]
    with pytest.raises(files.OutputError, match="b.txt: it is a folder"):
        files.install(pairs)
    assert (target / "a.txt").read_text() == "old a\n"
    assert sorted(p.name for p in target.iterdir()) == ["a.txt", "b.txt"]


def test_a_file_in_a_folder_place_is_named(tmp_path):
    (tmp_path / "gds").write_text("not a folder\n")
    with pytest.raises(files.OutputError, match="gds is not a folder"):
        files.check_writable([(tmp_path / "gds" / "cell.gds", False)])


def test_read_only_target_is_refused(tmp_path, monkeypatch):
    # as root the mode bits do not bind, so the test asks os.access to say read-only
    target = tmp_path / "a.txt"
    target.write_text("old\n")
    target.chmod(0o444)
    real = os.access
    monkeypatch.setattr(files.os, "access", lambda path, mode: False if str(path) == str(target)
                        else real(path, mode))
    with pytest.raises(files.OutputError, match="read-only"):
        files.check_writable([(target, False)])


def test_a_failed_rename_puts_the_old_files_back(tmp_path, monkeypatch):
    source = staged(tmp_path, ["a.txt", "b.txt"])
    target = tmp_path / "out"
    target.mkdir()
    for name in ("a.txt", "b.txt"):
        (target / name).write_text(f"old {name}\n")
    real = type(target).rename

    def rename(self, destination):
        if self.name == ".b.txt.new":
            raise PermissionError(13, "Permission denied", str(destination))
        return real(self, destination)

    monkeypatch.setattr(type(target), "rename", rename)
    with pytest.raises(files.OutputError, match="nothing was replaced"):
        files.install([(source / "a.txt", target / "a.txt"), (source / "b.txt", target / "b.txt")])
    assert (target / "a.txt").read_text() == "old a.txt\n"
    assert (target / "b.txt").read_text() == "old b.txt\n"
    assert sorted(p.name for p in target.iterdir()) == ["a.txt", "b.txt"]


def test_workers_follow_the_affinity_not_the_core_count(monkeypatch):
    monkeypatch.setattr(files.os, "sched_getaffinity", lambda pid: {0, 1})
    monkeypatch.setattr(files.os, "cpu_count", lambda: 8)
    assert files.workers(None, 15) == 2
    assert files.workers(4, 15) == 4
    assert files.workers(None, 1) == 1
    with pytest.raises(files.OutputError, match="at least 1"):
        files.workers(0, 15)
