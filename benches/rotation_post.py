#!/usr/bin/env python3
"""Rotation bench figures."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from honquad import raw, runs  # noqa: E402
from lo_post import NotOscillating, lo_figures  # noqa: E402

STARTS = {"lag": "rotation_lag.raw", "lead": "rotation_lead.raw"}


def main():
    try:
        folder = runs.run_path()
    except runs.NoRunFolder as error:
        print(f"rotation_post: error: {error}", file=sys.stderr)
        return 1
    found = {}
    for start, name in STARTS.items():
        print(f"reading the run started with Q {start}ing")
        try:
            found[start] = lo_figures(folder / name)
        except (raw.RawError, NotOscillating, ValueError) as error:
            print(f"rotation_post: error: {name}: {error}", file=sys.stderr)
            return 1

    # Compare the settled modes
    lag, lead = found["lag"], found["lead"]
    print(f"settled rotations {lag['rotation']:+d} and {lead['rotation']:+d}, outputs {lag['fout_ghz']:.6f} and {lead['fout_ghz']:.6f} GHz")
    print(f"rotation_from_lag = {lag['rotation']:d}")
    print(f"rotation_from_lead = {lead['rotation']:d}")
    print(f"rotation_agree = {int(lag['rotation'] == lead['rotation']):d}")
    print(f"fout_spread_mhz = {abs(lag['fout_ghz'] - lead['fout_ghz']) * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
