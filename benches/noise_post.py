#!/usr/bin/env python3
"""noise bench figures."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from honquad import leeson, measure, raw, runs  # noqa: E402

NOISE_FILE = "noise.raw"
TANK_FILE = "tank.raw"
CARRIER_FILE = "carrier.raw"
CORE_I = ("v(ti_p)", "v(ti_n)")
OUTPUT = ("v(outp)", "v(outn)")
OFFSET = 1e6

# The output is the second harmonic of the core
MULTIPLIER = 2

# Contributions listed by device
CONTRIBUTIONS = 8

# A core below this differential peak (V) is taken as not oscillating
MIN_CORE_AMPLITUDE = 0.01


def noise_figures(folder, report=print):
    """Phase-noise estimate from the three raw files in folder, keyed by figure name."""
    folder = Path(folder)

    # Carrier from the transient
    carrier = raw.read(folder / CARRIER_FILE, ("time", "v(vdd)", "i(vdd)") + CORE_I + OUTPUT)
    time = carrier["time"]
    tank_i = carrier[CORE_I[0]] - carrier[CORE_I[1]]
    core_frequency = measure.frequency(time, tank_i)
    amplitude = measure.amplitude(time, tank_i, core_frequency)
    output_frequency = measure.frequency(time, carrier[OUTPUT[0]] - carrier[OUTPUT[1]])
    if amplitude < MIN_CORE_AMPLITUDE:
        raise ValueError(f"the I core did not oscillate ({amplitude * 1e3:.3f} mV)")
    supply = -carrier["v(vdd)"] * carrier["i(vdd)"]
    power = float(np.sum(0.5 * (supply[1:] + supply[:-1]) * np.diff(time)) / (time[-1] - time[0]))
    report(
        f"core at {core_frequency * 1e-6:.3f} MHz, {amplitude * 1e3:.1f} mV differential peak,"
        f" output at {output_frequency * 1e-6:.3f} MHz, supply {power * 1e3:.3f} mW"
    )

    # Noise current across the I tank at the carrier
    noise = raw.read(folder / NOISE_FILE, ("frequency", "inoise_spectrum"))
    frequency = noise["frequency"].real
    spectrum = noise["inoise_spectrum"].real
    if not frequency[0] <= core_frequency <= frequency[-1]:
        raise ValueError(f"the carrier {core_frequency:.6g} Hz lies outside the noise sweep")
    if not np.all(np.isfinite(spectrum)):
        raise ValueError("the noise spectrum holds a value that is not finite")
    density = float(np.interp(core_frequency, frequency, spectrum))
    near = np.abs(frequency / core_frequency - 1) <= 0.05
    report(
        f"noise {density * 1e12:.2f} pA/rtHz at the carrier,"
        f" {spectrum[near].min() * 1e12:.2f} to {spectrum[near].max() * 1e12:.2f} within 5%"
    )

    # List the largest contributions at the carrier
    for instance, share in leeson.contributions(noise.vectors, core_frequency)[:CONTRIBUTIONS]:
        report(f"  {share * 100:5.1f}% of the noise power from {instance}")

    # Tank with the core off
    impedance = raw.read(folder / TANK_FILE, ("frequency", "z"))
    resonance, resistance, quality = leeson.tank(impedance["frequency"].real, impedance["z"])
    report(f"tank at {resonance * 1e-6:.3f} MHz, {resistance:.1f} ohm, Q {quality:.2f}")

    # Scale the tank to the carrier
    # With the core off the varactor gates sit at 0 V, so the tank resonates above the carrier. Its
    # reactance R_p / Q is scaled to the carrier at a fixed inductance, and its Q is kept.
    resistance_at_carrier = resistance * core_frequency / resonance

    # Leeson at the output, then the figure of merit
    phase_noise = leeson.phase_noise_dbc(
        density, resistance_at_carrier, quality, amplitude, core_frequency, OFFSET, MULTIPLIER
    )
    report(f"core phase noise {phase_noise - 20 * np.log10(MULTIPLIER):.2f} dBc/Hz at {OFFSET * 1e-6:g} MHz")
    return {
        "pn_1mhz_dbc": phase_noise,
        "fom_dbc": leeson.fom_dbc(phase_noise, output_frequency, OFFSET, power),
        "tank_q": quality,
        "tank_rp_ohm": resistance,
        "noise_density_pa": density * 1e12,
        "core_amp_mv": amplitude * 1e3,
        "supply_mw": power * 1e3,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the noise bench figures from its raw files.")
    parser.add_argument("folder", nargs="?", help="folder of the raw files (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)

    # Find the raw files
    try:
        folder = runs.run_path(arguments.folder)
    except runs.NoRunFolder as error:
        print(f"noise_post: error: {error}", file=sys.stderr)
        return 1
    print(f"reading {folder}")

    # Estimate, and print nothing in figure form unless every input was read
    try:
        figures = noise_figures(folder)
    except (raw.RawError, ValueError) as error:
        print(f"noise_post: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
