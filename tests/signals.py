"""Synthetic waveforms."""

import numpy as np


def ngspice_like_time(stop, start=0.0, seed=1, shortest=2e-12, longest=12e-12):
    """Sample times with random steps between shortest and longest, as a variable-step simulator writes them."""
    generator = np.random.default_rng(seed)
    count = int(np.ceil((stop - start) / shortest)) + 1
    steps = generator.uniform(shortest, longest, count)
    time = start + np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < stop]
    return np.append(time, stop)


def tone(time, amplitude, frequency, phase_deg=0.0):
    """amplitude cos(2 pi frequency t + phase)."""
    return amplitude * np.cos(2 * np.pi * frequency * time + np.radians(phase_deg))


def node_voltages(output, core_i, core_q, output_dc, core_dc):
    """Single-ended output and tank nodes around their DC levels from differential waveforms."""
    return {
        "v(outp)": output_dc + output / 2,
        "v(outn)": output_dc - output / 2,
        "v(ti_p)": core_dc + core_i / 2,
        "v(ti_n)": core_dc - core_i / 2,
        "v(tq_p)": core_dc + core_q / 2,
        "v(tq_n)": core_dc - core_q / 2,
    }
