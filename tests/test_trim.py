"""Known answers for the band trim."""

import subprocess
import sys
from pathlib import Path

import pytest

from honquad import trim

ROOT = Path(__file__).resolve().parent.parent

# With a 1024-cycle gate at 10 MHz one count is 0.15625 MHz at the output
COVERED = [
    # code, count at 0.2 V, count at 1.6 V, low MHz, high MHz, margin MHz
    (3, 15300, 15950, 2390.625, 2492.1875, 8.6875),
    (4, 15200, 15920, 2375.0, 2487.5, 4.0),
    (5, 15400, 16100, 2406.25, 2515.625, -6.25),
]
NOT_COVERED = [
    (5, 15400, 16100, 2406.25, 2515.625, -6.25),
    (6, 15000, 15800, 2343.75, 2468.75, -14.75),
]


def write_counts(path, cases, reverse=False, swap_ends=False):
    rows = ["code,vtune,count,alive"]
    for code, low_count, high_count, *_ in cases:
        if swap_ends:
            low_count, high_count = high_count, low_count
        rows += [f"{code},0.2,{low_count},1", f"{code},1.6,{high_count},1"]
    body = rows[1:][::-1] if reverse else rows[1:]
    path.write_text("\n".join([rows[0]] + body) + "\n")
    return path


def run_tool(*arguments):
    print("running python3 -m honquad.trim", *arguments)
    return subprocess.run(
        [sys.executable, "-m", "honquad.trim", *map(str, arguments)],
        cwd=ROOT, capture_output=True, text=True,
    )


# Conversion and margin

def test_output_frequency_from_count():
    assert trim.output_mhz(15616) == pytest.approx(2440.0, abs=1e-9)
    assert trim.output_mhz(244, gate_cycles=16) == pytest.approx(2440.0, abs=1e-9)
    assert trim.output_mhz(7808, reference_mhz=20.0) == pytest.approx(2440.0, abs=1e-9)


@pytest.mark.parametrize("first, second, expected", [
    (2390.0, 2490.0, 6.5),
    (2490.0, 2390.0, 6.5),
    (2398.0, 2500.0, 2.0),
    (2500.0, 2398.0, 2.0),
    (2410.0, 2500.0, -10.0),
    (2380.0, 2470.0, -13.5),
])
def test_margin_takes_the_nearer_band_edge(first, second, expected):
    assert trim.margin(first, second) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("order", [1, -1], ids=["ascending", "descending"])
def test_select_code_from_frequencies(order):
    ranges = {3: (2391.0, 2495.0), 7: (2385.0, 2500.0), 9: (2395.0, 2489.0)}
    ranges = dict(sorted(ranges.items(), key=lambda item: order * item[0]))
    selection = trim.select_code(ranges)
    assert selection.code == 7
    assert selection.margin_mhz == pytest.approx(15.0, abs=1e-9)
    assert selection.covered


# Counts from a file

@pytest.mark.parametrize("reverse", [False, True], ids=["in order", "reversed"])
def test_covered_band(tmp_path, reverse):
    path = write_counts(tmp_path / "counts.csv", COVERED, reverse)
    ranges = trim.read_counts(path)
    for code, _, _, low, high, margin in COVERED:
        assert sorted(ranges[code]) == pytest.approx([low, high], abs=1e-9)
        assert trim.margin(*ranges[code]) == pytest.approx(margin, abs=0.01)
    selection = trim.select_code(ranges)
    assert (selection.code, selection.covered) == (3, True)
    assert selection.margin_mhz == pytest.approx(8.6875, abs=0.01)


def test_covered_band_from_the_command_line(tmp_path):
    result = run_tool(write_counts(tmp_path / "counts.csv", COVERED))
    assert result.returncode == trim.EXIT_COVERED, result.stderr
    assert "selected code 3, 2390.625 to 2492.188 MHz, margin 8.688 MHz" in result.stdout
    assert "band covered" in result.stdout


def test_band_not_covered(tmp_path):
    path = write_counts(tmp_path / "counts.csv", NOT_COVERED)
    selection = trim.select_code(trim.read_counts(path))
    assert (selection.code, selection.covered) == (5, False)
    assert selection.margin_mhz == pytest.approx(-6.25, abs=0.01)

    result = run_tool(path)
    assert result.returncode == trim.EXIT_NOT_COVERED
    assert "selected code 5" in result.stdout
    assert "margin -6.250 MHz" in result.stdout
    assert "not covered" in result.stdout


