"""Leeson phase-noise estimate."""

import math

import numpy as np


def _positive(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is missing or not a number ({value!r})") from error
    if not math.isfinite(number) or number <= 0:
        raise ValueError(f"{name} must be finite and positive ({value!r})")
    return number


def _crossing(frequency, magnitude, level, indices):
    """Frequency at which the magnitude first falls through level, walking the given indices."""
    previous = indices[0]
    for index in indices[1:]:
        if magnitude[index] <= level:
            fraction = (magnitude[previous] - level) / (magnitude[previous] - magnitude[index])
            return frequency[previous] + fraction * (frequency[index] - frequency[previous])
        previous = index
    raise ValueError("the -3 dB point lies outside the sweep")


def tank(frequency, impedance):
    """Resonance (Hz), peak resistance (ohm) and loaded Q of a parallel tank from its impedance over frequency.

    Q is the resonance over the -3 dB bandwidth of the impedance magnitude, which is exact for a parallel RLC.
    """
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(impedance))
    if frequency.ndim != 1 or magnitude.shape != frequency.shape or len(frequency) < 5:
        raise ValueError("frequency and impedance must be one-dimensional, of one length and at least 5 long")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(magnitude))):
        raise ValueError("frequency or impedance holds a value that is not finite")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency is not strictly ascending")

    # Peak, refined by a parabola through its neighbours
    peak = int(np.argmax(magnitude))
    if peak == 0 or peak == len(frequency) - 1:
        raise ValueError(f"the impedance peaks at the edge of the sweep ({frequency[peak]:.6g} Hz)")
    left, middle, right = magnitude[peak - 1 : peak + 2]
    curvature = left - 2 * middle + right
    shift = 0.5 * (left - right) / curvature if curvature < 0 else 0.0
    resistance = middle - 0.25 * (left - right) * shift

    # Bandwidth between the -3 dB points
    level = resistance / math.sqrt(2)
    lower = _crossing(frequency, magnitude, level, list(range(peak, -1, -1)))
    upper = _crossing(frequency, magnitude, level, list(range(peak, len(frequency))))
    resonance = math.sqrt(lower * upper)
    return resonance, float(resistance), resonance / (upper - lower)


def phase_noise_dbc(noise_density, resistance, quality, amplitude, carrier, offset, multiplier=1):
    """Single-sideband phase noise in dBc/Hz at offset from a carrier, in the 1/f^2 region of Leeson's model.

    noise_density is the total noise current across the tank (A/sqrt(Hz), one-sided), resistance its parallel
    resistance, quality its loaded Q and amplitude the peak carrier voltage across it. multiplier is the order of
    a frequency multiplier after the oscillator.
    """
    noise_density = _positive("noise density", noise_density)
    resistance = _positive("tank resistance", resistance)
    quality = _positive("tank Q", quality)
    amplitude = _positive("amplitude", amplitude)
    carrier = _positive("carrier frequency", carrier)
    offset = _positive("offset", offset)
    multiplier = _positive("multiplier", multiplier)
    half_bandwidth = carrier / (2 * quality)
    if offset >= half_bandwidth:
        raise ValueError(f"the offset {offset:.4g} Hz is not inside the tank half-bandwidth {half_bandwidth:.4g} Hz")

    # Noise voltage across the tank at the offset, with the loss cancelled by the core
    voltage_density = noise_density**2 * resistance**2 * (half_bandwidth / offset) ** 2

    # Half of it is phase noise, against a carrier power of amplitude^2 / 2
    ratio = (voltage_density / 2) / (amplitude**2 / 2)

    # A multiplier of order N multiplies the phase, so N^2 in power
    return 10 * math.log10(ratio) + 20 * math.log10(multiplier)


def fom_dbc(phase_noise, carrier, offset, power):
    """Oscillator figure of merit L - 20 log10(f0 / offset) + 10 log10(P / 1 mW), with power in W."""
    try:
        phase_noise = float(phase_noise)
    except (TypeError, ValueError) as error:
        raise ValueError(f"phase noise is missing or not a number ({phase_noise!r})") from error
    if not math.isfinite(phase_noise):
        raise ValueError(f"phase noise must be finite ({phase_noise!r})")
    carrier = _positive("carrier frequency", carrier)
    offset = _positive("offset", offset)
    power = _positive("power", power)
    return phase_noise - 20 * math.log10(carrier / offset) + 10 * math.log10(power / 1e-3)


def contributions(vectors, frequency):
    """Share of the output noise power at frequency from each instance, largest first.

    vectors maps ngspice's noise vector names to arrays, with 'frequency' among them. Device totals are the
    onoise vectors that no shorter onoise vector names as its prefix (ngspice adds '.id', '.rg' or '_thermal'
    for the parts of a device). A device is counted under its instance, the path less its last element.
    """
    if "frequency" not in vectors:
        raise ValueError("the noise vectors hold no frequency")
    axis = np.asarray(vectors["frequency"]).real
    if len(axis) == 0 or not axis[0] <= frequency <= axis[-1]:
        raise ValueError(f"{frequency:.6g} Hz lies outside the noise sweep")
    names = {name for name in vectors if name.startswith(("onoise.", "onoise_"))}
    names -= {"onoise_spectrum", "onoise_total"}
    totals = [
        name for name in names
        if not any(name[:cut] in names for cut in range(7, len(name)) if name[cut] in "._")
    ]
    if not totals:
        raise ValueError("the noise vectors hold no device contributions")

    # Sum the powers of each instance
    powers = {}
    for name in totals:
        density = float(np.interp(frequency, axis, np.abs(np.asarray(vectors[name]))))
        path = name[7:].split(".")
        if path[0] in ("m", "r", "c", "d", "q") and len(path) > 2:
            path = path[1:]
        instance = ".".join(path[:-1]) if len(path) > 1 else path[0]
        powers[instance] = powers.get(instance, 0.0) + density**2
    total = sum(powers.values())
    if not math.isfinite(total) or total <= 0:
        raise ValueError("the device contributions add up to no noise")
    return sorted(((instance, power / total) for instance, power in powers.items()), key=lambda item: -item[1])
