"""Transient waveform measurements."""

import numpy as np

MIN_CROSSINGS = 8
MIN_POINTS_PER_PERIOD = 64


def _window(time, signal, start=None, stop=None):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal)
    if time.ndim != 1 or signal.shape != time.shape:
        raise ValueError(f"time and signal must be one-dimensional and of one length ({time.shape}, {signal.shape})")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise ValueError("time or signal holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise ValueError("time is not in ascending order")

    start = time[0] if start is None else float(start)
    stop = time[-1] if stop is None else float(stop)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise ValueError(f"window {start:.4g} to {stop:.4g} s is not inside the record ({time[0]:.4g} to {time[-1]:.4g} s)")
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 2:
        raise ValueError(f"fewer than two samples from {start:.4g} to {stop:.4g} s")
    return time[keep], signal[keep]


def _time_mean(time, signal):
    steps = np.diff(time)
    return np.sum(0.5 * (signal[1:] + signal[:-1]) * steps) / (time[-1] - time[0])


def rising_crossings(time, signal, start=None):
    """Times of the rising zero crossings of the signal less its mean, linearly interpolated."""
    time, signal = _window(time, signal, start)
    if np.ptp(signal) == 0:
        raise ValueError("the signal is flat")
    level = signal - _time_mean(time, signal)
    rising = np.flatnonzero((level[:-1] < 0) & (level[1:] >= 0))
    fraction = -level[rising] / (level[rising + 1] - level[rising])
    return time[rising] + fraction * (time[rising + 1] - time[rising])


def frequency(time, signal, start=None):
    """Mean frequency in Hz over the whole cycles between rising zero crossings after start."""
    crossings = rising_crossings(time, signal, start)
    if len(crossings) < MIN_CROSSINGS:
        raise ValueError(f"{len(crossings)} rising crossings where at least {MIN_CROSSINGS} are needed")
    return (len(crossings) - 1) / (crossings[-1] - crossings[0])


def drift_pct(time, signal, start=None):
    """Frequency of the second half of the record from start over that of the first half, less one, in percent."""
    crossings = rising_crossings(time, signal, start)
    middle = 0.5 * ((time[0] if start is None else float(start)) + time[-1])
    halves = [crossings[crossings < middle], crossings[crossings >= middle]]
    for half in halves:
        if len(half) < MIN_CROSSINGS // 2:
            raise ValueError(f"{len(half)} rising crossings in a half record where at least {MIN_CROSSINGS // 2} are needed")
    first, second = ((len(half) - 1) / (half[-1] - half[0]) for half in halves)
    return (second / first - 1.0) * 100.0


def phasor(time, signal, fundamental, order=1, start=None, stop=None):
    """Complex amplitude A exp(j phi) of the term A cos(2 pi order fundamental t + phi)."""
    time, signal = _window(time, signal, start, stop)
    if fundamental <= 0 or order < 1:
        raise ValueError(f"bad fundamental {fundamental} Hz or order {order}")

    # Take whole periods ending at the last sample
    period = 1.0 / fundamental
    periods = int(np.floor((time[-1] - time[0]) / period * (1 + 1e-12)))
    if periods < 1:
        raise ValueError(f"the window holds less than one period of {fundamental:.6g} Hz")
    begin = time[-1] - periods * period

    # Resample uniformly, at least as densely as the record
    samples_in_window = np.count_nonzero(time >= begin)
    points = periods * max(MIN_POINTS_PER_PERIOD, int(np.ceil(2 * samples_in_window / periods)))
    grid = begin + np.arange(points) * (periods * period / points)
    uniform = np.interp(grid, time, signal.real)
    if np.iscomplexobj(signal):
        uniform = uniform + 1j * np.interp(grid, time, signal.imag)

    # Correlate against the tone on absolute time, so phases of different windows agree
    tone = np.exp(-2j * np.pi * order * fundamental * grid)
    return 2.0 * np.sum(uniform * tone) / points


def harmonic(time, signal, fundamental, order=1, start=None, stop=None):
    """Peak amplitude of the component at order times the fundamental."""
    return abs(phasor(time, signal, fundamental, order, start, stop))


def amplitude(time, signal, fundamental, start=None, stop=None):
    """Peak amplitude of the tone at the fundamental."""
    return harmonic(time, signal, fundamental, 1, start, stop)


def fund_rejection_db(time, signal, fundamental, start=None):
    """Second harmonic over fundamental of the signal, in dB."""
    first = harmonic(time, signal, fundamental, 1, start)
    second = harmonic(time, signal, fundamental, 2, start)
    if first == 0 or second == 0:
        raise ValueError("the fundamental or the second harmonic is exactly zero")
    return 20.0 * np.log10(second / first)


def quadrature_phase(time, i_signal, q_signal, fundamental, start=None, stop=None):
    """Phase of Q relative to I at their fundamental, in degrees in (-180, 180], negative when Q lags."""
    i_phasor = phasor(time, i_signal, fundamental, 1, start, stop)
    q_phasor = phasor(time, q_signal, fundamental, 1, start, stop)
    if i_phasor == 0 or q_phasor == 0:
        raise ValueError("I or Q has no component at the fundamental")
    phase = float(np.degrees(np.angle(q_phasor / i_phasor)))
    return 180.0 if phase == -180.0 else phase


def rotation(phase):
    """Rotation sign from the Q-to-I phase in degrees: +1 when Q lags I, -1 when Q leads I."""
    if phase in (0.0, 180.0, -180.0):
        raise ValueError(f"I and Q are {abs(phase):.0f} degrees apart, so there is no rotation")
    return 1 if phase < 0 else -1


def quadrature_error(phase):
    """Magnitude of the distance of the Q-to-I phase magnitude from 90 degrees."""
    return abs(abs(phase) - 90.0)


def worst_quadrature_error(phases):
    """Largest quadrature error among several Q-to-I phases."""
    if len(phases) == 0:
        raise ValueError("no phases to judge")
    return max(quadrature_error(phase) for phase in phases)


def window_phases(time, i_signal, q_signal, fundamental, start=None, count=4):
    """Q-to-I phase in each of count equal windows from start to the end of the record."""
    time = np.asarray(time, dtype=float)
    start = time[0] if start is None else float(start)
    edges = np.linspace(start, time[-1], count + 1)
    return [
        quadrature_phase(time, i_signal, q_signal, fundamental, begin, end)
        for begin, end in zip(edges[:-1], edges[1:])
    ]
