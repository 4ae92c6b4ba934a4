"""The settling bench post script on synthetic records."""

import sys
from pathlib import Path

import numpy as np
import pytest

from honquad import raw

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import settle_post  # noqa: E402

CORE_HZ = 1.22e9
TAU = 40e-9


def settling_record(path, offset=-0.004, stop=600e-9, step_at=None, step_hz=1.40e9):
    """A tank that starts offset below CORE_HZ and settles with TAU, and jumps to step_hz at step_at."""
    time = np.linspace(0, stop, int(stop / 4e-12) + 1)
    frequency = CORE_HZ * (1 + offset * np.exp(-time / TAU))
    if step_at is not None:
        after = time >= step_at
        frequency[after] = step_hz * (1 + offset * np.exp(-(time[after] - step_at) / TAU))
    phase = 2 * np.pi * np.cumsum(frequency) * (time[1] - time[0])
    tank = 0.4 * np.sin(phase)
    raw.write(path, {"time": time, "v(ti_p)": 0.6 + tank / 2, "v(ti_n)": 0.6 - tank / 2}, "synthetic settle record")
    return path


def test_settling_time_and_record_errors(tmp_path):
    figures = settle_post.settle_figures(settling_record(tmp_path / "settle.raw"), report=lambda line: None)
    assert figures["fout_settled_mhz"] == pytest.approx(2 * CORE_HZ * 1e-6, rel=1e-5)
    # 0.4% decays to 0.05% after TAU ln 8, about 83 ns, read on 10 ns windows
    assert 75 <= figures["start_settle_ns"] <= 95
    assert figures["short_error_pct"] == pytest.approx(-0.4 * np.exp(-28e-9 / TAU), rel=0.1)
    assert figures["settled_error_pct"] == pytest.approx(-0.4 * np.exp(-108e-9 / TAU), rel=0.1)
    assert figures["lo_error_pct"] == pytest.approx(-0.4 * np.exp(-115e-9 / TAU), rel=0.1)


def test_a_rising_start_reads_a_positive_error(tmp_path):
    figures = settle_post.settle_figures(settling_record(tmp_path / "settle.raw", offset=0.004),
                                         report=lambda line: None)
    assert figures["short_error_pct"] > 0.1


def test_code_step_is_timed_from_the_step(tmp_path):
    path = settling_record(tmp_path / "settle.raw", stop=700e-9, step_at=300e-9)
    figures = settle_post.settle_figures(path, step_at=300e-9, report=lambda line: None)
    assert figures["fout_step_settled_mhz"] == pytest.approx(2 * 1.40e9 * 1e-6, rel=1e-5)
    assert 75 <= figures["step_settle_ns"] <= 95


def test_a_record_still_moving_at_its_end_fails(tmp_path):
    with pytest.raises(ValueError, match="still"):
        settle_post.settle_figures(settling_record(tmp_path / "settle.raw", stop=200e-9, offset=-0.05),
                                   report=lambda line: None)


def test_a_truncated_record_fails(tmp_path):
    path = settling_record(tmp_path / "settle.raw", stop=300e-9)
    path.write_bytes(path.read_bytes()[:-1000])
    with pytest.raises(raw.RawError):
        settle_post.settle_figures(path, report=lambda line: None)
