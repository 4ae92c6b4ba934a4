#!/usr/bin/env python3
"""Model fit bench."""

import json
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from honquad import measure, model_fit, model_run, raw  # noqa: E402

# Varactor shape at code 0, the bank from codes 0 and 15, and the check at mid code outside the fit
SWEEP_CODE = 0
SWEEP_VTUNES = (0.2, 0.6, 0.8, 0.9, 1.0, 1.2, 1.6)
BANK_POINTS = ((15, 0.2), (15, 1.6))
FIT_POINTS = tuple((SWEEP_CODE, vtune) for vtune in SWEEP_VTUNES) + BANK_POINTS
CHECK_POINT = (8, 0.9)

# Same record and window as the lo and trim benches
STOP = 50e-9
START = 30e-9
TANKS = {"I": ("v(ti_p)", "v(ti_n)"), "Q": ("v(tq_p)", "v(tq_n)")}
OUTPUT = ("v(outp)", "v(outn)")

# A core below this differential peak (V) is taken as not oscillating
MIN_CORE_AMPLITUDE = 0.01

# A core whose cycle peaks differ more than this ratio in the window is squegging, and has no one frequency
MIN_STEADINESS = 0.5

# Transistor runs side by side, each on one thread
PARALLEL_RUNS = 2

# The model's output and its div8 must agree to this fraction, or the model's circle is not running at f/8
DIVIDER_TOLERANCE = 1e-4

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
"""

DECK = """Honquad model fit point at code {code}, {vtune} V tuning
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


