"""Tank fit of the behavioural model."""

from dataclasses import asdict, dataclass

import numpy as np

L_TANK = 11e-9
CODE_COUNT = 16
VTUNE_RANGE = (0.2, 1.6)
WIDTH_RANGE = (0.02, 1.5)
GRID = 41
REFINEMENTS = 8
MIN_POINTS = 6


class FitError(Exception):
    """Data that cannot give a tank fit."""


@dataclass
class TankFit:
    """Differential tank of the model: C = c_fixed + code c_lsb - c_var / 2 tanh((vtune - v_var) / w_var)."""

    l_tank: float
    c_fixed: float
    c_lsb: float
    c_var: float
    v_var: float
    w_var: float

    def capacitance(self, code, vtune):
        code = np.asarray(code, dtype=float)
        vtune = np.asarray(vtune, dtype=float)
        return self.c_fixed + code * self.c_lsb - self.c_var / 2 * np.tanh((vtune - self.v_var) / self.w_var)

    def core_hz(self, code, vtune):
        return 1 / (2 * np.pi * np.sqrt(self.l_tank * self.capacitance(code, vtune)))

    def output_hz(self, code, vtune):
        """Output frequency, twice the core's."""
        return 2 * self.core_hz(code, vtune)

    def parameters(self):
        return asdict(self)

    @classmethod
    def from_parameters(cls, parameters):
        """The tank of a parameter set that may hold the model's other parameters too."""
        return cls(**{name: parameters[name] for name in cls.__dataclass_fields__})


def capacitance(output_hz, l_tank=L_TANK):
    """Differential tank capacitance that resonates l_tank at half the output frequency."""
    core = np.asarray(output_hz, dtype=float) / 2
    return 1 / ((2 * np.pi * core) ** 2 * l_tank)


def _linear_part(codes, vtunes, tank, v_var, w_var):
    """Least-squares c_fixed, c_lsb and c_var for one varactor centre and width, and the squared relative error."""
    design = np.column_stack([np.ones_like(codes), codes, -0.5 * np.tanh((vtunes - v_var) / w_var)])

    # Weight by 1/C, so that each point counts by its relative error, which is twice its relative frequency error
    weights = 1 / tank
    solution, *_ = np.linalg.lstsq(design * weights[:, None], tank * weights, rcond=None)
    relative = (design @ solution - tank) / tank
    return solution, float(np.sum(relative ** 2))


def fit(codes, vtunes, output_hz, l_tank=L_TANK):
    """Tank fit to output frequencies (Hz) at the given codes and tuning voltages.

    The varactor centre and width are searched on a grid that is narrowed around the best point, and the three
    capacitances follow from linear least squares at each grid point.
    """
    codes = np.asarray(codes, dtype=float)
    vtunes = np.asarray(vtunes, dtype=float)
    output_hz = np.asarray(output_hz, dtype=float)

    # Check the data
    if not (codes.shape == vtunes.shape == output_hz.shape) or codes.ndim != 1:
        raise FitError("codes, tuning voltages and frequencies must be one-dimensional and of one length")
    if len(codes) < MIN_POINTS:
        raise FitError(f"{len(codes)} points where the fit needs at least {MIN_POINTS}")
    if not (np.all(np.isfinite(output_hz)) and np.all(output_hz > 0)):
        raise FitError("a frequency is not a positive finite number")
    if len(set(codes)) < 2:
        raise FitError("the bank needs points at two codes at least")
    sweep_code = max(set(codes), key=lambda code: len(set(vtunes[codes == code])))
    if len(set(vtunes[codes == sweep_code])) < 4:
        raise FitError("the varactor shape needs four tuning voltages at one code at least")
    tank = capacitance(output_hz, l_tank)

    # Search the centre and the logarithm of the width, narrowing the grid each pass
    low = np.array([VTUNE_RANGE[0], np.log(WIDTH_RANGE[0])])
    high = np.array([VTUNE_RANGE[1], np.log(WIDTH_RANGE[1])])
    best = None
    for _ in range(REFINEMENTS):
        for v_var in np.linspace(low[0], high[0], GRID):
            for log_width in np.linspace(low[1], high[1], GRID):
                solution, error = _linear_part(codes, vtunes, tank, v_var, np.exp(log_width))
                if best is None or error < best[0]:
                    best = (error, v_var, log_width, solution)
        span = (high - low) / 8
        centre = np.array(best[1:3])
        low, high = centre - span, centre + span

    _error, v_var, log_width, (c_fixed, c_lsb, c_var) = best
    result = TankFit(l_tank, float(c_fixed), float(c_lsb), float(c_var), float(v_var), float(np.exp(log_width)))
    if result.c_var < 0 or result.c_lsb <= 0:
        raise FitError(f"the fit has a varactor step of {c_var:.4g} F and an LSB of {c_lsb:.4g} F, so higher"
                       " tuning does not raise the frequency or a set bit does not lower it")
    if np.any(result.capacitance(np.arange(CODE_COUNT)[:, None], np.array(VTUNE_RANGE)[None, :]) <= 0):
        raise FitError("the fitted tank capacitance is not positive over every code and the tuning range")
    return result


def residuals_pct(tank_fit, codes, vtunes, output_hz):
    """Model frequency against the data at each point, in % (positive when the model is high)."""
    output_hz = np.asarray(output_hz, dtype=float)
    return 100 * (tank_fit.output_hz(codes, vtunes) / output_hz - 1)


def error_pct(model_hz, reference_hz):
    """Magnitude of the model's frequency error against the reference, in %."""
    if not (np.isfinite(model_hz) and np.isfinite(reference_hz)) or model_hz <= 0 or reference_hz <= 0:
        raise ValueError(f"frequencies must be positive and finite ({model_hz}, {reference_hz})")
    return abs(model_hz / reference_hz - 1) * 100


def worst_error(model_hz, reference_hz):
    """Index and magnitude (%) of the largest model error over paired model and reference frequencies."""
    model_hz = np.asarray(model_hz, dtype=float)
    reference_hz = np.asarray(reference_hz, dtype=float)
    if model_hz.ndim != 1 or model_hz.shape != reference_hz.shape or model_hz.size == 0:
        raise ValueError(f"model and reference frequencies must be two lists of one length ({model_hz.shape},"
                         f" {reference_hz.shape})")
    errors = [error_pct(model, reference) for model, reference in zip(model_hz, reference_hz)]
    index = int(np.argmax(errors))
    return index, float(errors[index])
