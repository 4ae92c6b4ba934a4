#!/usr/bin/env python3
"""Band trim bench."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from honquad import measure, raw, trim  # noqa: E402

CODE_COUNT = 16
VTUNES = (trim.VTUNE_LOW, trim.VTUNE_HIGH)
TRIM_CONDITION = (1.8, 27.0)
HELD_CONDITIONS = ((1.62, -40.0), (1.62, 85.0), (1.98, -40.0), (1.98, 85.0))

# Same record and window as the lo bench
STOP = 50e-9
START = 30e-9
TANKS = {"I": ("v(ti_p)", "v(ti_n)"), "Q": ("v(tq_p)", "v(tq_n)")}

# A core below this differential peak (V) is taken as not oscillating
MIN_CORE_AMPLITUDE = 0.01

# A core whose cycle peaks differ more than this ratio in the window is squegging, and has no one frequency
MIN_STEADINESS = 0.5

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
"""

DECK = """Honquad trim point at code {code}, {vtune} V tuning, {vdd} V, {temp} C
.include {header}
.include {netlist}
.include {root}/benches/whole.sp

.param code={code} vtune={vtune} kick=1

* enables through 1 kohm
ven ens 0 {{vdd}}
ren ens en 1k
vtest tests 0 0
rtest tests test_en 1k

.save v(ti_p) v(ti_n) v(tq_p) v(tq_n)
.tran 10p {stop} 0 10p
.end
"""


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
        (self.workdir / ".spiceinit").write_text(SPICEINIT)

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

    def start(self, code, vtune, vdd, temp):
        """Write the deck of one trim point and start ngspice on it."""
        name = f"trim_{code}_{vtune:g}V_{vdd:g}V_{temp:g}C"
        deck = self.workdir / f"{name}.sp"
        raw_file = self.workdir / f"{name}.raw"
        log_file = self.workdir / f"{name}.log"
        raw_file.unlink(missing_ok=True)
        deck.write_text(DECK.format(
            code=code, vtune=f"{vtune:g}", vdd=f"{vdd:g}", temp=f"{temp:g}", stop=f"{STOP:g}",
            header=self.header_for(vdd, temp), netlist=self.netlist, root=ROOT,
        ))

        # A hung simulator is left to the bench's own time-out in the configuration
        with open(log_file, "w") as log:
            process = subprocess.Popen(
                ["ngspice", "-b", "-r", raw_file.name, deck.name],
                cwd=self.workdir, stdout=log, stderr=subprocess.STDOUT,
            )
        return (code, vtune, vdd, temp), process, deck, raw_file, log_file

    def finish(self, run):
        """Wait for one trim point, check its log and keep its output frequency."""
        key, process, deck, raw_file, log_file = run
        code, vtune, vdd, temp = key
        if process.wait() != 0:
            raise BenchError(f"ngspice failed on {deck.name} with exit status {process.returncode}, see {log_file}")
        errors = [line for line in log_file.read_text().splitlines() if re.match(r"\s*error", line, re.IGNORECASE)]
        if errors:
            raise BenchError(f"{deck.name}: {errors[0].strip()}")

        # Measure
        core_hz, amplitudes = core_frequency(raw_file)
        output = 2 * core_hz * 1e-6
        print(
            f"code {code:2d}, {vtune:.1f} V tuning, {temp:g} C, {vdd:g} V: output {output:.3f} MHz"
            f" (core I {amplitudes['I'] * 1e3:.0f} mV, Q {amplitudes['Q'] * 1e3:.0f} mV)",
            flush=True,
        )
        self.results[key] = output

    def band_ends(self, code, vdd, temp):
        """Output frequencies in MHz at both tuning ends, simulated side by side."""
        keys = [(code, vtune, vdd, temp) for vtune in VTUNES]
        runs = [self.start(*key) for key in keys if key not in self.results]
        try:
            for run in runs:
                self.finish(run)
        finally:
            for _, process, *_ in runs:
                if process.poll() is None:
                    process.kill()
                    process.wait()
        return tuple(self.results[key] for key in keys)


