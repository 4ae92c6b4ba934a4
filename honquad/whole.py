"""Whole-circuit runs at one band code and tuning voltage."""

from pathlib import Path

import numpy as np

from honquad import measure, raw, spice

ROOT = Path(__file__).resolve().parent.parent

# Record and window
# From the start kick the core frequency is within 0.03% of its value at 30 to 50 ns by 15 ns and within 0.01% by
# 20 ns at every corner (trim runs of the extracted core), so 16 ns from 20 ns give about 19 core cycles.
# The stop lies 3 ps off the 10 ps grid, because with KLU a last step near 1e-23 s onto a stop on the grid can fail
# as timestep too small.
STOP = 36.003e-9
START = 20e-9

TANKS = {"I": ("v(ti_p)", "v(ti_n)"), "Q": ("v(tq_p)", "v(tq_n)")}
OUTPUT = ("v(outp)", "v(outn)")

# A core below this differential peak (V) is taken as not oscillating
MIN_CORE_AMPLITUDE = 0.01

# A core whose cycle peaks differ more than this ratio in the window is squegging, and has no one frequency
MIN_STEADINESS = 0.5

DECK = """Honquad at code {code}, {vtune} V tuning
.include {header}
.include {netlist}
.include {root}/benches/whole.sp

.param code={code} vtune={vtune} kick=1

* enables through 1 kohm
ven ens 0 {{vdd}}
ren ens en 1k
vtest tests 0 0
rtest tests test_en 1k

.save v(ti_p) v(ti_n) v(tq_p) v(tq_n) v(outp) v(outn)
.tran 10p {stop} 0 10p
.end
"""


class WholeError(Exception):
    """A run that failed or gave no steady oscillation to measure."""


def start(workdir, name, header, netlist, code, vtune):
    """Write the deck of one point and start ngspice on it."""
    deck = Path(workdir) / f"{name}.sp"
    deck.write_text(DECK.format(code=code, vtune=f"{vtune:g}", header=header, netlist=netlist, root=ROOT,
                                stop=f"{STOP:g}"))
    return spice.Run(deck)


def finish(run):
    """Wait for one point and return its record, as record() reads it."""
    try:
        return record(run.finish())
    except spice.SpiceError as error:
        raise WholeError(str(error)) from error


def record(raw_file):
    """Time, differential output, I core frequency (Hz) and each core's peak (V) of one point's raw file."""
    plot = raw.read(raw_file, ("time",) + TANKS["I"] + TANKS["Q"] + OUTPUT)
    time = plot["time"]
    if time[-1] < STOP * (1 - 1e-6):
        raise WholeError(f"{raw_file.name} stops at {time[-1] * 1e9:.3f} ns, before {STOP * 1e9:g} ns")
    tanks = {name: plot[pair[0]] - plot[pair[1]] for name, pair in TANKS.items()}

    # Measure the cores
    try:
        core_hz = measure.frequency(time, tanks["I"], START)
    except ValueError as error:
        raise WholeError(f"{raw_file.name}: the I core did not oscillate ({error})") from error
    amplitudes = {name: measure.amplitude(time, tank, core_hz, START) for name, tank in tanks.items()}
    for name, value in amplitudes.items():
        if value < MIN_CORE_AMPLITUDE:
            raise WholeError(f"{raw_file.name}: the {name} core did not oscillate ({value * 1e3:.3f} mV)")

    # Check that the I amplitude holds from cycle to cycle
    crossings = measure.rising_crossings(time, tanks["I"], START)
    peaks = [np.ptp(tanks["I"][(time >= begin) & (time < end)]) / 2 for begin, end in zip(crossings[:-1], crossings[1:])]
    if min(peaks) < MIN_STEADINESS * max(peaks):
        raise WholeError(f"{raw_file.name}: the I core peak swings from {min(peaks) * 1e3:.0f} to"
                         f" {max(peaks) * 1e3:.0f} mV after {START * 1e9:g} ns, so it has no steady frequency")

    return {"time": time, "output": plot[OUTPUT[0]] - plot[OUTPUT[1]], "core_hz": core_hz, "amplitudes": amplitudes}
