"""Whole-file writer tests."""

import pytest

from ecrow import output


def test_writes_and_leaves_no_partial(tmp_path):
    path = output.replace(tmp_path / "deep" / "view.txt", "one\ntwo\n")
    print(f"wrote {path}")
    assert path.read_text() == "one\ntwo\n"
    assert not list(path.parent.glob(".*partial"))


def test_replaces_an_old_file(tmp_path):
    path = tmp_path / "view.txt"
    path.write_text("old\n")
    output.replace(path, "new\n")
    assert path.read_text() == "new\n"


def test_read_back_mismatch_fails_and_leaves_the_old_file(tmp_path, monkeypatch):
    path = tmp_path / "view.txt"
    path.write_text("old\n")
    real = type(path).read_text
    monkeypatch.setattr(type(path), "read_text", lambda self, *a, **k: "garbled" if self.name.endswith(".partial") else real(self, *a, **k))
    with pytest.raises(OSError, match="does not read back equal") as failure:
        output.replace(path, "new\n")
    print(failure.value)
    assert real(path) == "old\n"
    assert not list(tmp_path.glob(".*partial"))


def test_folder_in_the_way_fails(tmp_path):
    blocker = tmp_path / "file"
    blocker.write_text("")
    with pytest.raises(OSError):
        output.replace(blocker / "view.txt", "text\n")
