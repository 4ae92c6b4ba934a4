"""The power_on record's post script on synthetic records."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from honquad import raw
from signals import ngspice_like_time

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "power_on_post.py"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")

OUTPUT_HZ = 2.44e9
RAMP = 2e-6
STOP = 2.6e-6
SUPPLY = 1.62
START = 1.5e-6
TAU = 40e-9


def power_on_record(final=0.6, start=START, tau=TAU, stop=STOP, peak_at=1.7e-6, bias=(1.416, 1.2, 0.55)):
    """Supply ramp over RAMP, output growing as final (1 - exp(-(t - start) / tau)), a 20 ns current hump at peak_at."""
    time = ngspice_like_time(stop=stop, seed=5, shortest=30e-12, longest=50e-12)
    supply = SUPPLY * np.clip(time / RAMP, 0.0, 1.0)
    rise = np.clip(time - start, 0.0, None)
    output = final * (1.0 - np.exp(-rise / tau)) * np.cos(2 * np.pi * OUTPUT_HZ * time)

    # 3 mA once the core runs, 1 mA more for 20 ns, and a ripple at the output frequency that averages out
    current = 3e-3 * (time > start) + 1e-3 * (np.abs(time - peak_at) < 10e-9)
    current = current + 1e-3 * np.sin(2 * np.pi * OUTPUT_HZ * time)
    vectors = {
        "time": time,
        "v(vdd)": supply,
        "i(vdd)": -current,
        "v(outp)": supply + output / 2,
        "v(outn)": supply - output / 2,
    }
    for name, level in zip(("vbias", "vvar", "vtail"), bias):
        vectors[f"v(xlo.{name})"] = level * supply / SUPPLY
    return vectors


def run_post(folder, vectors=None):
    if vectors is not None:
        raw.write(folder / "power_on.raw", vectors, "synthetic power-on record written by tests/test_power_on_post.py")
    print(f"running power_on_post.py in {folder}")
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run(
        [sys.executable, str(SCRIPT)], cwd=ROOT, env=environment, capture_output=True, text=True
    )
    figures = {match[1]: float(match[2]) for match in map(FIGURE.match, result.stdout.splitlines()) if match}
    return result, figures


def test_known_power_on(tmp_path):
    # t90 = START + TAU ln 10 = 1500 + 92.1 ns, dated at most one 5 ns window late
    result, figures = run_post(tmp_path, power_on_record())
    assert result.returncode == 0, result.stderr
    assert figures["oscillating"] == 1
    assert 1592.1 - 0.5 <= figures["t90_ns"] <= 1592.1 + 5.5
    assert figures["final_mv"] == pytest.approx(600.0, rel=1e-2)
    assert figures["peak_supply_ma"] == pytest.approx(4.0, rel=2e-2)
    assert figures["vbias_final"] == pytest.approx(1.416, abs=1e-4)
    assert figures["vvar_final"] == pytest.approx(1.2, abs=1e-4)
    assert figures["vtail_final"] == pytest.approx(0.55, abs=1e-4)
    assert figures["bias_drift_mv"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("peak_at", [1.6e-6, 2.5e-6])
def test_peak_is_found_early_or_late(tmp_path, peak_at):
    result, figures = run_post(tmp_path, power_on_record(peak_at=peak_at))
    assert result.returncode == 0, result.stderr
    assert figures["peak_supply_ma"] == pytest.approx(4.0, rel=2e-2)


def test_later_start_is_seen(tmp_path):
    result, figures = run_post(tmp_path, power_on_record(start=START + 0.5e-6))
    assert result.returncode == 0, result.stderr
    assert figures["t90_ns"] == pytest.approx(2092.1, abs=6.0)


@pytest.mark.parametrize("moved", ["vbias", "vtail"])
def test_drifting_bias_is_seen(tmp_path, moved):
    # a 10 mV step 50 ns into the last 100 ns reads 5 mV of drift, whichever bias moves
    vectors = power_on_record()
    vectors[f"v(xlo.{moved})"] = vectors[f"v(xlo.{moved})"] + 0.01 * (vectors["time"] > STOP - 50e-9)
    result, figures = run_post(tmp_path, vectors)
    assert result.returncode == 0, result.stderr
    assert figures["bias_drift_mv"] == pytest.approx(5.0, rel=2e-2)


def test_dead_output_reads_not_oscillating(tmp_path):
    result, figures = run_post(tmp_path, power_on_record(final=1e-3))
    assert result.returncode == 0, result.stderr
    assert figures["oscillating"] == 0
    assert "t90_ns" not in figures


def test_unsettled_output_reads_not_oscillating(tmp_path):
    result, figures = run_post(tmp_path, power_on_record(start=2.55e-6, tau=10e-9))
    assert result.returncode == 0, result.stderr
    assert figures["oscillating"] == 0
    assert "t90_ns" not in figures


def test_short_record_fails(tmp_path):
    result, figures = run_post(tmp_path, power_on_record(stop=2.2e-6))
    assert result.returncode != 0
    assert "after the ramp" in result.stderr
    assert not figures


def test_truncated_record_fails(tmp_path):
    path = tmp_path / "power_on.raw"
    raw.write(path, power_on_record(), "synthetic power-on record written by tests/test_power_on_post.py")
    data = path.read_bytes()
    path.write_bytes(data[: len(data) - 800])
    result, figures = run_post(tmp_path)
    assert result.returncode != 0
    assert not figures


def test_missing_vector_fails(tmp_path):
    vectors = power_on_record()
    del vectors["v(xlo.vvar)"]
    result, figures = run_post(tmp_path, vectors)
    assert result.returncode != 0
    assert "v(xlo.vvar)" in result.stderr


def test_missing_record_fails(tmp_path):
    result, figures = run_post(tmp_path)
    assert result.returncode != 0
    assert "power_on.raw" in result.stderr
