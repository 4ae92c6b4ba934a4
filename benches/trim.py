#!/usr/bin/env python3
"""Band trim bench."""

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
from honquad import measure, mim_overlap, model_fit, raw, spice, trim, whole  # noqa: E402

CODE_COUNT = 16
VTUNES = (trim.VTUNE_LOW, trim.VTUNE_HIGH)
TRIM_CONDITION = (1.8, 27.0)
HELD_CONDITIONS = ((1.62, -40.0), (1.62, 85.0), (1.98, -40.0), (1.98, 85.0))
EXTRACTED_CELL = "honquad_core"

# Lower half of the band at hot, low supply
# The core swing is least there, and least of all where the varactors cross the steep part of their C-V curve, which
# at this condition is the tuning that places the lower band edge.
LOW_BAND_CONDITION = (1.62, 85.0)
BAND_MID_MHZ = (trim.BAND_LOW_MHZ + trim.BAND_HIGH_MHZ) / 2
TUNING_STEP = 0.05
EDGE_TOLERANCE_MHZ = 2.0
MAX_EDGE_TRIES = 4


class BenchError(Exception):
    """A simulation that failed or gave nothing to measure."""


class Bench:
    """Runs trim points at one process corner and keeps every result."""

    def __init__(self, workdir, header, netlist, corner_condition):
        self.workdir = Path(workdir)
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.corner_condition = corner_condition
        self.headers = {}
        self.results = {}
        self.settled = {}

    def header_for(self, vdd, temp):
        """The corner's header, or a copy of it with another supply and temperature."""
        if (vdd, temp) == self.corner_condition:
            return self.header
        if (vdd, temp) in self.headers:
            return self.headers[(vdd, temp)]

        # Replace the header's own .temp and vdd lines
        lines = self.header.read_text().splitlines()
        kept = [line for line in lines if not re.match(r"\s*\.(temp\s|param\s+vdd\s*=)", line, re.IGNORECASE)]
        if len(lines) - len(kept) != 2:
            raise BenchError(f"{self.header} does not hold exactly one .temp line and one vdd line")
        path = self.workdir / f"header_{vdd:g}V_{temp:g}C.spice"
        path.write_text("\n".join(kept + [f".temp {temp:g}", f".param vdd={vdd:g}"]) + "\n")
        self.headers[(vdd, temp)] = path
        return path

    def start(self, code, vtune, vdd, temp, settled=False):
        """Start ngspice on one trim point."""
        key = (code, vtune, vdd, temp)
        name = f"{'settled' if settled else 'trim'}_{code}_{vtune:g}V_{vdd:g}V_{temp:g}C"
        return key, whole.start(self.workdir, name, self.header_for(vdd, temp), self.netlist, code, vtune, settled)

    def finish(self, key, run):
        """Wait for one trim point and keep its output frequency."""
        code, vtune, vdd, temp = key
        record = whole.finish(run)
        output = 2 * record["core_hz"] * 1e-6
        amplitudes = record["amplitudes"]
        print(
            f"code {code:2d}, {vtune:.1f} V tuning, {temp:g} C, {vdd:g} V: output {output:.3f} MHz"
            f" (core I {amplitudes['I'] * 1e3:.0f} mV, Q {amplitudes['Q'] * 1e3:.0f} mV)",
            flush=True,
        )
        self.results[key] = output

    def band_ends(self, code, vdd, temp):
        """Output frequencies in MHz at both tuning ends, one run after the other, since the bench holds one core."""
        keys = [(code, vtune, vdd, temp) for vtune in VTUNES]
        for key in keys:
            if key in self.results:
                continue
            key, run = self.start(*key)
            try:
                self.finish(key, run)
            finally:
                run.stop()
        return tuple(self.results[key] for key in keys)

    def settled_point(self, code, vtune, vdd, temp):
        """Output frequency (MHz) and amplitude (mV, differential peak) of a record that starts after the settling."""
        vtune = round(vtune, 4)
        key = (code, vtune, vdd, temp)
        if key not in self.settled:
            key, run = self.start(code, vtune, vdd, temp, settled=True)
            try:
                record = whole.finish(run)
            finally:
                run.stop()
            output = 2 * record["core_hz"] * 1e-6
            amplitude = measure.harmonic(record["time"], record["output"], record["core_hz"], 2, record["start"]) * 1e3
            print(f"code {code:2d}, {vtune:.4f} V tuning, {temp:g} C, {vdd:g} V, settled: output {output:.3f} MHz,"
                  f" {amplitude:.1f} mV", flush=True)
            self.settled[key] = (output, amplitude)
        return self.settled[key]