def test_short_gate_option(tmp_path):
    path = tmp_path / "counts.csv"
    path.write_text("code,vtune,count,alive\n8,0.2,238,1\n8,1.6,256,1\n")
    result = run_tool(path, "--gate-cycles", 16)
    assert result.returncode == trim.EXIT_COVERED, result.stderr
    assert "2380.000 to 2560.000 MHz" in result.stdout


# Refused counts

@pytest.mark.parametrize("row, message", [
    ("4,1.6,15920,0", "dead"),
    ("4,1.6,0,1", "dead"),
    ("4,1.6,20481,1", "above"),
])
def test_void_count_is_refused(tmp_path, row, message):
    path = write_counts(tmp_path / "counts.csv", COVERED)
    path.write_text(path.read_text() + row + "\n")
    with pytest.raises(trim.TrimError, match=message):
        trim.read_counts(path)
    result = run_tool(path)
    assert result.returncode == trim.EXIT_ERROR
    assert message in result.stderr
    assert "selected" not in result.stdout


@pytest.mark.parametrize("scale, message", [(2, "above"), (0.5, "below")], ids=["doubled", "halved"])
def test_scaled_counts_are_refused(tmp_path, scale, message):
    cases = [(code, int(low * scale), int(high * scale)) for code, low, high, *_ in COVERED]
    path = write_counts(tmp_path / "counts.csv", cases)
    with pytest.raises(trim.TrimError, match=message):
        trim.read_counts(path)
    assert run_tool(path).returncode == trim.EXIT_ERROR


@pytest.mark.parametrize("reverse", [False, True], ids=["in order", "reversed"])
def test_swapped_tuning_ends_are_refused(tmp_path, reverse):
    path = write_counts(tmp_path / "counts.csv", COVERED, reverse, swap_ends=True)
    with pytest.raises(trim.TrimError, match="swapped"):
        trim.read_counts(path)
    result = run_tool(path)
    assert result.returncode == trim.EXIT_ERROR
    assert "swapped" in result.stderr


def test_count_at_the_proven_rate_is_accepted(tmp_path):
    path = tmp_path / "counts.csv"
    path.write_text("code,vtune,count,alive\n0,0.2,17000,1\n0,1.6,20480,1\n")
    assert max(trim.read_counts(path)[0]) == pytest.approx(3200.0, abs=1e-9)
    assert run_tool(path, "--max-core-mhz", 1400).returncode == trim.EXIT_ERROR


def test_count_of_the_fastest_code_is_accepted(tmp_path):
    # code 0 at 1.6 V tuning reads 19021 counts at tt, a 1486 MHz core
    path = tmp_path / "counts.csv"
    path.write_text("code,vtune,count,alive\n0,0.2,17300,1\n0,1.6,19021,1\n")
    assert max(trim.read_counts(path)[0]) == pytest.approx(2972.03125, abs=1e-9)
    result = run_tool(path)
    assert result.returncode == trim.EXIT_NOT_COVERED, result.stderr
    assert "2972.031 MHz at 1.6 V" in result.stdout


@pytest.mark.parametrize("text, message", [
    ("code,vtune,count\n3,0.2,15300\n", "no column alive"),
    ("code,vtune,count,alive\n3,0.2,15300,1\n", "lacks a count"),
    ("code,vtune,count,alive\n3,0.2,lots,1\n3,1.6,15950,1\n", "cannot read"),
    ("code,vtune,count,alive\n3,0.2,15300,1\n3,0.2,15310,1\n3,1.6,15950,1\n", "second count"),
    ("code,vtune,count,alive\n16,0.2,15300,1\n16,1.6,15950,1\n", "bad row"),
    ("code,vtune,count,alive\n3,0.2,15300,1,7\n3,1.6,15950,1\n", "bad row"),
    ("code,vtune,count,alive\n", "no counts"),
])
def test_bad_file_is_refused(tmp_path, text, message):
    path = tmp_path / "counts.csv"
    path.write_text(text)
    with pytest.raises(trim.TrimError, match=message):
        trim.read_counts(path)


def test_missing_file_is_refused(tmp_path):
    result = run_tool(tmp_path / "absent.csv")
    assert result.returncode == trim.EXIT_ERROR
    assert "cannot read" in result.stderr
