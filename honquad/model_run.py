"""Runs of the behavioural model in ngspice."""

import subprocess
from pathlib import Path

import numpy as np

from honquad import measure, raw, spice

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "model" / "honquad.va"

# The output is algebraic in the model's circle, so the step sets how fine its waveform is
STEP = 2e-12
STOP = 100e-9
START = 40e-9

HEADER = """Honquad model at {count} points, {vdd} V
.model honquad honquad_model {parameters}
vdd vdd 0 {vdd}
ven en 0 {enable}
vtest test_en 0 {test}
"""

INSTANCE = """
* code {code}, {vtune} V tuning
{bits}vtu{index} vtune{index} 0 {vtune}
n{index} vdd 0 en test_en b0_{index} b1_{index} b2_{index} b3_{index} vtune{index} outp{index} outn{index} div{index} honquad
cp{index} outp{index} 0 200f
cn{index} outn{index} 0 200f
cd{index} div{index} 0 15f
"""

FOOTER = """
.save {saves}
.tran {step} {stop} 0 {step}
.end
"""


class ModelError(Exception):
    """A model build or run that failed, or gave nothing to measure."""


def compile_model(target):
    """Compile the model's source with OpenVAF into target."""
    target = Path(target)
    target.unlink(missing_ok=True)
    try:
        result = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], capture_output=True, text=True)
    except OSError as error:
        raise ModelError(f"cannot run openvaf ({error})") from error
    if result.returncode != 0 or not target.is_file():
        raise ModelError(f"openvaf failed on {SOURCE.name}: {(result.stdout + result.stderr).strip()}")
    return target


def parameter_line(parameters):
    """Model card parameters as name=value, in the order given."""
    return " ".join(f"{name}={value:.6g}" for name, value in parameters.items())


def simulate(workdir, osdi, parameters, points, vdd, test=True, enable=True, dividers=True, name="model"):
    """Raw plot of one model run with an instance at each (code, vtune) point.

    Under sign-off, osdi is None and the configuration's start-up file loads the compiled model.
    """
    workdir = Path(workdir)
    if osdi is None:
        spice.check_environment()
    else:
        spice.write_init(workdir, osdi)

    # Write one deck with an instance for each point
    parts = [HEADER.format(count=len(points), vdd=f"{vdd:g}", enable=f"{vdd:g}" if enable else "0",
                           test=f"{vdd:g}" if test else "0", parameters=parameter_line(parameters))]
    saves = []
    for index, (code, vtune) in enumerate(points):
        if not (0 <= code < 16 and int(code) == code):
            raise ModelError(f"code {code} is not a 4-bit code")
        bits = "".join(f"vb{bit}_{index} b{bit}_{index} 0 {vdd * ((int(code) >> bit) & 1):g}\n" for bit in range(4))
        parts.append(INSTANCE.format(index=index, code=int(code), vtune=f"{vtune:g}", bits=bits))
        saves += [f"v(outp{index})", f"v(outn{index})"] + ([f"v(div{index})"] if dividers else [])
    parts.append(FOOTER.format(saves=" ".join(saves), step=f"{STEP:g}", stop=f"{STOP:g}"))
    deck = workdir / f"{name}.sp"
    deck.write_text("".join(parts))

    # Run
    try:
        raw_file = spice.run(deck)
    except spice.SpiceError as error:
        raise ModelError(str(error)) from error
    plot = raw.read(raw_file, ["time"] + saves)
    if plot["time"][-1] < STOP * (1 - 1e-6):
        raise ModelError(f"{raw_file.name} stops at {plot['time'][-1] * 1e9:.3f} ns, before {STOP * 1e9:g} ns")
    return plot


def output_hz(workdir, osdi, parameters, points, vdd, test=True, name="model"):
    """Model output frequency in Hz at each (code, vtune) point, and div8 times 16 at each point in test mode."""
    plot = simulate(workdir, osdi, parameters, points, vdd, test=test, dividers=test, name=name)
    time = plot["time"]

    # Measure every instance
    outputs, dividers = [], []
    for index, point in enumerate(points):
        differential = plot[f"v(outp{index})"] - plot[f"v(outn{index})"]
        try:
            outputs.append(measure.frequency(time, differential, START))
            if test:
                dividers.append(16 * measure.frequency(time, plot[f"v(div{index})"], START))
        except ValueError as error:
            raise ModelError(f"{name}.raw: no model output at code {point[0]}, {point[1]:g} V ({error})") from error
    return np.array(outputs), np.array(dividers)
