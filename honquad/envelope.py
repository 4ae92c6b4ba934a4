"""Envelope and settling time."""

import numpy as np


def _checked(time, signal):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or signal.shape != time.shape:
        raise ValueError(f"time and signal must be one-dimensional and of one length ({time.shape}, {signal.shape})")
    if len(time) < 2:
        raise ValueError("fewer than two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise ValueError("time or signal holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time is not strictly ascending")
    return time, signal


def rising_edge(time, signal):
    """Time at which the signal first rises through the midpoint of its first and last values."""
    time, signal = _checked(time, signal)
    low, high = signal[0], signal[-1]
    if not high > low:
        raise ValueError(f"no rising step (from {low:.4g} to {high:.4g})")
    level = 0.5 * (low + high)
    above = np.flatnonzero((signal[:-1] < level) & (signal[1:] >= level))
    if len(above) == 0:
        raise ValueError(f"the signal never rises through {level:.4g}")
    index = above[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def envelope(time, signal, window):
    """Half the peak-to-peak swing in consecutive windows from the first sample, each dated at its own end."""
    time, signal = _checked(time, signal)
    if not window > 0:
        raise ValueError(f"bad window {window} s")
    count = int(np.floor((time[-1] - time[0]) / window))
    if count < 1:
        raise ValueError(f"the record is shorter than one window of {window:.4g} s")

    # Bin every sample by window, and drop the partial one at the end
    index = np.floor((time - time[0]) / window).astype(int)
    ends = time[0] + window * np.arange(1, count + 1)
    amplitudes = np.empty(count)
    for number in range(count):
        part = signal[index == number]
        if len(part) < 2:
            raise ValueError(f"window {number} holds fewer than two samples")
        amplitudes[number] = 0.5 * (part.max() - part.min())
    return ends, amplitudes


def final_amplitude(ends, amplitudes, span, tolerance=0.05):
    """Mean envelope over the last span seconds, which must hold within tolerance of that mean."""
    ends = np.asarray(ends, dtype=float)
    amplitudes = np.asarray(amplitudes, dtype=float)
    last = ends > ends[-1] - span
    if np.count_nonzero(last) < 2:
        raise ValueError(f"fewer than two windows in the last {span:.4g} s")
    final = float(np.mean(amplitudes[last]))
    if not final > 0:
        raise ValueError("the final envelope is zero")
    spread = float(np.max(np.abs(amplitudes[last] - final))) / final
    if spread > tolerance:
        raise ValueError(f"the envelope has not settled: it moves {spread * 100:.1f}% over the last {span * 1e9:.1f} ns")
    return final


def settling_time(ends, amplitudes, start, level):
    """First window end after start at which the envelope reaches level."""
    ends = np.asarray(ends, dtype=float)
    amplitudes = np.asarray(amplitudes, dtype=float)
    before = amplitudes[ends <= start]
    if len(before) and np.max(before) >= level:
        raise ValueError(f"the envelope already reaches {level:.4g} before {start:.4g} s")
    reached = np.flatnonzero((ends > start) & (amplitudes >= level))
    if len(reached) == 0:
        raise ValueError(f"the envelope never reaches {level:.4g}")
    return float(ends[reached[0]])
