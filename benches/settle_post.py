#!/usr/bin/env python3
"""Settling bench figures."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from honquad import measure, raw, runs, whole  # noqa: E402

RAW_FILE = "settle.raw"
TANK_I = ("v(ti_p)", "v(ti_n)")

# Settling band and windows
TOLERANCE_PCT = 0.05
WINDOW = 10e-9
SETTLED_SPAN = 100e-9

# The records of the other benches, as (name, start, stop): the tuning ends of trim and model, their mid-tuning points
# and the record of lo's nominal runs, which benches/lo.sp sets
LO_RECORD = (100e-9, 130e-9)
RECORDS = (("short", whole.START, whole.STOP), ("settled", whole.SETTLED_START, whole.SETTLED_STOP),
           ("lo", *LO_RECORD))


def window_frequencies(time, signal, start, stop, width=WINDOW):
    """Centres and mean frequencies (Hz) of the whole cycles in consecutive windows from start to stop."""
    crossings = measure.rising_crossings(time, signal, start)
    crossings = crossings[crossings <= stop]
    centres, values = [], []
    edge = start
    while edge + width <= stop + 1e-15:
        inside = crossings[(crossings >= edge) & (crossings <= edge + width)]
        if len(inside) < 3:
            raise ValueError(f"fewer than three crossings from {edge * 1e9:.1f} to {(edge + width) * 1e9:.1f} ns")
        centres.append(edge + width / 2)
        values.append((len(inside) - 1) / (inside[-1] - inside[0]))
        edge += width
    return np.array(centres), np.array(values)


def mean_frequency(time, signal, start, stop):
    """Mean frequency (Hz) over the whole cycles from start to stop."""
    crossings = measure.rising_crossings(time, signal, start)
    crossings = crossings[crossings <= stop]
    if len(crossings) < measure.MIN_CROSSINGS:
        raise ValueError(f"{len(crossings)} crossings from {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    return (len(crossings) - 1) / (crossings[-1] - crossings[0])


def settling_time(centres, values, settled, since, tolerance_pct=TOLERANCE_PCT):
    """Time after since at which the windows stay within the tolerance of the settled value; the window's far edge."""
    errors = np.abs(values / settled - 1) * 100
    outside = np.flatnonzero(errors > tolerance_pct)
    if len(outside) == 0:
        return centres[0] - WINDOW / 2 - since
    last = outside[-1]
    if last == len(values) - 1:
        raise ValueError(f"the frequency is still {errors[-1]:.3f}% off at the end of the span")
    return centres[last] + WINDOW / 2 - since


def segment(time, tank, begin, end, name, report):
    """Settled frequency of one span and the time the windows take to reach it."""
    settled = mean_frequency(time, tank, end - SETTLED_SPAN, end)
    centres, values = window_frequencies(time, tank, begin, end)
    seconds = settling_time(centres, values, settled, begin)
    report(f"{name}: settled core {settled * 1e-6:.4f} MHz, within {TOLERANCE_PCT}% {seconds * 1e9:.1f} ns after"
           f" {begin * 1e9:.1f} ns")
    for centre, value in zip(centres, values):
        report(f"  {centre * 1e9:7.1f} ns  {value * 1e-6:10.4f} MHz  {(value / settled - 1) * 100:+.4f}%")
    return settled, seconds


def settle_figures(path, step_at=None, step_back=None, report=print):
    """Settled output frequencies and settling times, keyed by figure name."""
    plot = raw.read(path, ("time",) + TANK_I)
    time = plot["time"]
    tank = plot[TANK_I[0]] - plot[TANK_I[1]]
    end = time[-1]
    first_end = step_at if step_at is not None else end
    figures = {}

    # Start from the kick
    settled, seconds = segment(time, tank, 0.0, first_end, "start", report)
    figures["fout_settled_mhz"] = 2 * settled * 1e-6
    figures["start_settle_ns"] = seconds * 1e9
    for name, start, stop in RECORDS:
        error = (mean_frequency(time, tank, start, stop) / settled - 1) * 100
        report(f"record {name} ({start * 1e9:g} to {stop * 1e9:g} ns) reads {error:+.4f}%")
        figures[f"{name}_error_pct"] = error

    # Code step and step back
    if step_at is not None:
        back = step_back if step_back is not None else end
        settled, seconds = segment(time, tank, step_at, back, "after the step", report)
        figures["fout_step_settled_mhz"] = 2 * settled * 1e-6
        figures["step_settle_ns"] = seconds * 1e9
        if step_back is not None:
            settled, seconds = segment(time, tank, step_back, end, "after the step back", report)
            figures["fout_back_settled_mhz"] = 2 * settled * 1e-6
            figures["back_settle_ns"] = seconds * 1e9
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the settling figures of a settle bench run.")
    parser.add_argument("raw_file", nargs="?", help=f"raw file (default: $SIGNOFF_DIR/{RAW_FILE})")
    arguments = parser.parse_args(argv)
    try:
        path = runs.run_path(arguments.raw_file, RAW_FILE)
    except runs.NoRunFolder as error:
        print(f"settle_post: error: {error}", file=sys.stderr)
        return 1
    print(f"reading {path}")

    # Steps past the end of the run are not steps
    steps = [float(os.environ[name]) for name in ("SIGNOFF_STEP_AT", "SIGNOFF_STEP_BACK") if name in os.environ]
    try:
        end = raw.read(path, ("time",))["time"][-1]
        steps = [value for value in steps if value < end]
        figures = settle_figures(path, *steps, report=print)
    except (raw.RawError, ValueError) as error:
        print(f"settle_post: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
