#!/usr/bin/env python3
"""Model fit bench."""

import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from honquad import model_fit, model_run, raw, spice, whole  # noqa: E402
from model import CHECK_POINTS, BenchError, model_output, transistors  # noqa: E402

# Varactor shape at code 0, the bank from codes 0 and 15, and the checks outside the fit
SWEEP_CODE = 0
SWEEP_VTUNES = (0.2, 0.6, 0.8, 0.9, 1.0, 1.2, 1.6)
BANK_POINTS = ((15, 0.2), (15, 1.6))
FIT_POINTS = tuple((SWEEP_CODE, vtune) for vtune in SWEEP_VTUNES) + BANK_POINTS

# Transistor runs side by side, each on one thread, since make model-fit runs this bench outside the sign-off
PARALLEL_RUNS = 4


def main():
    try:
        workdir = Path(spice.environment("SIGNOFF_DIR"))
        header = spice.environment("SIGNOFF_HEADER")
        netlist = spice.environment("SIGNOFF_NETLIST")
        vdd = float(spice.environment("SIGNOFF_VDD"))
        corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
        spice.check_environment()
        print(f"model fit bench at corner {corner}, {vdd:g} V, {spice.environment('SIGNOFF_TEMP')} C", flush=True)

        # Run the transistors at the fit points and the check points
        points = FIT_POINTS + CHECK_POINTS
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

        # Run the model at the fit points and the check points
        model_hz = model_output(workdir, parameters, points, vdd)
        model_residuals = 100 * (model_hz[:len(FIT_POINTS)] / fit_hz - 1)

        # Judge the worst check point
        check_model_hz = model_hz[len(FIT_POINTS):]
        check_hz = np.array([measured[point][0] for point in CHECK_POINTS])
        worst, error = model_fit.worst_error(check_model_hz, check_hz)
    except (BenchError, whole.WholeError, spice.SpiceError, model_fit.FitError, model_run.ModelError, raw.RawError,
            ValueError, OSError) as failure:
        print(f"model_fit: error: {failure}", file=sys.stderr)
        return 1

    # Keep the fit in the run folder
    record = {
        "corner": corner,
        "vdd": vdd,
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "parameters": parameters,
        "fit_points": [{"code": code, "vtune": vtune, "transistors_mhz": measured[(code, vtune)][0] * 1e-6,
                        "model_mhz": hz * 1e-6} for (code, vtune), hz in zip(FIT_POINTS, model_hz)],
        "check_points": [{"code": code, "vtune": vtune, "transistors_mhz": circuit_hz * 1e-6, "model_mhz": hz * 1e-6,
                          "error_pct": model_fit.error_pct(hz, circuit_hz)}
                         for (code, vtune), hz, circuit_hz in zip(CHECK_POINTS, check_model_hz, check_hz)],
        "freq_error_pct": error,
    }
    (workdir / "fit.json").write_text(json.dumps(record, indent=2) + "\n")
    (workdir / "model.param").write_text(f".param {model_run.parameter_line(parameters)}\n")

    # Report
    for (code, vtune), equation, simulated in zip(FIT_POINTS, residuals, model_residuals):
        print(f"fit residual, code {code:2d}, {vtune:.1f} V: {equation:+.4f}% by the equation,"
              f" {simulated:+.4f}% by the model in ngspice")
    for (code, vtune), hz, circuit_hz in zip(CHECK_POINTS, check_model_hz, check_hz):
        print(f"check, code {code:2d}, {vtune:.1f} V: model {hz * 1e-6:.3f} MHz,"
              f" transistors {circuit_hz * 1e-6:.3f} MHz, error {100 * (hz / circuit_hz - 1):+.4f}%")
    print(f"worst check at code {CHECK_POINTS[worst][0]}, {CHECK_POINTS[worst][1]:.1f} V")
    print(f"{len(measured)} transistor simulations")
    for name, value in parameters.items():
        print(f"{name} = {value:.6g}")
    print(f"fit_rms_pct = {np.sqrt(np.mean(model_residuals ** 2)):.4f}")
    print(f"fit_worst_pct = {np.max(np.abs(model_residuals)):.4f}")
    print(f"freq_error_pct = {error:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