def core_frequency(path):
    """I core frequency in Hz and the differential peak of each core, from one record."""
    plot = raw.read(path, ("time",) + TANKS["I"] + TANKS["Q"])
    time = plot["time"]
    if time[-1] < STOP * (1 - 1e-6):
        raise BenchError(f"{path.name} stops at {time[-1] * 1e9:.3f} ns, before {STOP * 1e9:g} ns")
    tanks = {name: plot[pair[0]] - plot[pair[1]] for name, pair in TANKS.items()}

    try:
        frequency = measure.frequency(time, tanks["I"], START)
    except ValueError as error:
        raise BenchError(f"{path.name}: the I core did not oscillate ({error})") from error
    amplitudes = {name: measure.amplitude(time, tank, frequency, START) for name, tank in tanks.items()}
    for name, value in amplitudes.items():
        if value < MIN_CORE_AMPLITUDE:
            raise BenchError(f"{path.name}: the {name} core did not oscillate ({value * 1e3:.3f} mV)")

    # Check that the I amplitude holds from cycle to cycle
    crossings = measure.rising_crossings(time, tanks["I"], START)
    peaks = [np.ptp(tanks["I"][(time >= begin) & (time < end)]) / 2 for begin, end in zip(crossings[:-1], crossings[1:])]
    if min(peaks) < MIN_STEADINESS * max(peaks):
        raise BenchError(
            f"{path.name}: the I core peak swings from {min(peaks) * 1e3:.0f} to {max(peaks) * 1e3:.0f} mV"
            f" after {START * 1e9:g} ns, so it has no steady frequency"
        )
    return frequency, amplitudes


def balance(ends):
    """High-end margin less low-end margin of one code's output range, which falls as the code rises."""
    low, high = min(ends), max(ends)
    return (high - trim.BAND_HIGH_MHZ) - (trim.BAND_LOW_MHZ - low)


def search(band_ends, code_count=CODE_COUNT):
    """Output ranges {code: ends} of the codes that a binary search for the balance crossing visits."""
    ranges = {}

    # Find the lowest code whose high end is nearer the band than its low end
    # The best margin lies on one side of the crossing or the other, and the search visits both.
    low, high = 0, code_count
    while low < high:
        middle = (low + high) // 2
        ranges[middle] = band_ends(middle)
        if balance(ranges[middle]) < 0:
            high = middle
        else:
            low = middle + 1
    return ranges


def trim_at(bench, vdd, temp):
    """Trim tool's choice from the codes that the search measured at one supply and temperature."""
    print(f"searching the band code at {vdd:g} V, {temp:g} C", flush=True)
    ranges = search(lambda code: bench.band_ends(code, vdd, temp))
    for code, ends in sorted(ranges.items()):
        print(f"code {code:2d}: {ends[0]:.3f} to {ends[1]:.3f} MHz, margin {trim.margin(*ends):.3f} MHz")
    selection = trim.select_code(ranges)
    print(
        f"trim tool selects code {selection.code} at {vdd:g} V, {temp:g} C,"
        f" margin {selection.margin_mhz:.3f} MHz", flush=True,
    )
    return selection


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def main():
    try:
        vdd = float(environment("SIGNOFF_VDD"))
        temp = float(environment("SIGNOFF_TEMP"))
        bench = Bench(
            environment("SIGNOFF_DIR"), environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"), (vdd, temp),
        )
        print(f"trim bench at corner {os.environ.get('SIGNOFF_CORNER', 'unnamed')}, {vdd:g} V, {temp:g} C", flush=True)

        # Trim at the corner's own supply and temperature
        selection = trim_at(bench, vdd, temp)

        # Trim once at 27 C and 1.8 V, then hold the code over supply and temperature
        held = trim_at(bench, *TRIM_CONDITION)
        margins = []
        for held_vdd, held_temp in HELD_CONDITIONS:
            ends = bench.band_ends(held.code, held_vdd, held_temp)
            margins.append(trim.margin(*ends))
            print(f"held code {held.code} at {held_vdd:g} V, {held_temp:g} C: margin {margins[-1]:.3f} MHz", flush=True)
    except (BenchError, raw.RawError, trim.TrimError, ValueError, OSError) as error:
        print(f"trim: error: {error}", file=sys.stderr)
        return 1

    print(f"{len(bench.results)} simulations")
    print(f"coverage_margin_mhz = {selection.margin_mhz:.3f}")
    print(f"trim_code = {selection.code}")
    print(f"held_margin_mhz = {min(margins):.3f}")
    print(f"held_code = {held.code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
