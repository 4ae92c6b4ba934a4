"""The settling table on run folders of make settle."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import settle_table  # noqa: E402

START = {"fout_settled_mhz": 2394.3586, "start_settle_ns": 120.0, "short_error_pct": -0.2866,
         "settled_error_pct": -0.0412, "lo_error_pct": -0.0312}
STEP = {"fout_settled_mhz": 2200.3015, "start_settle_ns": 80.0, "short_error_pct": -0.1199,
        "settled_error_pct": -0.0101, "lo_error_pct": -0.0099, "fout_step_settled_mhz": 2704.2865,
        "step_settle_ns": 120.0, "fout_back_settled_mhz": 2200.4049, "back_settle_ns": 110.0}


def run_folder(out, name, figures):
    """A run folder whose post log prints the figures, as settle_post does."""
    folder = out / "spec" / "settle" / name
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("reading settle.raw\n" + "".join(f"{key} = {value:.4f}\n"
                                                                        for key, value in figures.items()))
    (folder / "run.log").write_text("No. of Data Rows : 100001\n")
    return out


def test_table_gives_each_run_its_figures(tmp_path, capsys):
    start = run_folder(tmp_path / "start", "tt_code_8.0", START)
    step = run_folder(tmp_path / "step", "tt_code_15.0_code_after_0.0_step_at_3.000031e-07", STEP)
    assert settle_table.main([str(start), str(step), "--command", "make settle", "--commit", "abc1234"]) == 0
    text = capsys.readouterr().out
    assert "tt      8     2394.36" in text
    assert "-0.287" in text and "-0.041" in text and "-0.031" in text
    assert "2704.29" in text and "on commit abc1234" in text


def test_a_run_without_post_figures_fails(tmp_path):
    start = run_folder(tmp_path / "start", "tt_code_8.0", {"start_settle_ns": 120.0})
    step = run_folder(tmp_path / "step", "tt_code_15.0_code_after_0.0", STEP)
    with pytest.raises(SystemExit, match="no settled frequency"):
        settle_table.main([str(start), str(step), "--command", "make settle", "--commit", "abc1234"])


def test_a_step_run_without_its_step_figures_fails(tmp_path):
    start = run_folder(tmp_path / "start", "tt_code_8.0", START)
    step = run_folder(tmp_path / "step", "tt_code_15.0_code_after_0.0", START)
    with pytest.raises(SystemExit, match="step_settle_ns"):
        settle_table.main([str(start), str(step), "--command", "make settle", "--commit", "abc1234"])
