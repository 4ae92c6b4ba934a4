"""Whole-circuit runs at one band code and tuning voltage."""

from pathlib import Path

import numpy as np

from honquad import measure, raw, spice, trim

ROOT = Path(__file__).resolve().parent.parent

# Record and window
# At the tuning ends the varactor's C-V is flat, so the bias still settling after the start kick moves the core by
# about 0.01% there, and 16 ns from 20 ns give about 19 core cycles. In mid tuning the swing lifts the tank's DC level
# and the bias nodes, the varactor gates take that rise through their MIMs and give it back over about 50 ns, so
# those points are recorded from SETTLED_START (make settle). Each stop lies 3 ps off the 10 ps grid, because with
# KLU a last step near 1e-23 s onto a stop on the grid can fail as timestep too small.
START = 20e-9
STOP = 36.003e-9
SETTLED_START = 100e-9
SETTLED_STOP = 116.003e-9
TUNING_ENDS = (trim.VTUNE_LOW, trim.VTUNE_HIGH)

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


def window(vtune):
    """Start and stop (s) of the record at a tuning voltage."""
    if any(abs(vtune - end) < 1e-6 for end in TUNING_ENDS):
        return START, STOP
    return SETTLED_START, SETTLED_STOP


def start(workdir, name, header, netlist, code, vtune, settled=False):
    """Write the deck of one point and start ngspice on it, recorded after the settling if asked or in mid tuning."""
    deck = Path(workdir) / f"{name}.sp"
    begin, stop = (SETTLED_START, SETTLED_STOP) if settled else window(vtune)
    deck.write_text(DECK.format(code=code, vtune=f"{vtune:g}", header=header, netlist=netlist, root=ROOT,
                                stop=f"{stop:g}"))
    run = spice.Run(deck)
    run.window = (begin, stop)
    return run


def finish(run):
    """Wait for one point and return its record, as record() reads it."""
    try:
        return record(run.finish(), *run.window)
    except spice.SpiceError as error:
        raise WholeError(str(error)) from error


def record(raw_file, start=START, stop=STOP):
    """Time, differential output, I core frequency (Hz), each core's peak (V) and the window start of one point."""
    plot = raw.read(raw_file, ("time",) + TANKS["I"] + TANKS["Q"] + OUTPUT)
    time = plot["time"]
    if time[-1] < stop * (1 - 1e-6):
        raise WholeError(f"{raw_file.name} stops at {time[-1] * 1e9:.3f} ns, before {stop * 1e9:g} ns")
    tanks = {name: plot[pair[0]] - plot[pair[1]] for name, pair in TANKS.items()}

    # Measure the cores
    try:
        core_hz = measure.frequency(time, tanks["I"], start)
    except ValueError as error:
        raise WholeError(f"{raw_file.name}: the I core did not oscillate ({error})") from error
    amplitudes = {name: measure.amplitude(time, tank, core_hz, start) for name, tank in tanks.items()}
    for name, value in amplitudes.items():
        if value < MIN_CORE_AMPLITUDE:
            raise WholeError(f"{raw_file.name}: the {name} core did not oscillate ({value * 1e3:.3f} mV)")

    # Check that the I amplitude holds from cycle to cycle
    crossings = measure.rising_crossings(time, tanks["I"], start)
    peaks = [np.ptp(tanks["I"][(time >= begin) & (time < end)]) / 2 for begin, end in zip(crossings[:-1], crossings[1:])]
    if min(peaks) < MIN_STEADINESS * max(peaks):
        raise WholeError(f"{raw_file.name}: the I core peak swings from {min(peaks) * 1e3:.0f} to"
                         f" {max(peaks) * 1e3:.0f} mV after {start * 1e9:g} ns, so it has no steady frequency")

    return {"time": time, "output": plot[OUTPUT[0]] - plot[OUTPUT[1]], "core_hz": core_hz, "amplitudes": amplitudes,
            "start": start}