class BenchError(Exception):
    """A simulation that failed or gave nothing to measure."""


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def transistors(workdir, header, netlist, code, vtune):
    """Output frequency (Hz), output amplitude (V) and fundamental rejection (dB) of the whole circuit."""
    name = f"core_{code}_{vtune:g}V"
    deck = workdir / f"{name}.sp"
    raw_file = workdir / f"{name}.raw"
    log_file = workdir / f"{name}.log"
    raw_file.unlink(missing_ok=True)
    deck.write_text(DECK.format(code=code, vtune=f"{vtune:g}", stop=f"{STOP:g}", header=header, netlist=netlist,
                                root=ROOT))

    # Run
    with open(log_file, "w") as log:
        result = subprocess.run(["ngspice", "-b", "-r", raw_file.name, deck.name], cwd=workdir, stdout=log,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {deck.name} with exit status {result.returncode}, see {log_file}")
    errors = [line for line in log_file.read_text().splitlines() if re.match(r"\s*error", line, re.IGNORECASE)]
    if errors:
        raise BenchError(f"{deck.name}: {errors[0].strip()}")

    # Measure the I core
    plot = raw.read(raw_file, ("time",) + TANKS["I"] + TANKS["Q"] + OUTPUT)
    time = plot["time"]
    if time[-1] < STOP * (1 - 1e-6):
        raise BenchError(f"{raw_file.name} stops at {time[-1] * 1e9:.3f} ns, before {STOP * 1e9:g} ns")
    tanks = {core: plot[pair[0]] - plot[pair[1]] for core, pair in TANKS.items()}
    try:
        core_hz = measure.frequency(time, tanks["I"], START)
    except ValueError as error:
        raise BenchError(f"{raw_file.name}: the I core did not oscillate ({error})") from error
    for core, tank in tanks.items():
        peak = measure.amplitude(time, tank, core_hz, START)
        if peak < MIN_CORE_AMPLITUDE:
            raise BenchError(f"{raw_file.name}: the {core} core did not oscillate ({peak * 1e3:.3f} mV)")

    # Check that the I amplitude holds from cycle to cycle
    crossings = measure.rising_crossings(time, tanks["I"], START)
    peaks = [np.ptp(tanks["I"][(time >= begin) & (time < end)]) / 2 for begin, end in zip(crossings[:-1], crossings[1:])]
    if min(peaks) < MIN_STEADINESS * max(peaks):
        raise BenchError(f"{raw_file.name}: the I core peak swings from {min(peaks) * 1e3:.0f} to"
                         f" {max(peaks) * 1e3:.0f} mV, so it has no steady frequency")

    # Measure the output at twice the core
    differential = plot[OUTPUT[0]] - plot[OUTPUT[1]]
    amplitude = measure.harmonic(time, differential, core_hz, 2, START)
    rejection = measure.fund_rejection_db(time, differential, core_hz, START)
    print(f"transistors, code {code:2d}, {vtune:.1f} V: output {2 * core_hz * 1e-6:.3f} MHz,"
          f" {amplitude * 1e3:.0f} mV, fundamental {rejection:.1f} dB down", flush=True)
    return 2 * core_hz, amplitude, rejection


def main():
    try:
        workdir = Path(environment("SIGNOFF_DIR"))
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        vdd = float(environment("SIGNOFF_VDD"))
        corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
        (workdir / ".spiceinit").write_text(SPICEINIT)
        print(f"model bench at corner {corner}, {vdd:g} V, {environment('SIGNOFF_TEMP')} C", flush=True)

        # Run the transistors at the fit points and the check point
        points = FIT_POINTS + (CHECK_POINT,)
        with ThreadPoolExecutor(PARALLEL_RUNS) as pool:
            futures = [pool.submit(transistors, workdir, header, netlist, *point) for point in points]
            try:
                measured = {point: future.result() for point, future in zip(points, futures)}
            finally:
                for future in futures:
                    future.cancel()

        # Fit the tank, the amplitude and the leakage
        codes, vtunes = np.array(FIT_POINTS, dtype=float).T
        fit_hz = np.array([measured[point][0] for point in FIT_POINTS])
        tank = model_fit.fit(codes, vtunes, fit_hz)
        parameters = tank.parameters()
        parameters["amplitude"] = float(np.median([measured[point][1] for point in FIT_POINTS]))
        parameters["fund_rejection_db"] = float(min(measured[point][2] for point in FIT_POINTS))
        residuals = model_fit.residuals_pct(tank, codes, vtunes, fit_hz)

        # Run the model at the fit points and the check point
        print("model in ngspice", flush=True)
        model_dir = workdir / "model"
        model_dir.mkdir(exist_ok=True)
        osdi = model_run.compile_model(model_dir / "honquad.osdi")
        model_hz, divider_hz = model_run.output_hz(model_dir, osdi, parameters, FIT_POINTS + (CHECK_POINT,), vdd)
        mismatch = np.abs(divider_hz / model_hz - 1)
        if np.any(mismatch > DIVIDER_TOLERANCE):
            raise BenchError(f"the model's div8 and its output disagree by up to {mismatch.max() * 100:.4f}%")
        model_residuals = 100 * (model_hz[:-1] / fit_hz - 1)
        check_hz = measured[CHECK_POINT][0]
        error = model_fit.error_pct(model_hz[-1], check_hz)
    except (BenchError, model_fit.FitError, model_run.ModelError, raw.RawError, ValueError, OSError) as failure:
        print(f"model: error: {failure}", file=sys.stderr)
        return 1

    # Keep the fit in the run folder
    record = {
        "corner": corner,
        "vdd": vdd,
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "parameters": parameters,
        "fit_points": [{"code": code, "vtune": vtune, "transistors_mhz": measured[(code, vtune)][0] * 1e-6,
                        "model_mhz": hz * 1e-6} for (code, vtune), hz in zip(FIT_POINTS, model_hz)],
        "check_point": {"code": CHECK_POINT[0], "vtune": CHECK_POINT[1], "transistors_mhz": check_hz * 1e-6,
                        "model_mhz": model_hz[-1] * 1e-6},
        "freq_error_pct": error,
    }
    (workdir / "fit.json").write_text(json.dumps(record, indent=2) + "\n")
    (workdir / "model.param").write_text(f".param {model_run.parameter_line(parameters)}\n")

    # Report
    for (code, vtune), equation, simulated in zip(FIT_POINTS, residuals, model_residuals):
        print(f"fit residual, code {code:2d}, {vtune:.1f} V: {equation:+.4f}% by the equation,"
              f" {simulated:+.4f}% by the model in ngspice")
    print(f"check, code {CHECK_POINT[0]}, {CHECK_POINT[1]:.1f} V: model {model_hz[-1] * 1e-6:.3f} MHz,"
          f" transistors {check_hz * 1e-6:.3f} MHz")
    print(f"{len(measured)} transistor simulations")
    for name, value in parameters.items():
        print(f"{name} = {value:.6g}")
    print(f"fit_rms_pct = {np.sqrt(np.mean(model_residuals ** 2)):.4f}")
    print(f"fit_worst_pct = {np.max(np.abs(model_residuals)):.4f}")
    print(f"freq_error_pct = {error:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
