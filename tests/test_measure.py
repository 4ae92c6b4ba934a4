"""Known answers for the waveform measurements."""

import numpy as np
import pytest

from honquad import measure
from signals import ngspice_like_time, tone

CORE_HZ = 1.2207e9
OUTPUT_HZ = 2 * CORE_HZ


@pytest.fixture(scope="module")
def time():
    return ngspice_like_time(stop=50e-9, start=30e-9)


# Frequency

@pytest.mark.parametrize("frequency", [CORE_HZ, OUTPUT_HZ, 2.44e9])
def test_frequency_reads_the_tone(time, frequency):
    measured = measure.frequency(time, 1.8 + tone(time, 0.25, frequency, 40))
    assert measured == pytest.approx(frequency, rel=1e-5)


def test_frequency_of_output_is_not_halved_or_doubled(time):
    measured = measure.frequency(time, tone(time, 0.5, 2.44e9))
    assert abs(measured - 2.44e9) < 1e5
    assert abs(measured / 2.44e9 - 1) < 1e-5


def test_frequency_starts_at_start(time):
    signal = np.where(time < 40e-9, tone(time, 0.3, 3.1e9), tone(time, 0.3, CORE_HZ))
    assert measure.frequency(time, signal, start=40.5e-9) == pytest.approx(CORE_HZ, rel=1e-5)


def test_frequency_needs_eight_crossings():
    time = ngspice_like_time(stop=5e-9)
    with pytest.raises(ValueError, match="crossings"):
        measure.frequency(time, tone(time, 0.3, 1.0e9))


def test_frequency_of_flat_signal_fails(time):
    with pytest.raises(ValueError, match="flat"):
        measure.frequency(time, np.full_like(time, 0.9))


def test_harmonic_ratio_reads_two(time):
    core = tone(time, 0.4, CORE_HZ, 10)
    output = tone(time, 0.5, OUTPUT_HZ, 70) + tone(time, 0.5 * 10 ** (-35 / 20), CORE_HZ, 200)
    ratio = measure.frequency(time, output) / measure.frequency(time, core)
    assert ratio == pytest.approx(2.0, abs=1e-4)


# Harmonics and amplitude

def test_harmonic_amplitudes_and_phase(time):
    signal = 0.9 + tone(time, 0.3, CORE_HZ, 25) + tone(time, 0.2, 2 * CORE_HZ, -60) + tone(time, 0.05, 3 * CORE_HZ, 110)
    for order, expected in ((1, 0.3), (2, 0.2), (3, 0.05)):
        assert measure.harmonic(time, signal, CORE_HZ, order) == pytest.approx(expected, rel=5e-3)
    assert np.degrees(np.angle(measure.phasor(time, signal, CORE_HZ, 1))) == pytest.approx(25, abs=0.1)
    assert np.degrees(np.angle(measure.phasor(time, signal, CORE_HZ, 2))) == pytest.approx(-60, abs=0.2)


def test_amplitude_of_a_tone(time):
    assert measure.amplitude(time, tone(time, 0.4, CORE_HZ, 33), CORE_HZ) == pytest.approx(0.4, rel=2e-3)


@pytest.mark.parametrize("ratio_db", [30.0, 20.0, -30.0])
def test_fund_rejection_reads_the_mix(time, ratio_db):
    second = 0.25
    first = second * 10 ** (-ratio_db / 20)
    signal = tone(time, second, OUTPUT_HZ, 15) + tone(time, first, CORE_HZ, 140)
    assert measure.fund_rejection_db(time, signal, CORE_HZ) == pytest.approx(ratio_db, abs=0.1)


# Quadrature

def test_quadrature_when_q_lags(time):
    i_signal = tone(time, 0.4, CORE_HZ, 20)
    q_signal = tone(time, 0.38, CORE_HZ, 20 - 93)
    phase = measure.quadrature_phase(time, i_signal, q_signal, CORE_HZ)
    assert phase == pytest.approx(-93.0, abs=0.05)
    assert measure.rotation(phase) == 1
    assert measure.quadrature_error(phase) == pytest.approx(3.0, abs=0.05)


def test_swapped_i_and_q_flip_the_sign(time):
    i_signal = tone(time, 0.4, CORE_HZ, 20)
    q_signal = tone(time, 0.38, CORE_HZ, 20 - 93)
    phase = measure.quadrature_phase(time, q_signal, i_signal, CORE_HZ)
    assert phase == pytest.approx(93.0, abs=0.05)
    assert measure.rotation(phase) == -1
    assert measure.quadrature_error(phase) == pytest.approx(3.0, abs=0.05)


