#!/usr/bin/env python3
"""Count decoding around the behavioural model."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from honquad import cosim, frame, measure, raw, spice  # noqa: E402

GATE_CYCLES = 16
REFERENCE_HZ = 10e6
CODE = 8
VTUNE = 0.9

# Reset, then start between clk_ref edges; the frame is over by about 6.3 us
RESET_LOW = 20e-9
RESET_HIGH = 320e-9
START_RISE = 1.025e-6
START_FALL = 1.525e-6
STOP = 7e-6
STEP = 20e-12

# Measure div8 once the model's circle has settled
SETTLED = 0.5e-6

DECK = """Honquad count decoding around the model, code {code}, {vtune} V tuning, {vdd} V
.param vdd={vdd}
.model honquad honquad_model
.temp {temp}

vdd vdd 0 {{vdd}}

* enables, code and tuning through 1 kohm
ven ens 0 {{vdd}}
ren ens en 1k
vtest tests 0 {{vdd}}
rtest tests test_en 1k
{bits}
vtune vtune 0 {vtune}
nmodel vdd 0 en test_en b0 b1 b2 b3 vtune outp outn div8 honquad
cp outp 0 200f
cn outn 0 200f
cd div8 0 15f

* reference clock, reset and start with 1 ns edges
vclk clk_ref 0 pulse(0 {{vdd}} 50n 1n 1n 49n 100n)
vrst rst_n 0 pwl(0 {{vdd}} {reset_low:g} {{vdd}} {reset_low_end:g} 0 {reset_high:g} 0 {reset_high_end:g} {{vdd}})
vstart start 0 pwl(0 0 {start_rise:g} 0 {start_rise_end:g} {{vdd}} {start_fall:g} {{vdd}} {start_fall_end:g} 0)

{logic}
.save v(clk_ref) v(div8) v(sdo) v(sdo_valid) v(done)
.tran {step:g} {stop:g} 0 {step:g}
.end
"""


class BenchError(Exception):
    """A build, a run or a decoding that failed."""


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "cosim"))
    work.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    temp = float(os.environ.get("SIGNOFF_TEMP", "27"))

    # Build the logic
    # The configuration's start-up file loads the compiled model.
    try:
        spice.check_environment()
        image = cosim.compile_logic(work, GATE_CYCLES)
    except (spice.SpiceError, cosim.CosimError) as error:
        raise BenchError(str(error)) from error

    # Simulate
    bits = "\n".join(f"vb{bit} b{bit} 0 {{vdd * {(CODE >> bit) & 1}}}" for bit in range(4))
    edge = 1e-9
    deck = DECK.format(
        code=CODE, vtune=VTUNE, vdd=f"{vdd:g}", temp=f"{temp:g}", bits=bits,
        reset_low=RESET_LOW, reset_low_end=RESET_LOW + edge, reset_high=RESET_HIGH, reset_high_end=RESET_HIGH + edge,
        start_rise=START_RISE, start_rise_end=START_RISE + edge, start_fall=START_FALL,
        start_fall_end=START_FALL + edge, logic=cosim.logic_lines(image, GATE_CYCLES), step=STEP, stop=STOP,
    )
    deck_file = work / "cosim.sp"
    deck_file.write_text(deck)
    print(f"running ngspice on {deck_file}", flush=True)
    try:
        raw_file = spice.run(deck_file)
    except spice.SpiceError as error:
        raise BenchError(str(error)) from error

    # Decode the frame and measure the model's own div8
    try:
        plot = raw.read(raw_file, ("time", "v(clk_ref)", "v(div8)", "v(sdo)", "v(sdo_valid)"))
        time = plot["time"]
        alive, count = frame.decode_frame(time, plot["v(clk_ref)"], plot["v(sdo)"], plot["v(sdo_valid)"], vdd)
        div8_hz = measure.frequency(time, plot["v(div8)"], start=SETTLED)
    except (ValueError, KeyError, raw.RawError) as error:
        raise BenchError(f"cannot read the run: {error}") from error
    if not alive:
        raise BenchError(f"the frame flags div8 as dead (count {count})")
    expected = frame.expected_count(div8_hz, GATE_CYCLES, REFERENCE_HZ)
    print(f"frame: alive, count {count}; div8 {div8_hz / 1e6:.4f} MHz from the model gives {expected:.3f} counts")
    print(f"core from the count: {frame.core_mhz(count, GATE_CYCLES):.1f} MHz, from div8: {8 * div8_hz / 1e6:.1f} MHz")
    print(f"count_error = {abs(count - expected):.3f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"cosim bench failed: {error}", file=sys.stderr)
        sys.exit(1)
