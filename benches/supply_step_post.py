#!/usr/bin/env python3
"""supply_step bench figures."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from honquad import measure, raw, runs  # noqa: E402

RAW_FILE = "supply_step.raw"
REFERENCE_FILE = "supply_reference.raw"
OUTPUT = ("v(outp)", "v(outn)")
SUPPLY = "v(vdd)"

# Windows around the step
# The pushing is read over the last 20 ns of the observed span, where the output still creeps. Over 150 to 170 ns it
# read -7.46, -8.48 and -5.86 MHz/V at tt, slow and fast, against -6.88, -7.05 and -5.34 MHz/V over 280 to 300 ns
# (signoff sim of bench supply_step with 300 ns after the step on commit 2a9757c, at 10 ps at tt and 20 ps at slow
# and fast).
REFERENCE_SPAN = 20e-9
OBSERVED_SPAN = 170e-9
SETTLED_SPAN = 20e-9
# The edge is found a tenth of the way up, so estimates that end within this guard before it count as after it.
GUARD = 1e-9

# A step smaller than this (V) is taken as missing
MIN_STEP = 5e-3

# The two runs must agree this closely (Hz) before the step
MAX_MISMATCH = 20e3

# Output cycles in one frequency estimate
# Two output cycles make one core period, so the leakage of the core fundamental into the output cancels.
CYCLES = 2


class NoStep(Exception):
    """The record holds no supply step, or too little of the output around it."""


def step_edge(time, supply):
    """Start and size of the supply step: where vdd leaves its first value by a tenth of the step."""
    first = supply[0]
    last = supply[-1]
    rise = last - first
    if abs(rise) < MIN_STEP:
        raise NoStep(f"vdd moves by {rise * 1e3:.2f} mV over the record, where at least {MIN_STEP * 1e3:.0f} mV was expected")
    moved = np.flatnonzero(np.abs(supply - first) >= 0.1 * abs(rise))
    return time[moved[0]], rise


def cycle_frequencies(crossings, cycles=CYCLES):
    """Frequency over each run of cycles between rising crossings, dated at the middle of the run."""
    spans = crossings[cycles:] - crossings[:-cycles]
    return 0.5 * (crossings[cycles:] + crossings[:-cycles]), cycles / spans


def output_frequencies(path, report):
    """Supply, and frequency estimates with their start, end and middle times, of one raw file."""
    plot = raw.read(path, ("time", SUPPLY) + OUTPUT)
    time = plot["time"]
    report(f"{path}: {len(time)} points from {time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns")
    out = plot[OUTPUT[0]] - plot[OUTPUT[1]]
    try:
        crossings = measure.rising_crossings(time, out)
    except ValueError as error:
        raise NoStep(f"{path}: no output tone ({error})") from error
    if len(crossings) < measure.MIN_CROSSINGS:
        raise NoStep(f"{path}: {len(crossings)} rising output crossings in the record")
    moments, frequencies = cycle_frequencies(crossings)
    return time, plot[SUPPLY], crossings[:-CYCLES], crossings[CYCLES:], moments, frequencies


def step_figures(step_path, reference_path, report=print):
    """Peak deviation and static pushing of a stepped run against its reference run, keyed by figure name."""
    time, supply, starts, ends, moments, frequencies = output_frequencies(step_path, report)
    _, reference_supply, _, _, reference_moments, reference_frequencies = output_frequencies(reference_path, report)

    # Find the step
    edge, rise = step_edge(time, supply)
    report(f"vdd steps by {rise * 1e3:.2f} mV from {edge * 1e9:.3f} ns")
    if np.ptp(reference_supply) >= MIN_STEP:
        raise NoStep(f"{reference_path}: vdd moves by {np.ptp(reference_supply) * 1e3:.2f} mV in the reference run")
    if edge - REFERENCE_SPAN < time[0]:
        raise NoStep(f"the record starts {(edge - time[0]) * 1e9:.1f} ns before the step, where {REFERENCE_SPAN * 1e9:.0f} ns are needed")
    for moments_of, name in ((moments, step_path), (reference_moments, reference_path)):
        if moments_of[-1] < edge + OBSERVED_SPAN:
            raise NoStep(f"{name}: the estimates end {(moments_of[-1] - edge) * 1e9:.1f} ns after the step, where {OBSERVED_SPAN * 1e9:.0f} ns are needed")
    if reference_moments[0] > edge - REFERENCE_SPAN:
        raise NoStep(f"{reference_path}: the reference run starts less than {REFERENCE_SPAN * 1e9:.0f} ns before the step")

    # Deviation from the reference run at the same moments
    deviation = frequencies - np.interp(moments, reference_moments, reference_frequencies)

    # Check that the runs agree before the step
    before = (starts >= edge - REFERENCE_SPAN) & (ends <= edge - GUARD)
    if np.count_nonzero(before) < measure.MIN_CROSSINGS:
        raise NoStep(f"{np.count_nonzero(before)} frequency estimates before the step")
    reference = np.mean(frequencies[before])
    mismatch = np.max(np.abs(deviation[before]))
    drift = np.polyfit(moments[before], frequencies[before], 1)[0]
    report(f"output at {reference * 1e-6:.3f} MHz before the step, drifting {drift * 1e-15:.4f} MHz/ns")
    report(f"runs agree within {mismatch * 1e-3:.2f} kHz before the step")
    if mismatch > MAX_MISMATCH:
        raise NoStep(f"the runs differ by {mismatch * 1e-3:.1f} kHz before the step, more than {MAX_MISMATCH * 1e-3:.0f} kHz")

    # Deviation after the step
    after = (ends > edge - GUARD) & (starts <= edge + OBSERVED_SPAN)
    worst = np.argmax(np.abs(deviation[after]))
    peak = deviation[after][worst]
    report(f"peak deviation {peak * 1e-6:+.3f} MHz at {(moments[after][worst] - edge) * 1e9:.1f} ns after the step")
    for delay in (20e-9, 50e-9, 100e-9, 150e-9):
        near = np.argmin(np.abs(moments[after] - edge - delay))
        report(f"deviation {deviation[after][near] * 1e-6:+.3f} MHz at {delay * 1e9:.0f} ns after the step")

    # Settled change at the end of the observed span
    settled = (starts >= edge + OBSERVED_SPAN - SETTLED_SPAN) & (ends <= edge + OBSERVED_SPAN)
    if np.count_nonzero(settled) < measure.MIN_CROSSINGS:
        raise NoStep(f"{np.count_nonzero(settled)} frequency estimates at the end of the observed span")
    change = np.mean(deviation[settled])
    report(f"settled change {change * 1e-6:+.3f} MHz")

    return {
        "fout_ghz": reference * 1e-9,
        "peak_deviation_mhz": abs(peak) * 1e-6,
        "pushing_mhz_per_v": change / rise * 1e-6,
        "step_mv": rise * 1e3,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the supply_step bench figures from its raw file.")
    parser.add_argument("raw_file", nargs="?", help=f"stepped run (default: $SIGNOFF_DIR/{RAW_FILE})")
    parser.add_argument("reference_file", nargs="?", help=f"reference run (default: $SIGNOFF_DIR/{REFERENCE_FILE})")
    arguments = parser.parse_args(argv)

    # Find the raw files
    try:
        path = runs.run_path(arguments.raw_file, RAW_FILE)
        reference_path = runs.run_path(arguments.reference_file, REFERENCE_FILE)
    except runs.NoRunFolder as error:
        print(f"supply_step_post: error: {error}", file=sys.stderr)
        return 1
    print(f"reading {path} against {reference_path}")

    # Measure, and print no figure unless every window was found
    try:
        figures = step_figures(path, reference_path)
    except (raw.RawError, NoStep, ValueError) as error:
        print(f"supply_step_post: error: {error}", file=sys.stderr)
        return 1
    print(f"fout_ghz = {figures['fout_ghz']:.6f}")
    print(f"step_mv = {figures['step_mv']:.2f}")
    print(f"peak_deviation_mhz = {figures['peak_deviation_mhz']:.3f}")
    print(f"pushing_mhz_per_v = {figures['pushing_mhz_per_v']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
