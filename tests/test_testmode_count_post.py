"""The test-mode count post script on synthetic records."""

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
SCRIPT = ROOT / "benches" / "testmode_count_post.py"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")

VDD = 1.8
CORE_HZ = 1.2345e9
OPEN = 1.0521e-6
CLOSE = OPEN + 200e-9
FRAME_START = 1.65e-6


def square(time, rises, falls):
    """A 0 to VDD signal high between each rise and the matching fall, with 1 ns edges."""
    signal = np.zeros_like(time)
    for rise, fall in zip(rises, falls):
        signal += VDD * (np.clip((time - rise) / 1e-9, 0, 1) - np.clip((time - fall) / 1e-9, 0, 1))
    return signal


def count_record(count=32, alive=True, core_hz=CORE_HZ, oscillating=True):
    """A test-mode record with the core running over the gate and one 25-bit frame after it."""
    time = ngspice_like_time(stop=4.3e-6, start=0.0, seed=3, shortest=20e-12, longest=60e-12)
    clock_rises = 50e-9 + 100e-9 * np.arange(43)
    clk_ref = square(time, clock_rises, clock_rises + 50e-9)

    # Frame bits change just after rising edges, alive first, then the count MSB first
    bits = [int(alive)] + [(count >> shift) & 1 for shift in range(23, -1, -1)]
    starts = FRAME_START + 100e-9 * np.arange(25)
    sdo = square(time, [s for s, bit in zip(starts, bits) if bit], [s + 100e-9 for s, bit in zip(starts, bits) if bit])
    sdo_valid = square(time, [FRAME_START], [FRAME_START + 2.5e-6])
    gate = square(time, [OPEN], [CLOSE])

    # Core on from 80 ns before the gate to 40 ns after it
    running = (time > OPEN - 80e-9) & (time < CLOSE + 40e-9) if oscillating else np.zeros_like(time, dtype=bool)
    tank = np.where(running, tone(time, 0.5, core_hz), 1e-15 * np.sin(7e9 * time))
    return {
        "time": time,
        "v(ti_p)": 0.8 + tank / 2,
        "v(ti_n)": 0.8 - tank / 2,
        "v(div8)": np.zeros_like(time),
        "v(clk_ref)": clk_ref,
        "v(sdo)": sdo,
        "v(sdo_valid)": sdo_valid,
        "v(done)": sdo_valid,
        "v(gate)": gate,
        "v(vdd)": np.full_like(time, VDD),
    }


def run_post(folder, vectors):
    raw.write(folder / "testmode_count.raw", vectors, "synthetic record written by tests/test_testmode_count_post.py")
    print(f"running testmode_count_post.py in {folder}")
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return result, figures


def test_count_against_core_cycles(tmp_path):
    expected = CORE_HZ * 200e-9 / 8
    result, figures = run_post(tmp_path, count_record(count=31))
    assert result.returncode == 0, result.stderr
    assert figures["count"] == 31
    assert figures["count_error"] == pytest.approx(abs(31 - expected), abs=0.01)
    assert figures["count_core_mhz"] == pytest.approx(1240.0)


@pytest.mark.parametrize("change, message", [
    ({"alive": False, "count": 0}, "dead"),
    ({"oscillating": False}, "not oscillating"),
])
def test_bad_run_fails(tmp_path, change, message):
    result, figures = run_post(tmp_path, count_record(**change))
    assert result.returncode != 0
    assert message in result.stderr
    assert "count_error" not in figures


def test_missing_record_fails(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "count_error" not in result.stdout
