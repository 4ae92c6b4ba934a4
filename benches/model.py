#!/usr/bin/env python3
"""Model check bench."""

import json
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from honquad import measure, model_fit, model_run, raw, spice, whole  # noqa: E402

# Fits of each corner, written by make model-fit
CORNER_FITS = ROOT / "model" / "corner_fits.json"

# Codes 0 and 15 set every bank bit alike, so a bit on its neighbour's pin leaves the fit alone. Codes 5 and 10 set
# each bit against both neighbours, and code 8 sets the MSB alone.
CHECK_POINTS = ((5, 0.9), (8, 0.9), (10, 0.9))

# A point beyond the model_agreement row's 1% fails the row whatever the other points give, so the check stops there
# and reports that point. A planted bank fault then costs one transistor run a corner instead of three.
FAILING_ERROR_PCT = 1.0

# A fit is taken for a corner only at the corner's own supply and temperature
CONDITION_TOLERANCE = 1e-6

# The model's output and its div8 must agree to this fraction, or the model's circle is not running at f/8
DIVIDER_TOLERANCE = 1e-4


class BenchError(Exception):
    """A simulation that failed, a missing fit, or nothing to measure."""


def transistors(workdir, header, netlist, code, vtune):
    """Output frequency (Hz), output amplitude (V) and fundamental rejection (dB) of the whole circuit."""
    record = whole.finish(whole.start(workdir, f"core_{code}_{vtune:g}V", header, netlist, code, vtune))
    time, core_hz = record["time"], record["core_hz"]

    # Measure the output at twice the core
    amplitude = measure.harmonic(time, record["output"], core_hz, 2, record["start"])
    rejection = measure.fund_rejection_db(time, record["output"], core_hz, record["start"])
    print(f"transistors, code {code:2d}, {vtune:.1f} V: output {2 * core_hz * 1e-6:.3f} MHz,"
          f" {amplitude * 1e3:.0f} mV, fundamental {rejection:.1f} dB down", flush=True)
    return 2 * core_hz, amplitude, rejection


def committed_fit(corner, vdd, temp, path=None):
    """Model parameters fitted at this corner, with the run that made them."""
    path = CORNER_FITS if path is None else path
    try:
        record = json.loads(Path(path).read_text())
        fits = record["corners"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise BenchError(f"no corner fits in {path} ({error})") from error
    if corner not in fits:
        raise BenchError(f"{path} has no fit for corner {corner} (it has {', '.join(fits)}); run make model-fit")
    fit = fits[corner]
    for name, value in (("vdd", vdd), ("temp", temp)):
        if abs(float(fit.get(name, float("nan"))) - value) > CONDITION_TOLERANCE or fit.get(name) is None:
            raise BenchError(f"the fit of corner {corner} is at {name} {fit.get(name)}, not {value:g}")
    missing = [name for name in model_fit.TankFit.__dataclass_fields__ if name not in fit.get("parameters", {})]
    if missing:
        raise BenchError(f"the fit of corner {corner} lacks {', '.join(missing)}")
    return fit["parameters"], record.get("source", "unnamed run")


def model_output(workdir, parameters, points, vdd):
    """Model output frequency (Hz) at each (code, vtune) point, run in the folder model of workdir."""
    print("model in ngspice", flush=True)
    model_dir = Path(workdir) / "model"
    model_dir.mkdir(exist_ok=True)
    model_hz, divider_hz = model_run.output_hz(model_dir, None, parameters, points, vdd)
    mismatch = np.abs(divider_hz / model_hz - 1)
    if np.any(mismatch > DIVIDER_TOLERANCE):
        raise BenchError(f"the model's div8 and its output disagree by up to {mismatch.max() * 100:.4f}%")
    return model_hz


def main():
    try:
        workdir = Path(spice.environment("SIGNOFF_DIR"))
        header = spice.environment("SIGNOFF_HEADER")
        netlist = spice.environment("SIGNOFF_NETLIST")
        vdd = float(spice.environment("SIGNOFF_VDD"))
        temp = float(spice.environment("SIGNOFF_TEMP"))
        corner = spice.environment("SIGNOFF_CORNER")
        spice.check_environment()
        print(f"model bench at corner {corner}, {vdd:g} V, {temp:g} C", flush=True)

        # Take the committed fit of this corner
        parameters, source = committed_fit(corner, vdd, temp)
        print(f"model parameters of corner {corner} from {CORNER_FITS} ({source})", flush=True)

        # Run the model at the check points
        model_hz = model_output(workdir, parameters, CHECK_POINTS, vdd)

        # Run the transistors at the same points, one after the other, since the bench holds one core
        check_hz = []
        for point, hz in zip(CHECK_POINTS, model_hz):
            check_hz.append(transistors(workdir, header, netlist, *point)[0])
            if model_fit.error_pct(hz, check_hz[-1]) > FAILING_ERROR_PCT:
                print(f"code {point[0]} at {point[1]:.1f} V is beyond {FAILING_ERROR_PCT:g}%, so the check stops there")
                break
        checked = CHECK_POINTS[:len(check_hz)]
        model_hz = model_hz[:len(check_hz)]
        worst, error = model_fit.worst_error(model_hz, check_hz)
    except (BenchError, whole.WholeError, spice.SpiceError, model_run.ModelError, raw.RawError, ValueError,
            OSError) as failure:
        print(f"model: error: {failure}", file=sys.stderr)
        return 1

    # Keep the comparison in the run folder
    record = {
        "corner": corner,
        "vdd": vdd,
        "temp": temp,
        "source": source,
        "check_points": [{"code": code, "vtune": vtune, "transistors_mhz": circuit_hz * 1e-6, "model_mhz": hz * 1e-6,
                          "error_pct": model_fit.error_pct(hz, circuit_hz)}
                         for (code, vtune), hz, circuit_hz in zip(checked, model_hz, check_hz)],
        "freq_error_pct": error,
    }
    (workdir / "check.json").write_text(json.dumps(record, indent=2) + "\n")

    # Report
    for (code, vtune), hz, circuit_hz in zip(checked, model_hz, check_hz):
        print(f"check, code {code:2d}, {vtune:.1f} V: model {hz * 1e-6:.3f} MHz,"
              f" transistors {circuit_hz * 1e-6:.3f} MHz, error {100 * (hz / circuit_hz - 1):+.4f}%")
    print(f"worst check at code {checked[worst][0]}, {checked[worst][1]:.1f} V")
    print(f"freq_error_pct = {error:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
