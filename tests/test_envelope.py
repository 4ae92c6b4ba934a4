"""Envelope and settling-time tests."""

import numpy as np
import pytest

from honquad import envelope
from signals import ngspice_like_time

FREQUENCY = 2.44e9
WINDOW = 2.0 / FREQUENCY
EDGE = 5e-9
TAU = 20e-9
FINAL = 0.5


def growing_tone(time, delay=EDGE, tau=TAU):
    """A 2.44 GHz tone whose peak rises as FINAL (1 - exp(-(t - delay) / tau)) after delay."""
    rise = np.clip(time - delay, 0.0, None)
    return FINAL * (1.0 - np.exp(-rise / tau)) * np.cos(2 * np.pi * FREQUENCY * time)


def enable_step(time, edge=EDGE, swing=1.8, ramp=200e-12):
    """A linear ramp from 0 to swing centred on edge."""
    return swing * np.clip((time - edge) / ramp + 0.5, 0.0, 1.0)


def test_rising_edge_finds_midpoint():
    time = ngspice_like_time(20e-9)
    assert envelope.rising_edge(time, enable_step(time)) == pytest.approx(EDGE, abs=1e-12)
    print("edge found at the 50% point")


def test_rising_edge_refuses_falling_step():
    time = ngspice_like_time(20e-9)
    with pytest.raises(ValueError, match="no rising step"):
        envelope.rising_edge(time, 1.8 - enable_step(time))


def test_envelope_of_steady_tone():
    time = ngspice_like_time(20e-9)
    ends, amplitudes = envelope.envelope(time, 0.3 * np.sin(2 * np.pi * FREQUENCY * time) + 0.1, WINDOW)
    assert np.allclose(amplitudes, 0.3, rtol=2e-3)
    assert ends[1] - ends[0] == pytest.approx(WINDOW)
    print(f"{len(ends)} windows at 0.3 V")


def test_settling_time_of_exponential_growth():
    # t90 = EDGE + TAU ln 10 = 5 + 20 x 2.302585 = 51.05 ns, dated at most one window late
    time = ngspice_like_time(300e-9)
    ends, amplitudes = envelope.envelope(time, growing_tone(time), WINDOW)
    final = envelope.final_amplitude(ends, amplitudes, 30e-9)
    assert final == pytest.approx(FINAL, rel=2e-3)
    reached = envelope.settling_time(ends, amplitudes, EDGE, 0.9 * final)
    assert 51.05e-9 - 0.01e-9 <= reached <= 51.05e-9 + WINDOW
    print(f"t90 {reached * 1e9:.2f} ns against 51.05 ns")


def test_settling_time_catches_doubled_time_constant():
    time = ngspice_like_time(300e-9)
    ends, amplitudes = envelope.envelope(time, growing_tone(time, tau=2 * TAU), WINDOW)
    final = envelope.final_amplitude(ends, amplitudes, 30e-9)
    reached = envelope.settling_time(ends, amplitudes, EDGE, 0.9 * final)
    assert reached > 90e-9


def test_unsettled_record_fails():
    # At 100 ns a 40 ns time constant still grows about 10% over the last 30 ns
    time = ngspice_like_time(100e-9)
    ends, amplitudes = envelope.envelope(time, growing_tone(time, tau=2 * TAU), WINDOW)
    with pytest.raises(ValueError, match="not settled"):
        envelope.final_amplitude(ends, amplitudes, 30e-9)


def test_level_reached_before_start_fails():
    time = ngspice_like_time(100e-9)
    ends, amplitudes = envelope.envelope(time, 0.5 * np.cos(2 * np.pi * FREQUENCY * time), WINDOW)
    with pytest.raises(ValueError, match="before"):
        envelope.settling_time(ends, amplitudes, EDGE, 0.45)


def test_level_never_reached_fails():
    time = ngspice_like_time(100e-9)
    ends, amplitudes = envelope.envelope(time, growing_tone(time), WINDOW)
    with pytest.raises(ValueError, match="never reaches"):
        envelope.settling_time(ends, amplitudes, EDGE, 2 * FINAL)


def test_non_finite_input_fails():
    time = ngspice_like_time(20e-9)
    signal = growing_tone(time)
    signal[len(signal) // 2] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        envelope.envelope(time, signal, WINDOW)


def test_record_shorter_than_window_fails():
    time = ngspice_like_time(0.5e-9)
    with pytest.raises(ValueError, match="shorter"):
        envelope.envelope(time, growing_tone(time), WINDOW)
