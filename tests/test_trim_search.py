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
