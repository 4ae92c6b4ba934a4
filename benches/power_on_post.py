#!/usr/bin/env python3
"""power_on record figures."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from honquad import envelope, raw, runs  # noqa: E402

RAW_FILE = "power_on.raw"
SUPPLY = "v(vdd)"
SUPPLY_CURRENT = "i(vdd)"
OUTPUT = ("v(outp)", "v(outn)")
BIASES = {"vbias": "v(xlo.vbias)", "vvar": "v(xlo.vvar)", "vtail": "v(xlo.vtail)"}

# Window of the envelope and of the averaged supply current
# Five nanoseconds hold about a dozen output periods, so the peak of a window is read well at a 20 ps step.
WINDOW = 5e-9

# Final amplitude and bias windows, and the settling fraction
FINAL_SPAN = 30e-9
BIAS_SPAN = 100e-9
FRACTION = 0.9

# The supply counts as ramped at this share of its last value, and the record must run this long after it
RAMPED = 0.999
AFTER_RAMP = 4 * BIAS_SPAN

# An output below this differential peak (V) is taken as dead
MIN_AMPLITUDE = 0.05


class ShortRecord(Exception):
    """The record ends too soon after the supply ramp."""


def window_means(time, signal, window):
    """Time-weighted mean of a piecewise-linear signal over consecutive windows from the first sample."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if not np.all(np.isfinite(signal)):
        raise ValueError("the signal holds a value that is not finite")
    count = int(np.floor((time[-1] - time[0]) / window))
    if count < 1:
        raise ValueError(f"the record is shorter than one window of {window:.4g} s")
    integral = np.concatenate(([0.0], np.cumsum(0.5 * (signal[1:] + signal[:-1]) * np.diff(time))))
    edges = time[0] + window * np.arange(count + 1)
    return np.diff(np.interp(edges, time, integral)) / window


def span_mean(time, signal, start, stop):
    """Time-weighted mean of a piecewise-linear signal from start to stop."""
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, signal)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points)) / (stop - start))


def power_on_figures(path, report=print):
    """Figures of one power-on record, keyed by name."""
    plot = raw.read(path, ("time", SUPPLY, SUPPLY_CURRENT) + OUTPUT + tuple(BIASES.values()))
    time = plot["time"]
    report(f"{len(time)} points from {time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns")

    # Find the end of the ramp
    supply = plot[SUPPLY]
    ramped = np.flatnonzero(supply >= RAMPED * supply[-1])
    if not supply[-1] > 0 or len(ramped) == 0:
        raise ShortRecord("the supply never rises")
    ramp_end = float(time[ramped[0]])
    report(f"supply at {supply[-1]:.3f} V from {ramp_end * 1e9:.1f} ns")
    if time[-1] < ramp_end + AFTER_RAMP:
        raise ShortRecord(
            f"the record ends {(time[-1] - ramp_end) * 1e9:.1f} ns after the ramp, under {AFTER_RAMP * 1e9:.0f} ns"
        )
    figures = {}

    # Peak of the supply current averaged over each window
    current = -plot[SUPPLY_CURRENT]
    figures["peak_supply_ma"] = float(np.max(window_means(time, current, WINDOW))) * 1e3
    report(f"peak supply current {figures['peak_supply_ma']:.3f} mA over {WINDOW * 1e9:.0f} ns windows")

    # Final biases, and their drift between the last two spans
    stop = float(time[-1])
    drift = 0.0
    for name, vector in BIASES.items():
        last = span_mean(time, plot[vector], stop - BIAS_SPAN, stop)
        before = span_mean(time, plot[vector], stop - 2 * BIAS_SPAN, stop - BIAS_SPAN)
        figures[f"{name}_final"] = last
        drift = max(drift, abs(last - before))
        report(f"{name} {last:.4f} V over the last {BIAS_SPAN * 1e9:.0f} ns, {(last - before) * 1e3:+.2f} mV on the span before")
    figures["bias_drift_mv"] = drift * 1e3

    # Final amplitude, and whether the output still oscillates
    out = plot[OUTPUT[0]] - plot[OUTPUT[1]]
    ends, amplitudes = envelope.envelope(time, out, WINDOW)
    last = ends > ends[-1] - FINAL_SPAN
    final = float(np.mean(amplitudes[last]))
    figures["final_mv"] = final * 1e3
    report(f"output {final * 1e3:.1f} mV differential peak over the last {FINAL_SPAN * 1e9:.0f} ns")
    try:
        envelope.final_amplitude(ends, amplitudes, FINAL_SPAN)
        steady = True
    except ValueError as error:
        report(f"not oscillating steadily at the end: {error}")
        steady = False
    figures["oscillating"] = int(steady and final >= MIN_AMPLITUDE)
    if not figures["oscillating"]:
        report("no 90% time: the output does not oscillate at the end")
        return figures

    # Time to 90% of the final amplitude from the start of the ramp
    reached = envelope.settling_time(ends, amplitudes, time[0], FRACTION * final)
    figures["t90_ns"] = (reached - time[0]) * 1e9
    report(f"{FRACTION * 100:.0f}% of final reached at {figures['t90_ns']:.1f} ns")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the power_on record figures from its raw file.")
    parser.add_argument("raw_file", nargs="?", help=f"raw file (default: $SIGNOFF_DIR/{RAW_FILE})")
    arguments = parser.parse_args(argv)

    # Find the raw file
    try:
        path = runs.run_path(arguments.raw_file, RAW_FILE)
    except runs.NoRunFolder as error:
        print(f"power_on_post: error: {error}", file=sys.stderr)
        return 1
    print(f"reading {path}")

    # Measure
    try:
        figures = power_on_figures(path)
    except (raw.RawError, ShortRecord, ValueError) as error:
        print(f"power_on_post: error: {error}", file=sys.stderr)
        return 1
    print(f"peak_supply_ma = {figures['peak_supply_ma']:.3f}")
    for name in BIASES:
        print(f"{name}_final = {figures[name + '_final']:.4f}")
    print(f"bias_drift_mv = {figures['bias_drift_mv']:.3f}")
    print(f"final_mv = {figures['final_mv']:.1f}")
    print(f"oscillating = {figures['oscillating']}")
    if "t90_ns" in figures:
        print(f"t90_ns = {figures['t90_ns']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