def test_quadrature_when_q_leads(time):
    phase = measure.quadrature_phase(time, tone(time, 0.4, CORE_HZ), tone(time, 0.4, CORE_HZ, 88), CORE_HZ)
    assert phase == pytest.approx(88.0, abs=0.05)
    assert measure.rotation(phase) == -1
    assert measure.quadrature_error(phase) == pytest.approx(2.0, abs=0.05)


def test_antiphase_reads_plus_180_and_has_no_rotation():
    assert measure.rotation(-179.0) == 1
    with pytest.raises(ValueError, match="no rotation"):
        measure.rotation(180.0)
    time = np.linspace(0, 10e-9, 20001)
    phase = measure.quadrature_phase(time, tone(time, 1, 1e9), -tone(time, 1, 1e9), 1e9)
    assert phase == pytest.approx(180.0, abs=1e-6)
    assert -180 < phase <= 180


def test_phase_of_minus_180_reads_plus_180(monkeypatch):
    phasors = iter([complex(1.0, -0.0), complex(-1.0, -0.0)])
    monkeypatch.setattr(measure, "phasor", lambda *arguments: next(phasors))
    assert measure.quadrature_phase(None, None, None, 1e9) == 180.0


@pytest.mark.parametrize("phases, worst", [
    ([-92.0, -86.0], 4.0),
    ([-86.0, -92.0], 4.0),
    ([85.0, 93.0], 5.0),
    ([93.0, 85.0], 5.0),
    ([-95.0, 91.0, 89.5], 5.0),
    ([89.5, 91.0, -95.0], 5.0),
])
def test_worst_quadrature_error_in_any_order(phases, worst):
    assert measure.worst_quadrature_error(phases) == pytest.approx(worst)


@pytest.mark.parametrize("early, late", [(-90.0, -96.0), (-96.0, -90.0)])
def test_window_phases_find_the_bad_window(time, early, late):
    middle = 40e-9
    i_signal = tone(time, 0.4, CORE_HZ)
    q_signal = np.where(time < middle, tone(time, 0.4, CORE_HZ, early), tone(time, 0.4, CORE_HZ, late))
    phases = measure.window_phases(time, i_signal, q_signal, CORE_HZ, count=4)
    assert len(phases) == 4
    assert measure.worst_quadrature_error(phases) == pytest.approx(6.0, abs=0.05)


def test_worst_of_no_phases_fails():
    with pytest.raises(ValueError):
        measure.worst_quadrature_error([])


# Bad input

def test_bad_input_fails(time):
    signal = tone(time, 0.4, CORE_HZ)
    with pytest.raises(ValueError, match="length"):
        measure.frequency(time, signal[:-1])
    with pytest.raises(ValueError, match="ascending"):
        measure.frequency(time[::-1], signal)
    broken = signal.copy()
    broken[100] = np.nan
    with pytest.raises(ValueError, match="finite"):
        measure.amplitude(time, broken, CORE_HZ)
    with pytest.raises(ValueError, match="window"):
        measure.frequency(time, signal, start=60e-9)
    with pytest.raises(ValueError, match="period"):
        measure.harmonic(time, signal, 1e6)


def chirp(time, first, second, middle):
    """A unit sine at first Hz up to middle and second Hz after it, continuous in phase."""
    phase = np.where(time < middle, first * time, first * middle + second * (time - middle))
    return np.sin(2 * np.pi * phase)


@pytest.mark.parametrize("first, second", [(1.22e9, 1.2206e9), (1.2206e9, 1.22e9)])
def test_drift_reads_the_step_between_halves(first, second):
    time = np.linspace(30e-9, 60e-9, 30001)
    drift = measure.drift_pct(time, chirp(time, first, second, 45e-9), 30e-9)
    assert drift == pytest.approx((second / first - 1) * 100, abs=2e-4)


def test_drift_of_a_steady_tone_is_nil(time):
    assert abs(measure.drift_pct(time, tone(time, 0.4, 1.2207e9))) < 2e-4


def test_drift_of_a_short_half_fails():
    time = np.linspace(0, 6e-9, 6001)
    with pytest.raises(ValueError):
        measure.drift_pct(time, tone(time, 0.4, 1.0e9))
