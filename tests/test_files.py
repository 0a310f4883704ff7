import os

import pytest

from runtap.cells import build, gallery
from runtap.kit import files, stack


def test_new_file_is_written(tmp_path):
    path = tmp_path / "cell.spice"
    assert files.write_text(path, "* one\n")
    assert path.read_text() == "* one\n"
    assert sorted(os.listdir(tmp_path)) == ["cell.spice"]


def test_unchanged_file_keeps_its_time(tmp_path):
    path = tmp_path / "cell.spice"
    files.write_text(path, "* one\n")
    os.utime(path, (1000, 1000))
    assert not files.write_text(path, "* one\n")
    assert path.stat().st_mtime == 1000
    assert sorted(os.listdir(tmp_path)) == ["cell.spice"]


def test_changed_file_is_replaced(tmp_path):
    path = tmp_path / "cell.spice"
    files.write_text(path, "* one\n")
    os.utime(path, (1000, 1000))
    assert files.write_text(path, "* two\n")
    assert path.read_text() == "* two\n"
    assert path.stat().st_mtime > 1000


def test_failed_draw_writes_no_layout(tmp_path, monkeypatch):
    def broken(layout):
        raise stack.KitError("ITF of kit 'nokit' at corner 'typ' not found")

    monkeypatch.setattr(gallery, "gallery", broken)
    with pytest.raises(stack.KitError):
        build.write(tmp_path / "gds")
    assert not (tmp_path / "gds").exists() or os.listdir(tmp_path / "gds") == []


def test_unchanged_layouts_keep_their_files(tmp_path):
    build.write(tmp_path)
    before = {path.name: (path.stat().st_mtime_ns, path.read_bytes()) for path in tmp_path.iterdir()}
    build.write(tmp_path)
    after = {path.name: (path.stat().st_mtime_ns, path.read_bytes()) for path in tmp_path.iterdir()}
    assert sorted(before) == ["cmim_array.gds", "gallery.gds", "npn13g2_ring.gds", "riso.gds", "rterm.gds",
                              "tap_row.gds"]
    assert after == before
