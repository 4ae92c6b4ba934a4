#!/usr/bin/env python3
"""Datasheet plots."""

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from honquad import model_fit, raw, trim  # noqa: E402
from noise_post import noise_figures  # noqa: E402
from supply_step_post import output_frequencies, step_edge  # noqa: E402

CORNERS = ("tt", "slow", "fast")
SIZE = (6.4, 3.6)
DPI = 110


def run_folder(base, bench, corner):
    """Run folder of one bench at one corner, under a signoff sim --out folder for each bench or in a signoff run's
    spec folder."""
    for folder in (Path(base) / bench / "spec" / bench / corner, Path(base) / bench / corner):
        if folder.is_dir():
            return folder
    raise SystemExit(f"datasheet_plots: error: no run folder of {bench} at {corner} in {base}")


def save(figure, path, source):
    """Write one plot, with the runs that made it in its corner."""
    figure.text(0.995, 0.005, source, fontsize=6, ha="right", va="bottom", color="0.4")
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


def tuning_curves(base, output, commit):
    """Model tuning curves for every code at each corner, with the transistor points of each fit."""
    figure, axes = plt.subplots(1, 3, figsize=(9.6, 3.8), sharey=True)
    vtune = np.linspace(trim.VTUNE_LOW, trim.VTUNE_HIGH, 57)
    for axis, corner in zip(axes, CORNERS):
        record = json.loads((run_folder(base, "model_fit", corner) / "fit.json").read_text())
        parameters = record["parameters"]
        tank = model_fit.TankFit.from_parameters(parameters)
        for code in range(16):
            axis.plot(vtune, tank.output_hz(code, vtune) * 1e-6, color=plt.cm.viridis(code / 15), linewidth=0.9)
        points = record["fit_points"] + record["check_points"]
        axis.plot([point["vtune"] for point in points], [point["transistors_mhz"] for point in points], "kx",
                  markersize=4, label="extracted core")
        axis.axhspan(trim.BAND_LOW_MHZ, trim.BAND_HIGH_MHZ, color="0.85", zorder=0)
        axis.set_title(f"{corner}, {record['vdd']:g} V, {record['temp']:g} C", fontsize=9)
        axis.set_xlabel("vtune (V)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("output frequency (MHz)")
    axes[0].legend(fontsize=7, loc="upper left")
    save(figure, output / "tuning_curves.png", f"model fits of bench model_fit, commit {commit}; code 0 top, 15 bottom")


def output_waveform(base, output, commit):
    """Differential output at tt, code chosen by lo, and its spectrum."""
    plot = raw.read(run_folder(base, "lo", "tt") / "lo.raw", ("time", "v(outp)", "v(outn)"))
    time = plot["time"]
    signal = plot["v(outp)"] - plot["v(outn)"]
    figure, (wave, spectrum) = plt.subplots(1, 2, figsize=(9.6, 3.4))
    shown = time <= time[0] + 3e-9
    wave.plot((time[shown] - time[0]) * 1e9, signal[shown], linewidth=1)
    wave.set_xlabel("time (ns)")
    wave.set_ylabel("outp - outn (V)")
    wave.grid(alpha=0.3)

    # Spectrum of the whole record with a Hann window, relative to the largest line
    step = np.median(np.diff(time))
    window = np.hanning(signal.size)
    magnitude = np.abs(np.fft.rfft((signal - signal.mean()) * window))
    frequency = np.fft.rfftfreq(signal.size, step)
    level = 20 * np.log10(np.maximum(magnitude / magnitude.max(), 1e-9))
    keep = frequency <= 8e9
    spectrum.plot(frequency[keep] * 1e-9, level[keep], linewidth=1)
    spectrum.set_xlabel("frequency (GHz)")
    spectrum.set_ylabel("dBc")
    spectrum.set_ylim(-100, 5)
    spectrum.grid(alpha=0.3)
    save(figure, output / "output_waveform.png", f"bench lo at tt, extracted core, commit {commit}")


def startup(base, output, commit):
    """Differential output after the enable edge at slow, grown from device noise."""
    plot = raw.read(run_folder(base, "startup", "slow") / "startup.raw", ("time", "v(outp)", "v(outn)", "v(en)"))
    time = plot["time"] * 1e9
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(time, plot["v(outp)"] - plot["v(outn)"], linewidth=0.3, label="outp - outn")
    axis.plot(time, plot["v(en)"], linewidth=1, label="en")
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("V")
    axis.legend(fontsize=7, loc="lower right")
    axis.grid(alpha=0.3)
    save(figure, output / "startup.png", f"bench startup at slow, extracted core, commit {commit}")


def phase_noise(base, output, commit):
    """Leeson estimate of the output phase noise at each corner, in its 1/f^2 region."""
    figure, axis = plt.subplots(figsize=SIZE)
    offset = np.logspace(4, 7, 31)
    for corner in CORNERS:
        figures = noise_figures(run_folder(base, "noise", corner), report=lambda *_: None)
        level = figures["pn_1mhz_dbc"] - 20 * np.log10(offset / 1e6)
        axis.semilogx(offset, level, label=f"{corner}: {figures['pn_1mhz_dbc']:.1f} dBc/Hz at 1 MHz")
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("phase noise (dBc/Hz)")
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3, which="both")
    save(figure, output / "phase_noise.png", f"bench noise, Leeson estimate from .noise, commit {commit}")


def supply_step(base, output, commit):
    """Output frequency after a 50 mV supply step on a 1 ns edge, against the run without the step, at each corner."""
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        folder = run_folder(base, "supply_step", corner)
        time, supply, _, _, moments, frequencies = output_frequencies(folder / "supply_step.raw", lambda *_: None)
        _, _, _, _, reference_moments, reference_frequencies = output_frequencies(
            folder / "supply_reference.raw", lambda *_: None
        )
        edge, _ = step_edge(time, supply)
        deviation = frequencies - np.interp(moments, reference_moments, reference_frequencies)
        shown = moments >= edge - 20e-9
        axis.plot((moments[shown] - edge) * 1e9, deviation[shown] * 1e-6, linewidth=0.8, label=corner)
    axis.axhspan(-2, 2, color="0.9", zorder=0)
    axis.set_xlabel("time after the step (ns)")
    axis.set_ylabel("output frequency change (MHz)")
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    save(figure, output / "supply_step.png", f"bench supply_step, extracted core, commit {commit}")


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots from the runs of make datasheet.")
    parser.add_argument("runs", help="folder holding one signoff sim --out folder for each bench, or a signoff run's spec folder")
    parser.add_argument("output", help="folder for the PNG files")
    parser.add_argument("--commit", required=True, help="commit that the runs ran on, named in each plot")
    arguments = parser.parse_args()
    output = Path(arguments.output)
    for draw in (tuning_curves, output_waveform, startup, phase_noise, supply_step):
        draw(arguments.runs, output, arguments.commit)
    return 0


if __name__ == "__main__":
    sys.exit(main())