def balance(ends):
    """High-end margin less low-end margin of one code's output range, which falls as the code rises."""
    low, high = min(ends), max(ends)
    return (high - trim.BAND_HIGH_MHZ) - (trim.BAND_LOW_MHZ - low)


def search(band_ends, code_count=CODE_COUNT, guess=None):
    """Output ranges {code: ends} of the codes that the search for the balance crossing visits.

    From a guess the search walks code by code towards the crossing, and without one it halves the bank.
    """
    ranges = {}

    # Find the lowest code whose high end is nearer the band than its low end
    # The best margin lies on one side of the crossing or the other, and the search visits both.
    if guess is not None:
        code = min(max(int(guess), 0), code_count - 1)
        ranges[code] = band_ends(code)
        step = -1 if balance(ranges[code]) < 0 else 1
        while 0 <= code + step < code_count:
            code += step
            ranges[code] = band_ends(code)
            if (balance(ranges[code]) < 0) != (step < 0):
                break
        return ranges
    low, high = 0, code_count
    while low < high:
        middle = (low + high) // 2
        ranges[middle] = band_ends(middle)
        if balance(ranges[middle]) < 0:
            high = middle
        else:
            low = middle + 1
    return ranges


def model_guess(corner, vdd, temp, code_count=CODE_COUNT):
    """Code that the committed model fit of the corner puts at the balance crossing, or None without one.

    The fit is taken at the corner's own supply and temperature for every trim condition, since the process moves the
    band far more than they do, and the search then walks to the crossing on the transistors.
    """
    try:
        tank = model_fit.TankFit.from_parameters(model.committed_fit(corner, vdd, temp)[0])
    except model.BenchError:
        return None
    for code in range(code_count):
        ends = tuple(float(tank.output_hz(code, vtune)) * 1e-6 for vtune in VTUNES)
        if balance(ends) < 0:
            return code
    return code_count - 1


