"""The lo bench post script on synthetic records."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from honquad import raw
from signals import ngspice_like_time, tone

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "lo_post.py"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
NAMES = {
    "fout_ghz", "harmonic_ratio", "amplitude_mv", "fund_rejection_db",
    "quadrature_error_deg", "rotation", "core_amp_i_mv", "core_amp_q_mv", "drift_pct",
}

CORE_HZ = 1.2207e9
REJECTION_DB = 35.0


def lo_record(i_amplitude=0.4, q_amplitude=0.38, q_phase=-93.0, output_amplitude=0.5):
    """A settled lo record from 30 to 50 ns, differential amplitudes in V."""
    time = ngspice_like_time(stop=50e-9, start=30e-9, seed=7)
    core_i = tone(time, i_amplitude, CORE_HZ, 12)
    core_q = tone(time, q_amplitude, CORE_HZ, 12 + q_phase)
    output = tone(time, output_amplitude, 2 * CORE_HZ, 40) + tone(time, 0.5 * 10 ** (-REJECTION_DB / 20), CORE_HZ, 160)
    common_mode = 0.02 * np.cos(2 * np.pi * 2 * CORE_HZ * time)
    return {
        "time": time,
        "v(outp)": 1.8 + common_mode + output / 2,
        "v(outn)": 1.8 + common_mode - output / 2,
        "v(ti_p)": 0.8 + core_i / 2,
        "v(ti_n)": 0.8 - core_i / 2,
        "v(tq_p)": 0.8 + core_q / 2,
        "v(tq_n)": 0.8 - core_q / 2,
    }


def write_lo(folder, vectors):
    path = folder / "lo.raw"
    raw.write(path, vectors, "synthetic lo record written by tests/test_lo_post.py")
    return path


def run_post(folder):
    print(f"running lo_post.py in {folder}")
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run(
        [sys.executable, str(SCRIPT)], cwd=ROOT, env=environment, capture_output=True, text=True
    )
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match[1]] = float(match[2])
    return result, figures


def test_figures_of_a_known_record(tmp_path):
    write_lo(tmp_path, lo_record())
    result, figures = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert set(figures) == NAMES
    assert sum("=" in line for line in result.stdout.splitlines()) == len(NAMES)

    assert figures["fout_ghz"] == pytest.approx(2 * CORE_HZ * 1e-9, abs=1e-5)
    assert figures["harmonic_ratio"] == pytest.approx(2.0, abs=1e-4)
    assert figures["amplitude_mv"] == pytest.approx(500.0, rel=5e-3)
    assert figures["fund_rejection_db"] == pytest.approx(REJECTION_DB, abs=0.1)
    assert figures["quadrature_error_deg"] == pytest.approx(3.0, abs=0.05)
    assert figures["rotation"] == 1
    assert figures["core_amp_i_mv"] == pytest.approx(400.0, rel=3e-3)
    assert figures["core_amp_q_mv"] == pytest.approx(380.0, rel=3e-3)


def test_swapped_cores_flip_the_rotation(tmp_path):
    vectors = lo_record()
    vectors["v(ti_p)"], vectors["v(tq_p)"] = vectors["v(tq_p)"], vectors["v(ti_p)"]
    vectors["v(ti_n)"], vectors["v(tq_n)"] = vectors["v(tq_n)"], vectors["v(ti_n)"]
    write_lo(tmp_path, vectors)
    result, figures = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["rotation"] == -1
    assert figures["quadrature_error_deg"] == pytest.approx(3.0, abs=0.05)
    assert figures["core_amp_i_mv"] == pytest.approx(380.0, rel=3e-3)
    assert figures["core_amp_q_mv"] == pytest.approx(400.0, rel=3e-3)


def test_truncated_record_fails(tmp_path):
    path = write_lo(tmp_path, lo_record())
    data = path.read_bytes()
    path.write_bytes(data[: len(data) - 800])
    result, figures = run_post(tmp_path)
    assert result.returncode != 0
    assert figures == {}
    assert "truncated" in result.stderr


def test_missing_record_fails(tmp_path):
    result, figures = run_post(tmp_path)
    assert result.returncode != 0
    assert figures == {}
    assert "lo.raw" in result.stderr


def test_missing_vector_fails(tmp_path):
    vectors = lo_record()
    del vectors["v(tq_n)"]
    write_lo(tmp_path, vectors)
    result, figures = run_post(tmp_path)
    assert result.returncode != 0
    assert figures == {}
    assert "v(tq_n)" in result.stderr


@pytest.mark.parametrize("i_amplitude, q_amplitude", [(1e-4, 0.38), (0.4, 1e-4)], ids=["I dead", "Q dead"])
def test_dead_core_fails(tmp_path, i_amplitude, q_amplitude):
    write_lo(tmp_path, lo_record(i_amplitude=i_amplitude, q_amplitude=q_amplitude))
    result, figures = run_post(tmp_path)
    assert result.returncode != 0
    assert figures == {}
    assert "did not oscillate" in result.stderr


def test_flat_record_fails(tmp_path):
    vectors = {name: np.full_like(values, 0.8) for name, values in lo_record().items() if name != "time"}
    write_lo(tmp_path, {"time": lo_record()["time"], **vectors})
    result, figures = run_post(tmp_path)
    assert result.returncode != 0
    assert figures == {}
    assert "did not oscillate" in result.stderr
