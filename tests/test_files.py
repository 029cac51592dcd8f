# =============================================================================
# test_files.py    whole-file writes of text and bytes
# =============================================================================

import os

import pytest

from sidelatch import files


@pytest.mark.parametrize("content", ["line\n", b"\x00\x01GDS"])
def test_write_replaces_the_file(tmp_path, content):
    path = tmp_path / "view"
    path.write_text("old\n")
    files.write_atomic(path, content)
    assert (path.read_bytes() if isinstance(content, bytes) else path.read_text()) == content
    assert [entry.name for entry in tmp_path.iterdir()] == ["view"]
    assert oct(path.stat().st_mode & 0o777) == oct(0o644)


def test_failed_write_keeps_the_old_file(tmp_path):
    path = tmp_path / "view"
    path.write_text("old\n")
    with pytest.raises(TypeError):
        files.write_atomic(path, 42)
    assert path.read_text() == "old\n"
    assert [entry.name for entry in tmp_path.iterdir()] == ["view"]


def test_missing_folder_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        files.write_atomic(tmp_path / "absent" / "view", "text\n")
    assert not (tmp_path / "absent").exists()