def low_band_points(point, ends, guess):
    """(vtune, output MHz, amplitude mV) from the tuning that places the band's low edge up to mid band.

    point(vtune) gives a settled record's output and amplitude, ends the output at both tuning ends, and guess a first
    tuning. The walk steps TUNING_STEP until it lands within EDGE_TOLERANCE_MHZ of the low edge or brackets it, places
    the edge by the secant within that bracket, and goes on up in the same steps until the output reaches mid band. A
    low edge below the tuning range starts the points at its low end.
    """
    low_end, high_end = VTUNES
    if min(ends) >= trim.BAND_LOW_MHZ:
        edge = low_end
        visited = {edge: point(edge)}
    elif max(ends) < trim.BAND_LOW_MHZ:
        raise BenchError(f"the code stays below {trim.BAND_LOW_MHZ:g} MHz over the tuning range ({ends[0]:.1f} to"
                         f" {ends[1]:.1f} MHz)")
    else:
        if ends[1] < ends[0]:
            raise BenchError("the output falls as the tuning rises, which the walk does not expect")

        # Bracket the low edge in tuning steps, unless a step lands on it
        visited = {low_end: (ends[0], None), high_end: (ends[1], None)}
        vtune = min(max(round(guess / TUNING_STEP) * TUNING_STEP, low_end + TUNING_STEP), high_end - TUNING_STEP)
        visited[vtune] = point(vtune)
        direction = -1 if visited[vtune][0] >= trim.BAND_LOW_MHZ else 1
        while low_end < vtune < high_end and not on_edge(visited[vtune]):
            vtune = min(max(round(vtune + direction * TUNING_STEP, 4), low_end), high_end)
            if vtune not in visited:
                visited[vtune] = point(vtune)
            if (visited[vtune][0] >= trim.BAND_LOW_MHZ) != (direction < 0):
                break
        # Place the edge by the secant inside the narrowest bracket
        landed = [v for v, result in visited.items() if on_edge(result)]
        tries = 0
        while not landed:
            if tries == MAX_EDGE_TRIES:
                raise BenchError(f"no tuning within {EDGE_TOLERANCE_MHZ:g} MHz of {trim.BAND_LOW_MHZ:g} MHz after"
                                 f" {MAX_EDGE_TRIES} tries")
            tries += 1
            below = max(v for v, (f, _) in visited.items() if f < trim.BAND_LOW_MHZ)
            above = min(v for v, (f, _) in visited.items() if f >= trim.BAND_LOW_MHZ)
            low_f, high_f = visited[below][0], visited[above][0]
            edge = round(below + (trim.BAND_LOW_MHZ - low_f) / (high_f - low_f) * (above - below), 4)
            if edge not in visited or visited[edge][1] is None:
                visited[edge] = point(edge)
            landed = [edge] if on_edge(visited[edge]) else []
        edge = landed[0]

    # Step up to mid band from the edge, reusing the walk's points
    points = [edge]
    vtune = edge
    while visited[vtune][0] < BAND_MID_MHZ and vtune < high_end:
        steps = [v for v, (_, amplitude) in visited.items()
                 if vtune < v <= vtune + TUNING_STEP + 1e-9 and amplitude is not None]
        vtune = max(steps) if steps else min(round(vtune + TUNING_STEP, 4), high_end)
        if vtune not in visited or visited[vtune][1] is None:
            visited[vtune] = point(vtune)
        points.append(vtune)
    return [(vtune, *visited[vtune]) for vtune in points]


def on_edge(result):
    """True for a settled record within EDGE_TOLERANCE_MHZ of the band's low edge."""
    output, amplitude = result
    return amplitude is not None and abs(output - trim.BAND_LOW_MHZ) <= EDGE_TOLERANCE_MHZ


def low_band_guess(corner, vdd, temp, code, ends):
    """Tuning that the committed fit places at the band's low edge, with the fit's ends moved to the measured ones.

    Without a fit the walk starts at mid tuning.
    """
    try:
        tank = model_fit.TankFit.from_parameters(model.committed_fit(corner, vdd, temp)[0])
    except model.BenchError:
        return (VTUNES[0] + VTUNES[1]) / 2
    grid = np.linspace(*VTUNES, 281)
    curve = tank.output_hz(code, grid) * 1e-6
    share = (curve - curve[0]) / (curve[-1] - curve[0])
    wanted = (trim.BAND_LOW_MHZ - ends[0]) / (ends[1] - ends[0])
    return float(np.interp(wanted, share, grid))


def trim_at(bench, vdd, temp, guess=None):
    """Trim tool's choice from the codes that the search measured at one supply and temperature."""
    print(f"searching the band code at {vdd:g} V, {temp:g} C"
          + (f" from code {guess}" if guess is not None else " by halving the bank"), flush=True)
    ranges = search(lambda code: bench.band_ends(code, vdd, temp), guess=guess)
    for code, ends in sorted(ranges.items()):
        print(f"code {code:2d}: {ends[0]:.3f} to {ends[1]:.3f} MHz, margin {trim.margin(*ends):.3f} MHz")
    selection = trim.select_code(ranges)
    print(
        f"trim tool selects code {selection.code} at {vdd:g} V, {temp:g} C,"
        f" margin {selection.margin_mhz:.3f} MHz", flush=True,
    )
    return selection


