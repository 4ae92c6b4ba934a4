#!/usr/bin/env python3
"""startup bench figures."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from honquad import envelope, measure, raw, runs  # noqa: E402

RAW_FILE = "startup.raw"
OUTPUT = ("v(outp)", "v(outn)")
CORE_I = ("v(ti_p)", "v(ti_n)")
CORE_Q = ("v(tq_p)", "v(tq_n)")
ENABLE = "v(en)"

# Final amplitude window and settling fraction
FINAL_SPAN = 30e-9
FRACTION = 0.9

# An output below this differential peak (V) is taken as dead
MIN_AMPLITUDE = 0.05


class NotStarted(Exception):
    """The record holds no settled oscillation."""


def startup_figures(path, report=print):
    """Start-up time of one raw file, keyed by figure name."""
    plot = raw.read(path, ("time", ENABLE) + OUTPUT + CORE_I + CORE_Q)
    time = plot["time"]
    report(f"{len(time)} points from {time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns")
    out = plot[OUTPUT[0]] - plot[OUTPUT[1]]

    # Find the enable edge
    edge = envelope.rising_edge(time, plot[ENABLE])
    report(f"en at 50% at {edge * 1e9:.3f} ns")

    # Take one core period, two output periods, as the envelope window
    # A window of one output period would alternate with the fundamental leakage.
    tail_start = time[-1] - FINAL_SPAN
    try:
        output_frequency = measure.frequency(time, out, tail_start)
    except ValueError as error:
        raise NotStarted(f"no output tone at the end of the record ({error})") from error
    window = 2.0 / output_frequency
    report(f"output at {output_frequency * 1e-6:.3f} MHz, envelope window {window * 1e12:.1f} ps")

    # Final amplitude
    ends, amplitudes = envelope.envelope(time, out, window)
    try:
        final = envelope.final_amplitude(ends, amplitudes, FINAL_SPAN)
    except ValueError as error:
        raise NotStarted(str(error)) from error
    report(f"final amplitude {final * 1e3:.1f} mV over the last {FINAL_SPAN * 1e9:.0f} ns")
    if final < MIN_AMPLITUDE:
        raise NotStarted(f"the output is dead ({final * 1e3:.3f} mV)")

    # Time to 90%
    try:
        reached = envelope.settling_time(ends, amplitudes, edge, FRACTION * final)
    except ValueError as error:
        raise NotStarted(str(error)) from error
    report(f"{FRACTION * 100:.0f}% of final reached at {reached * 1e9:.3f} ns")

    # Rotation that the noise chose
    tank_i = plot[CORE_I[0]] - plot[CORE_I[1]]
    tank_q = plot[CORE_Q[0]] - plot[CORE_Q[1]]
    core_frequency = measure.frequency(time, tank_i, tail_start)
    phase = measure.quadrature_phase(time, tank_i, tank_q, core_frequency, tail_start)
    report(f"core at {core_frequency * 1e-6:.3f} MHz, Q-to-I phase {phase:.2f} deg")
    for share in (0.1, 0.5):
        try:
            moment = envelope.settling_time(ends, amplitudes, edge, share * final)
            report(f"{share * 100:.0f}% of final reached at {moment * 1e9:.3f} ns")
        except ValueError:
            report(f"{share * 100:.0f}% of final not found after the edge")
    return {"t90_ns": (reached - edge) * 1e9, "final_mv": final * 1e3, "rotation": measure.rotation(phase)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the startup bench figures from its raw file.")
    parser.add_argument("raw_file", nargs="?", help=f"raw file (default: $SIGNOFF_DIR/{RAW_FILE})")
    arguments = parser.parse_args(argv)

    # Find the raw file
    try:
        path = runs.run_path(arguments.raw_file, RAW_FILE)
    except runs.NoRunFolder as error:
        print(f"startup_post: error: {error}", file=sys.stderr)
        return 1
    print(f"reading {path}")

    # Measure, and print nothing in figure form unless the oscillation settled
    try:
        figures = startup_figures(path)
    except (raw.RawError, NotStarted, ValueError) as error:
        print(f"startup_post: error: {error}", file=sys.stderr)
        return 1
    print(f"t90_ns = {figures['t90_ns']:.2f}")
    print(f"final_mv = {figures['final_mv']:.1f}")
    print(f"rotation = {figures['rotation']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
