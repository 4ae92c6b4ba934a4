"""The supply_step bench post script on synthetic records."""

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
SCRIPT = ROOT / "benches" / "supply_step_post.py"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")

OUTPUT_HZ = 2.44e9
SUPPLY = 1.8
RISE = 0.05
EDGE = 40e-9
RAMP = 1e-9
TAU = 25e-9
DRIFT_MHZ = 6.0
DRIFT_TAU = 300e-9


def step_record(fast_mhz=-5.0, slow_mhz=1.0, rise=RISE, start=0.0, stop=EDGE + RAMP + 180e-9, leakage=0.01, seed=5, offset_mhz=0.0):
    """The output moves by fast exp(-t / TAU) + slow (1 - exp(-t / TAU)) MHz once vdd starts its step at EDGE.

    Both runs also creep by DRIFT_MHZ (1 - exp(-t / DRIFT_TAU)), as the varactor gates do after the start kick, and
    the core fundamental leaks into the output at a relative amplitude of leakage, as the doubler lets it.
    """
    time = ngspice_like_time(stop=stop, start=start, seed=seed, shortest=5e-12, longest=10e-12)
    since = np.clip(time - EDGE, 0.0, None)
    decay = np.exp(-since / TAU)
    shift = np.where(time > EDGE, fast_mhz * decay + slow_mhz * (1.0 - decay), 0.0) * 1e6
    shift += (DRIFT_MHZ * (1.0 - np.exp(-time / DRIFT_TAU)) + offset_mhz) * 1e6
    steps = np.diff(time)
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(0.5 * (shift[1:] + shift[:-1]) * steps)))
    phase += 2 * np.pi * OUTPUT_HZ * time
    output = 0.6 * np.cos(phase) + 0.6 * leakage * np.cos(0.5 * phase + 0.3)
    supply = SUPPLY + rise * np.clip((time - EDGE) / RAMP, 0.0, 1.0)
    return {"time": time, "v(vdd)": supply, "v(outp)": supply + output / 2, "v(outn)": supply - output / 2}


def reference_record(**changes):
    """The run without the step, on its own time steps."""
    return step_record(**dict(dict(fast_mhz=0.0, slow_mhz=0.0, rise=0.0, seed=6), **changes))


def run_post(folder, vectors, reference=None):
    reference = reference_record() if reference is None else reference
    raw.write(folder / "supply_step.raw", vectors, "synthetic supply_step record written by tests/test_supply_step_post.py")
    raw.write(folder / "supply_reference.raw", reference, "synthetic reference record written by tests/test_supply_step_post.py")
    print(f"running supply_step_post.py in {folder}")
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run(
        [sys.executable, str(SCRIPT)], cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120
    )
    figures = {match[1]: float(match[2]) for match in map(FIGURE.match, result.stdout.splitlines()) if match}
    return result, figures


def test_known_step(tmp_path):
    # The deviation starts at -5 MHz and reads 1 - 6 exp(-6.4) = +0.990 MHz over 150 to 170 ns after the step,
    # 19.8 MHz/V, while the drift alone would add about 2.4 MHz by then.
    result, figures = run_post(tmp_path, step_record())
    assert result.returncode == 0, result.stderr
    assert figures["fout_ghz"] == pytest.approx(2.44 + 6e-3 * (1 - np.exp(-30 / 300)), abs=2e-5)
    assert figures["step_mv"] == pytest.approx(50.0, abs=0.01)
    assert figures["peak_deviation_mhz"] == pytest.approx(5.0, abs=0.15)
    assert figures["pushing_mhz_per_v"] == pytest.approx(19.8, abs=0.5)


def test_positive_excursion_is_the_worst(tmp_path):
    # A rise of 4 MHz against a slow fall of 1 MHz, the other order of signs
    result, figures = run_post(tmp_path, step_record(fast_mhz=4.0, slow_mhz=-1.0))
    assert result.returncode == 0, result.stderr
    assert figures["peak_deviation_mhz"] == pytest.approx(4.0, abs=0.15)
    assert figures["pushing_mhz_per_v"] == pytest.approx(-19.8, abs=0.5)


def test_slow_tail_larger_than_the_jump(tmp_path):
    # The jump is 0.5 MHz, and the deviation grows to about -2.9 MHz by the end
    result, figures = run_post(tmp_path, step_record(fast_mhz=0.5, slow_mhz=-3.0))
    assert result.returncode == 0, result.stderr
    assert figures["peak_deviation_mhz"] == pytest.approx(2.99, abs=0.15)


def test_falling_step_flips_the_pushing(tmp_path):
    result, figures = run_post(tmp_path, step_record(rise=-RISE))
    assert result.returncode == 0, result.stderr
    assert figures["step_mv"] == pytest.approx(-50.0, abs=0.01)
    assert figures["pushing_mhz_per_v"] == pytest.approx(-19.8, abs=0.5)


def test_no_step_fails(tmp_path):
    result, figures = run_post(tmp_path, step_record(rise=0.0))
    assert result.returncode != 0
    assert "peak_deviation_mhz" not in figures
    assert "vdd moves" in result.stderr


def test_step_in_the_reference_fails(tmp_path):
    result, figures = run_post(tmp_path, step_record(), reference=step_record(seed=6))
    assert result.returncode != 0
    assert "peak_deviation_mhz" not in figures
    assert "reference run" in result.stderr


def test_runs_that_differ_before_the_step_fail(tmp_path):
    result, figures = run_post(tmp_path, step_record(), reference=reference_record(offset_mhz=0.1))
    assert result.returncode != 0
    assert "peak_deviation_mhz" not in figures
    assert "differ" in result.stderr


def test_short_reference_fails(tmp_path):
    result, figures = run_post(tmp_path, step_record(), reference=reference_record(stop=EDGE + 120e-9))
    assert result.returncode != 0
    assert "peak_deviation_mhz" not in figures


def test_short_record_fails(tmp_path):
    result, figures = run_post(tmp_path, step_record(stop=EDGE + 120e-9))
    assert result.returncode != 0
    assert "peak_deviation_mhz" not in figures


def test_dead_output_fails(tmp_path):
    vectors = step_record()
    vectors["v(outp)"] = vectors["v(vdd)"].copy()
    vectors["v(outn)"] = vectors["v(vdd)"].copy()
    result, figures = run_post(tmp_path, vectors)
    assert result.returncode != 0
    assert "peak_deviation_mhz" not in figures


def test_truncated_record_fails(tmp_path):
    path = tmp_path / "supply_step.raw"
    raw.write(path, step_record(), "synthetic supply_step record written by tests/test_supply_step_post.py")
    raw.write(tmp_path / "supply_reference.raw", reference_record(), "synthetic reference record written by tests/test_supply_step_post.py")
    data = path.read_bytes()
    path.write_bytes(data[: len(data) - 800])
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "peak_deviation_mhz" not in result.stdout


def test_missing_reference_fails(tmp_path):
    raw.write(tmp_path / "supply_step.raw", step_record(), "synthetic supply_step record written by tests/test_supply_step_post.py")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "supply_reference.raw" in result.stderr


def test_missing_record_fails(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "supply_step.raw" in result.stderr
