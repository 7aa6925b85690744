import shutil

import klayout.db as db
import pytest

import lavwideband.primitives.base
import lavwideband.render
from lavwideband.primitives import Cascode, Microstrip


def files(folder):
    return {path.relative_to(folder).as_posix(): path.read_bytes() for path in folder.rglob("*") if path.is_file()}


class BrokenLayout:
    def __init__(self, writes=False):
        self.writes = writes

    def write(self, path):
        if not self.writes:
            raise OSError("no space left on device")


def test_all_three_written(tmp_path):
    Microstrip.default().write_views(tmp_path)
    assert sorted(files(tmp_path)) == ["gds/microstrip.gds", "pins/microstrip.json", "spice/microstrip.spice"]
    layout = db.Layout()
    layout.read(str(tmp_path / "gds" / "microstrip.gds"))
    assert [cell.name for cell in layout.top_cells()] == ["microstrip"]


def test_render_failure_writes_nothing(tmp_path):
    """Outside KLayout the kit's PCells are not loaded, so the cascode cannot be rendered."""
    with pytest.raises(RuntimeError, match="SG13_dev"):
        Cascode.default().write_views(tmp_path)
    assert list(tmp_path.iterdir()) == []


def test_gds_write_failure_writes_nothing(tmp_path, monkeypatch):
    monkeypatch.setattr(lavwideband.render, "render_gds", lambda drawing: BrokenLayout())
    with pytest.raises(OSError, match="no space"):
        Microstrip.default().write_views(tmp_path)
    assert list(tmp_path.iterdir()) == []


def test_missing_gds_writes_nothing(tmp_path, monkeypatch):
    monkeypatch.setattr(lavwideband.render, "render_gds", lambda drawing: BrokenLayout(writes=True))
    with pytest.raises(OSError, match="wrote no"):
        Microstrip.default().write_views(tmp_path)
    assert list(tmp_path.iterdir()) == []


def test_folder_in_the_way_writes_nothing(tmp_path):
    (tmp_path / "gds" / "microstrip.gds").mkdir(parents=True)
    with pytest.raises(IsADirectoryError):
        Microstrip.default().write_views(tmp_path)
    assert files(tmp_path) == {}


def test_failed_write_keeps_old_views(tmp_path, monkeypatch):
    Microstrip.default(length=100.0).write_views(tmp_path)
    before = files(tmp_path)
    monkeypatch.setattr(lavwideband.render, "render_gds", lambda drawing: BrokenLayout())
    with pytest.raises(OSError):
        Microstrip.default(length=200.0).write_views(tmp_path)
    assert files(tmp_path) == before


def test_failed_copy_writes_nothing(tmp_path, monkeypatch):
    """The GDS is copied last, after the SPICE and the pin list are already copied next to their targets."""
    original = shutil.copyfile

    def copy(source, target):
        if str(target).endswith(".gds.partial"):
            raise OSError("no space left on device")
        return original(source, target)

    monkeypatch.setattr(lavwideband.primitives.base.shutil, "copyfile", copy)
    with pytest.raises(OSError, match="no space"):
        Microstrip.default().write_views(tmp_path)
    assert files(tmp_path) == {}
