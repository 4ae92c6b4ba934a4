"""Band code search of the trim bench."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from honquad import trim, whole


ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("trim_bench", ROOT / "benches" / "trim.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

# Each code is about 30 MHz of output, and 0.2 to 1.6 V tunes about 170 MHz
STEP_MHZ = 30.0
SPAN_MHZ = 170.0
MAX_VISITS = 6


def table(top_mhz, step_mhz=STEP_MHZ, span_mhz=SPAN_MHZ, falling_tuning=False):
    """{code: (f at 0.2 V, f at 1.6 V)} for a bank whose code 0 tops out at top_mhz."""
    ranges = {}
    for code in range(16):
        high = top_mhz - step_mhz * code
        ends = (high - span_mhz, high)
        ranges[code] = ends[::-1] if falling_tuning else ends
    return ranges


def run_search(ranges):
    visits = []

    def band_ends(code):
        visits.append(code)
        return ranges[code]

    found = bench.search(band_ends)
    print(f"visited codes {visits}")
    assert len(visits) == len(set(visits)), "a code was simulated twice"
    assert all(0 <= code <= 15 for code in visits)
    assert len(visits) <= MAX_VISITS
    return trim.select_code(found)


def assert_same_choice(ranges):
    expected = trim.select_code(ranges)
    chosen = run_search(ranges)
    assert chosen.code == expected.code
    assert chosen.margin_mhz == pytest.approx(expected.margin_mhz, abs=1e-9)


# Crossing at every position

@pytest.mark.parametrize("falling_tuning", [False, True], ids=["rising", "falling"])
@pytest.mark.parametrize("top_mhz", np.arange(2480.0, 3100.0, 7.3))
def test_search_finds_the_full_table_choice(top_mhz, falling_tuning):
    assert_same_choice(table(top_mhz, falling_tuning=falling_tuning))


@pytest.mark.parametrize("seed", range(20))
def test_uneven_steps(seed):
    # Both tuning ends fall with the code, each by its own uneven steps
    generator = np.random.default_rng(seed)
    highs = 2700.0 - np.concatenate(([0.0], np.cumsum(generator.uniform(15.0, 45.0, 15))))
    lows = highs[0] - 200.0 - np.concatenate(([0.0], np.cumsum(generator.uniform(15.0, 45.0, 15))))
    lows = np.minimum(lows, highs - 100.0)
    assert np.all(np.diff(lows) < 0)
    assert_same_choice({code: (lows[code], highs[code]) for code in range(16)})


# Ties and band edges

@pytest.mark.parametrize("falling_tuning", [False, True], ids=["rising", "falling"])
@pytest.mark.parametrize("lower", range(15))
def test_tied_neighbours_keep_the_lower_code(lower, falling_tuning):
    # The lower code clears the low edge by 10 MHz and the upper code the high edge by 10 MHz
    ranges = {}
    for code in range(16):
        ends = (2360.0 + 30.0 * (lower + 1 - code), 2493.5 + 20.0 * (lower + 1 - code))
        ranges[code] = ends[::-1] if falling_tuning else ends
    assert trim.margin(*ranges[lower]) == pytest.approx(10.0, abs=1e-9)
    assert trim.margin(*ranges[lower + 1]) == pytest.approx(10.0, abs=1e-9)
    assert trim.select_code(ranges).code == lower
    assert_same_choice(ranges)


@pytest.mark.parametrize("code", [0, 5, 15])
def test_balanced_code(code):
    # The code's two margins are equal, so its balance is exactly zero
    ranges = table(2483.5 + 20.0 + code * STEP_MHZ, span_mhz=83.5 + 40.0)
    assert bench.balance(ranges[code]) == pytest.approx(0.0, abs=1e-9)
    assert trim.select_code(ranges).code == code
    assert_same_choice(ranges)


@pytest.mark.parametrize("top_mhz, code", [(2300.0, 0), (3500.0, 15)])
def test_band_beyond_the_bank(top_mhz, code):
    ranges = table(top_mhz)
    chosen = run_search(ranges)
    assert chosen.code == code
    assert not chosen.covered


# Header for another supply and temperature

def test_header_copy_replaces_supply_and_temperature(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* slow\n.include models.spice\n.option seed=1\n.temp -40\n.param vdd=1.62\n")
    runner = bench.Bench(tmp_path, header, tmp_path / "cells.spice", (1.62, -40.0))
    assert runner.header_for(1.62, -40.0) == header
    lines = runner.header_for(1.8, 27.0).read_text().splitlines()
    assert lines == ["* slow", ".include models.spice", ".option seed=1", ".temp 27", ".param vdd=1.8"]


def test_header_without_temperature_is_refused(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* slow\n.param vdd=1.62\n")
    runner = bench.Bench(tmp_path, header, tmp_path / "cells.spice", (1.62, -40.0))
    with pytest.raises(bench.BenchError, match="exactly one"):
        runner.header_for(1.8, 27.0)


# Failed simulation

def test_failed_simulation_is_refused(tmp_path):
    # An empty netlist leaves the honquad cell's blocks undefined, so ngspice stops
    header = tmp_path / "header.spice"
    header.write_text("* empty\n.temp 27\n.param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    runner = bench.Bench(tmp_path, header, netlist, (1.8, 27.0))
    with pytest.raises(whole.WholeError, match="trim_8_0.2V_1.8V_27C"):
        runner.band_ends(8, 1.8, 27.0)
    assert not runner.results


# Walk from a guess

def walk(ranges, guess):
    visits = []

    def band_ends(code):
        visits.append(code)
        return ranges[code]

    found = bench.search(band_ends, guess=guess)
    assert len(visits) == len(set(visits)), "a code was simulated twice"
    return trim.select_code(found), visits


@pytest.mark.parametrize("guess", [0, 3, 7, 8, 12, 15])
@pytest.mark.parametrize("top_mhz", np.arange(2480.0, 3100.0, 31.7))
def test_walk_finds_the_full_table_choice_from_any_guess(top_mhz, guess):
    ranges = table(top_mhz)
    expected = trim.select_code(ranges)
    chosen, visits = walk(ranges, guess)
    assert chosen.code == expected.code
    assert chosen.margin_mhz == pytest.approx(expected.margin_mhz, abs=1e-9)
    assert len(visits) <= abs(guess - expected.code) + 2


def test_walk_from_either_side_of_the_crossing_visits_two_codes():
    ranges = table(2700.0)
    expected = trim.select_code(ranges)
    crossing = min(code for code, ends in ranges.items() if bench.balance(ends) < 0)
    for guess in (crossing - 1, crossing):
        chosen, visits = walk(ranges, guess)
        assert chosen.code == expected.code
        assert len(visits) == 2, visits


def test_model_guess_places_the_committed_fits(monkeypatch, tmp_path):
    # The committed fits put the corners' trims where the trim bench found them on commit 1fbf8a1
    assert bench.model_guess("tt", 1.8, 27.0) in (7, 8)
    assert bench.model_guess("slow", 1.62, -40.0) in (4, 5)
    assert bench.model_guess("fast", 1.98, 85.0) in (11, 12)
    assert bench.model_guess("nokit_corner", 1.8, 27.0) is None
    assert bench.model_guess("tt", 1.62, 85.0) is None
    monkeypatch.setattr(bench.model, "CORNER_FITS", tmp_path / "missing.json")
    assert bench.model_guess("tt", 1.8, 27.0) is None


# Lower half of the band at hot, low supply

def s_curve(centre=0.8, low=2330.0, high=2520.0, width=0.2):
    """Output (MHz) against tuning, an S about centre."""
    return lambda vtune: low + (high - low) * (1 + np.tanh((vtune - centre) / width)) / 2


def sweep(curve, guess, dip_at=0.75):
    calls = []

    def point(vtune):
        calls.append(vtune)
        # The amplitude is least at dip_at, as where the varactor's C-V is steepest
        return curve(vtune), 300.0 - 150.0 * np.exp(-((vtune - dip_at) / 0.05) ** 2)

    ends = (curve(trim.VTUNE_LOW), curve(trim.VTUNE_HIGH))
    points = bench.low_band_points(point, ends, guess)
    print(f"ran {[round(v, 4) for v in calls]}, kept {[(round(v, 4), round(f, 1)) for v, f, _ in points]}")
    assert len(calls) == len(set(calls)), "a tuning was simulated twice"
    return points, calls


@pytest.mark.parametrize("guess", [0.25, 0.5, 0.7, 0.75, 0.8, 1.0, 1.3, 1.55])
@pytest.mark.parametrize("centre", [0.6, 0.8, 1.0])
def test_low_band_points_run_from_the_edge_to_mid_band(centre, guess):
    curve = s_curve(centre)
    points, calls = sweep(curve, guess)
    tunings = [vtune for vtune, _, _ in points]
    assert abs(points[0][1] - trim.BAND_LOW_MHZ) <= bench.EDGE_TOLERANCE_MHZ
    assert all(0 < step <= bench.TUNING_STEP + 1e-9 for step in np.diff(tunings))
    assert points[-1][1] >= bench.BAND_MID_MHZ
    assert all(output < bench.BAND_MID_MHZ for _, output, _ in points[:-1])
    assert len(calls) <= abs(guess - tunings[0]) / bench.TUNING_STEP + 8


def test_low_band_points_find_the_weakest_point():
    # The dip lies between two steps above the edge, and the least amplitude kept is the one at the nearest step
    curve = s_curve(0.8)
    points, _ = sweep(curve, 0.8, dip_at=0.79)
    amplitudes = [amplitude for _, _, amplitude in points]
    assert min(amplitudes) < 200.0
    points_far, _ = sweep(curve, 0.8, dip_at=1.4)
    assert min(amplitude for _, _, amplitude in points_far) > 299.0


def test_low_band_points_start_at_the_low_end_when_the_edge_lies_below_it():
    curve = s_curve(0.8, low=2405.0, high=2560.0)
    points, calls = sweep(curve, 0.8)
    assert points[0][0] == trim.VTUNE_LOW
    assert calls[0] == trim.VTUNE_LOW
    assert points[-1][1] >= bench.BAND_MID_MHZ


def test_low_band_points_refuse_a_code_below_the_band():
    with pytest.raises(bench.BenchError, match="below"):
        sweep(s_curve(0.8, low=2200.0, high=2390.0), 0.8)


def test_low_band_points_refuse_a_falling_curve():
    rising = s_curve(0.8)
    with pytest.raises(bench.BenchError, match="falls"):
        sweep(lambda vtune: rising(trim.VTUNE_LOW + trim.VTUNE_HIGH - vtune), 0.8)


def test_low_band_points_stop_at_the_high_end_below_mid_band():
    curve = s_curve(1.2, low=2330.0, high=2430.0)
    points, _ = sweep(curve, 0.8)
    assert points[-1][0] == trim.VTUNE_HIGH
    assert points[-1][1] < bench.BAND_MID_MHZ


def test_low_band_guess_follows_the_measured_ends():
    # The committed tt fit moved to measured ends places the edge inside the tuning range, lower for a faster code
    slow_ends = bench.low_band_guess("tt", 1.8, 27.0, 7, (2330.0, 2520.0))
    fast_ends = bench.low_band_guess("tt", 1.8, 27.0, 7, (2370.0, 2560.0))
    assert trim.VTUNE_LOW < fast_ends < slow_ends < trim.VTUNE_HIGH
    assert bench.low_band_guess("nokit_corner", 1.8, 27.0, 7, (2330.0, 2520.0)) == pytest.approx(0.9)


def test_a_step_on_the_edge_needs_no_bracket():
    # The first step reads 0.5 MHz above the edge, so it is the edge and the walk goes straight up
    curve = s_curve(0.8)
    shift = bench.trim.BAND_LOW_MHZ + 0.5 - curve(0.8)
    points, calls = sweep(lambda vtune: curve(vtune) + shift, 0.8)
    assert calls[:2] == [0.8, 0.85]
    assert points[0][0] == 0.8


def test_low_band_points_refuse_an_edge_that_the_secant_cannot_place():
    # The output jumps across the edge, so no tuning lies within the tolerance of it
    def jump(vtune):
        return 2380.0 + 10.0 * vtune + 30.0 * (vtune > 0.777)

    with pytest.raises(bench.BenchError, match="no tuning within"):
        sweep(jump, 0.8)