def netlist_to_simulate(workdir, netlist):
    """The extracted netlist, or with parameter mim_overlap=0 a copy in the run folder without Magic's MIM overlap."""
    setting = os.environ.get("SIGNOFF_MIM_OVERLAP")
    if setting is None:
        return netlist, None
    try:
        keep = float(setting)
    except ValueError:
        keep = None
    if keep not in (0.0, 1.0):
        raise BenchError(f"mim_overlap is {setting!r}, where 0 takes the overlap out and 1 keeps it")
    if keep:
        return netlist, None

    # Take the overlap out of the drawn core only, since the schematic cells have no coupling to take it from
    edited = Path(workdir) / "cells_without_mim_overlap.spice"
    removed = mim_overlap.write_without_overlap(netlist, edited, EXTRACTED_CELL)
    total = sum(removed.values())
    print(f"took {total * 1e12:.4f} pF of MIM overlap out of {len(removed)} net pairs of {EXTRACTED_CELL},"
          f" simulating {edited}", flush=True)
    return edited, total


def main():
    try:
        spice.check_environment()
        vdd = float(spice.environment("SIGNOFF_VDD"))
        temp = float(spice.environment("SIGNOFF_TEMP"))
        workdir = spice.environment("SIGNOFF_DIR")
        netlist, overlap_removed = netlist_to_simulate(workdir, spice.environment("SIGNOFF_NETLIST"))
        bench = Bench(workdir, spice.environment("SIGNOFF_HEADER"), netlist, (vdd, temp))
        print(f"trim bench at corner {os.environ.get('SIGNOFF_CORNER', 'unnamed')}, {vdd:g} V, {temp:g} C", flush=True)

        # Trim at the corner's own supply and temperature
        guess = model_guess(os.environ.get("SIGNOFF_CORNER", ""), vdd, temp)
        selection = trim_at(bench, vdd, temp, guess)

        # Trim once at 27 C and 1.8 V, then hold the code over supply and temperature
        held = trim_at(bench, *TRIM_CONDITION, guess)
        margins = []
        for held_vdd, held_temp in HELD_CONDITIONS:
            ends = bench.band_ends(held.code, held_vdd, held_temp)
            margins.append(trim.margin(*ends))
            print(f"held code {held.code} at {held_vdd:g} V, {held_temp:g} C: margin {margins[-1]:.3f} MHz", flush=True)

        # Read the held code's output over the lower half of the band at hot, low supply
        ends = bench.band_ends(held.code, *LOW_BAND_CONDITION)
        start = low_band_guess(os.environ.get("SIGNOFF_CORNER", ""), vdd, temp, held.code, ends)
        print(f"held code {held.code} at {LOW_BAND_CONDITION[0]:g} V, {LOW_BAND_CONDITION[1]:g} C from"
              f" {trim.BAND_LOW_MHZ:g} MHz to mid band, walking from {start:.3f} V", flush=True)
        low_band = low_band_points(lambda vtune: bench.settled_point(held.code, vtune, *LOW_BAND_CONDITION), ends, start)
        for vtune, output, amplitude in low_band:
            print(f"held code {held.code}, {vtune:.4f} V: {output:.3f} MHz, {amplitude:.1f} mV", flush=True)
    except (BenchError, mim_overlap.OverlapError, spice.SpiceError, whole.WholeError, raw.RawError, trim.TrimError,
            ValueError, OSError) as error:
        print(f"trim: error: {error}", file=sys.stderr)
        return 1

    print(f"{len(bench.results) + len(bench.settled)} simulations")
    print(f"coverage_margin_mhz = {selection.margin_mhz:.3f}")
    print(f"trim_code = {selection.code}")
    print(f"held_margin_mhz = {min(margins):.3f}")
    print(f"held_code = {held.code}")
    print(f"held_low_band_amplitude_mv = {min(amplitude for _, _, amplitude in low_band):.2f}")
    print(f"held_low_edge_vtune = {low_band[0][0]:.4f}")
    if overlap_removed is not None:
        print(f"mim_overlap_removed_pf = {overlap_removed * 1e12:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
