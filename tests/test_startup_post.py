"""The startup bench post script on synthetic records."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from honquad import raw
from signals import ngspice_like_time, node_voltages

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "startup_post.py"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")

OUTPUT_HZ = 2.44e9
EDGE = 5e-9
DELAY = 30e-9
TAU = 8e-9
FINAL = 1.0


def startup_record(final=FINAL, delay=DELAY, tau=TAU, stop=300e-9):
    """en rises at EDGE, and the output peak grows as final (1 - exp(-(t - EDGE - delay) / tau)) after delay."""
    time = ngspice_like_time(stop=stop, seed=3, shortest=5e-12, longest=10e-12)
    rise = np.clip(time - EDGE - delay, 0.0, None)
    output = final * (1.0 - np.exp(-rise / tau)) * np.cos(2 * np.pi * OUTPUT_HZ * time) + 1e-6 * np.sin(7e9 * time)
    core = 0.6 * (1.0 - np.exp(-rise / tau))
    core_i = core * np.cos(np.pi * OUTPUT_HZ * time)
    core_q = core * np.cos(np.pi * OUTPUT_HZ * time - np.pi / 2)
    enable = 1.62 * np.clip((time - EDGE) / 200e-12 + 0.5, 0.0, 1.0)
    return {"time": time, **node_voltages(output, core_i, core_q, 1.62, 0.8), "v(en)": enable}


def run_post(folder, vectors):
    raw.write(folder / "startup.raw", vectors, "synthetic startup record written by tests/test_startup_post.py")
    print(f"running startup_post.py in {folder}")
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run(
        [sys.executable, str(SCRIPT)], cwd=ROOT, env=environment, capture_output=True, text=True
    )
    figures = {match[1]: float(match[2]) for match in map(FIGURE.match, result.stdout.splitlines()) if match}
    return result, figures


def test_known_start(tmp_path):
    # t90 = DELAY + TAU ln 10 = 30 + 8 x 2.302585 = 48.42 ns after the edge, dated at most one window late
    result, figures = run_post(tmp_path, startup_record())
    assert result.returncode == 0, result.stderr
    assert 48.42 - 0.05 <= figures["t90_ns"] <= 48.42 + 2 / OUTPUT_HZ * 1e9
    assert figures["final_mv"] == pytest.approx(1000.0, rel=3e-3)
    assert figures["rotation"] == 1


def test_swapped_cores_flip_the_rotation(tmp_path):
    vectors = startup_record()
    vectors["v(ti_p)"], vectors["v(tq_p)"] = vectors["v(tq_p)"], vectors["v(ti_p)"]
    vectors["v(ti_n)"], vectors["v(tq_n)"] = vectors["v(tq_n)"], vectors["v(ti_n)"]
    result, figures = run_post(tmp_path, vectors)
    assert result.returncode == 0, result.stderr
    assert figures["rotation"] == -1


def test_doubled_delay_is_seen(tmp_path):
    result, figures = run_post(tmp_path, startup_record(delay=2 * DELAY))
    assert result.returncode == 0, result.stderr
    assert figures["t90_ns"] == pytest.approx(78.42, abs=1.0)


def test_dead_oscillator_fails(tmp_path):
    result, figures = run_post(tmp_path, startup_record(final=1e-3))
    assert result.returncode != 0
    assert "t90_ns" not in figures
    assert "dead" in result.stderr


def test_unsettled_oscillator_fails(tmp_path):
    result, figures = run_post(tmp_path, startup_record(delay=250e-9))
    assert result.returncode != 0
    assert "t90_ns" not in figures


def test_truncated_record_fails(tmp_path):
    path = tmp_path / "startup.raw"
    raw.write(path, startup_record(), "synthetic startup record written by tests/test_startup_post.py")
    data = path.read_bytes()
    path.write_bytes(data[: len(data) - 800])
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run(
        [sys.executable, str(SCRIPT)], cwd=ROOT, env=environment, capture_output=True, text=True
    )
    assert result.returncode != 0
    assert "t90_ns" not in result.stdout


def test_missing_record_fails(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run(
        [sys.executable, str(SCRIPT)], cwd=ROOT, env=environment, capture_output=True, text=True
    )
    assert result.returncode != 0
    assert "startup.raw" in result.stderr
