#!/usr/bin/env python3
"""Figures of the test-mode count on the whole circuit."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from honquad import frame, measure, raw, runs  # noqa: E402

GATE_CYCLES = 2
MARGIN = 20e-9

# Differential tank peak (V) below which the core is taken as not oscillating
MIN_TANK = 0.05
SIGNALS = ("time", "v(ti_p)", "v(ti_n)", "v(clk_ref)", "v(sdo)", "v(sdo_valid)", "v(gate)", "v(vdd)")


def gate_window(time, gate, vdd):
    """Opening and closing times of the one gate in the record."""
    level = gate - vdd / 2
    rising = np.flatnonzero((level[:-1] < 0) & (level[1:] >= 0))
    falling = np.flatnonzero((level[:-1] >= 0) & (level[1:] < 0))
    if rising.size != 1 or falling.size != 1 or falling[0] < rising[0]:
        raise ValueError(f"the gate rises {rising.size} and falls {falling.size} times, not once each")
    edges = []
    for index in (rising[0], falling[0]):
        fraction = level[index] / (level[index] - level[index + 1])
        edges.append(time[index] + fraction * (time[index + 1] - time[index]))
    return tuple(edges)


def count_figures(path):
    """Decoded count, and the count that the core's own cycles over the gate give."""
    plot = raw.read(path, SIGNALS)
    time = plot["time"]
    vdd = float(np.median(plot["v(vdd)"]))
    alive, count = frame.decode_frame(time, plot["v(clk_ref)"], plot["v(sdo)"], plot["v(sdo_valid)"], vdd)
    opened, closed = gate_window(time, plot["v(gate)"], vdd)

    # Count core cycles over the gate, to a fraction of a cycle
    # Only the gate and 20 ns either side are searched, because the resting tank crosses zero on numerical noise.
    window = (time >= opened - MARGIN) & (time <= closed + MARGIN)
    tank = plot["v(ti_p)"][window] - plot["v(ti_n)"][window]
    if np.min(np.abs(tank[np.argsort(np.abs(tank))[-10:]])) < MIN_TANK:
        raise ValueError("the core is not oscillating over the gate")
    crossings = measure.rising_crossings(time[window], tank)
    cycles = np.interp([opened, closed], crossings, np.arange(crossings.size))
    if opened < crossings[0] or closed > crossings[-1]:
        raise ValueError("the core does not oscillate over the whole gate")
    core_cycles = cycles[1] - cycles[0]
    return {
        "alive": int(alive),
        "count": count,
        "gate_ns": (closed - opened) * 1e9,
        "core_mhz": core_cycles / (closed - opened) * 1e-6,
        "expected_count": core_cycles / 8,
    }


def main():
    try:
        path = runs.run_path(name="testmode_count.raw")
    except runs.NoRunFolder as error:
        print(f"testmode_post: error: {error}", file=sys.stderr)
        return 1
    try:
        figures = count_figures(path)
    except (raw.RawError, ValueError) as error:
        print(f"testmode_post: error: {path.name}: {error}", file=sys.stderr)
        return 1
    if not figures["alive"]:
        print("testmode_post: error: the frame flags div8 as dead", file=sys.stderr)
        return 1

    print(
        f"gate {figures['gate_ns']:.2f} ns, core {figures['core_mhz']:.3f} MHz over it,"
        f" decoded count {figures['count']}, core cycles over 8 {figures['expected_count']:.3f}"
    )
    print(f"count = {figures['count']}")
    print(f"count_core_mhz = {frame.core_mhz(figures['count'], GATE_CYCLES):.3f}")
    print(f"count_error = {abs(figures['count'] - figures['expected_count']):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
