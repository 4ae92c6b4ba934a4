#!/usr/bin/env python3
"""lo bench figures."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from honquad import measure, raw, runs  # noqa: E402

RAW_FILE = "lo.raw"
OUTPUT = ("v(outp)", "v(outn)")
CORE_I = ("v(ti_p)", "v(ti_n)")
CORE_Q = ("v(tq_p)", "v(tq_n)")
PHASE_WINDOWS = 4

# A core below this differential peak (V) is taken as not oscillating
MIN_CORE_AMPLITUDE = 0.01

DIGITS = {
    "fout_ghz": 6,
    "harmonic_ratio": 6,
    "amplitude_mv": 2,
    "fund_rejection_db": 2,
    "quadrature_error_deg": 3,
    "rotation": 0,
    "core_amp_i_mv": 2,
    "core_amp_q_mv": 2,
    "drift_pct": 4,
}


class NotOscillating(Exception):
    """The record holds no steady oscillation to measure."""


def differential(plot, pair):
    """Difference of a pair of vectors."""
    return plot[pair[0]] - plot[pair[1]]


def lo_figures(path, output=OUTPUT, core_i=CORE_I, core_q=CORE_Q, start=None, report=print):
    """Output and core figures of one raw file, keyed by figure name."""
    plot = raw.read(path, ("time",) + tuple(output) + tuple(core_i) + tuple(core_q))
    time = plot["time"]
    start = time[0] if start is None else start
    report(f"{len(time)} points from {time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns, measured from {start * 1e9:.3f} ns")
    out = differential(plot, output)
    tank_i = differential(plot, core_i)
    tank_q = differential(plot, core_q)

    # Core frequency and amplitudes
    try:
        core_frequency = measure.frequency(time, tank_i, start)
    except ValueError as error:
        raise NotOscillating(f"the I core did not oscillate ({error})") from error
    core_amp_i = measure.amplitude(time, tank_i, core_frequency, start)
    core_amp_q = measure.amplitude(time, tank_q, core_frequency, start)
    report(f"core at {core_frequency * 1e-6:.3f} MHz, I {core_amp_i * 1e3:.1f} mV, Q {core_amp_q * 1e3:.1f} mV")
    for name, value in (("I", core_amp_i), ("Q", core_amp_q)):
        if value < MIN_CORE_AMPLITUDE:
            raise NotOscillating(f"the {name} core did not oscillate ({value * 1e3:.3f} mV at {core_frequency * 1e-6:.3f} MHz)")

    # Output tone
    try:
        output_frequency = measure.frequency(time, out, start)
    except ValueError as error:
        raise NotOscillating(f"no output tone ({error})") from error
    report(f"output at {output_frequency * 1e-6:.3f} MHz")

    # Quadrature in each window, judged by the worst
    phases = measure.window_phases(time, tank_i, tank_q, core_frequency, start, PHASE_WINDOWS)
    report("Q-to-I phase by window: " + ", ".join(f"{phase:.2f}" for phase in phases) + " deg")
    rotations = {measure.rotation(phase) for phase in phases}
    if len(rotations) > 1:
        raise NotOscillating("the rotation changes within the record")

    return {
        "fout_ghz": output_frequency * 1e-9,
        "harmonic_ratio": output_frequency / core_frequency,
        "amplitude_mv": measure.harmonic(time, out, core_frequency, 2, start) * 1e3,
        "fund_rejection_db": measure.fund_rejection_db(time, out, core_frequency, start),
        "quadrature_error_deg": measure.worst_quadrature_error(phases),
        "rotation": rotations.pop(),
        "core_amp_i_mv": core_amp_i * 1e3,
        "core_amp_q_mv": core_amp_q * 1e3,
        "drift_pct": abs(measure.drift_pct(time, tank_i, start)),
    }


def format_figures(figures):
    """Lines of the form 'name = number'."""
    return [f"{name} = {figures[name]:.{DIGITS[name]}f}" for name in DIGITS]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the lo bench figures from its raw file.")
    parser.add_argument("raw_file", nargs="?", help=f"raw file (default: $SIGNOFF_DIR/{RAW_FILE})")
    parser.add_argument("--start-ns", type=float, help="start of the measured window (default: first sample)")
    arguments = parser.parse_args(argv)

    # Find the raw file
    try:
        path = runs.run_path(arguments.raw_file, RAW_FILE)
    except runs.NoRunFolder as error:
        print(f"lo_post: error: {error}", file=sys.stderr)
        return 1
    print(f"reading {path}")

    # Measure, and print nothing in figure form unless every figure was found
    start = None if arguments.start_ns is None else arguments.start_ns * 1e-9
    try:
        figures = lo_figures(path, start=start)
    except (raw.RawError, NotOscillating, ValueError) as error:
        print(f"lo_post: error: {error}", file=sys.stderr)
        return 1
    for line in format_figures(figures):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
