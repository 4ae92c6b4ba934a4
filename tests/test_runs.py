"""Bench run folder."""

import pytest

from honquad import runs


def test_given_path_wins(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "elsewhere"))
    assert runs.run_path(tmp_path / "a.raw", "lo.raw") == tmp_path / "a.raw"


def test_signoff_dir_with_name(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert runs.run_path(None, "lo.raw") == tmp_path / "lo.raw"


def test_no_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(runs.NoRunFolder):
        runs.run_path(None, "lo.raw")
