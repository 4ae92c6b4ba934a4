"""Band trim from test-mode counts."""

import argparse
import csv
import sys
from dataclasses import dataclass

BAND_LOW_MHZ = 2400.0
BAND_HIGH_MHZ = 2483.5
VTUNE_LOW = 0.2
VTUNE_HIGH = 1.6
PRESCALE = 8
GATE_CYCLES = 1024
REFERENCE_MHZ = 10.0
# The prescaler divides correctly at 1.6 GHz at every corner (row prescaler_division_highest)
MAX_CORE_MHZ = 1600.0
# The core never runs below about 1.0 GHz (code 15 at 0.2 V, slow), so a lower count was halved or cut short
MIN_CORE_MHZ = 900.0
COLUMNS = ("code", "vtune", "count", "alive")

EXIT_COVERED = 0
EXIT_ERROR = 1
EXIT_NOT_COVERED = 3


class TrimError(Exception):
    """Counts that the trim must not use."""


@dataclass
class Selection:
    """The chosen band code and its coverage of the band."""

    code: int
    margin_mhz: float
    low_mhz: float
    high_mhz: float

    @property
    def covered(self):
        return self.margin_mhz >= 0


def margin(first_mhz, second_mhz):
    """Margin in MHz by which the range between two output frequencies spans the band, negative when it does not."""
    low, high = min(first_mhz, second_mhz), max(first_mhz, second_mhz)
    return min(high - BAND_HIGH_MHZ, BAND_LOW_MHZ - low)


def select_code(ranges_mhz):
    """Code whose output range spans the band with the largest margin, from {code: (f at 0.2 V, f at 1.6 V)} in MHz."""
    if not ranges_mhz:
        raise TrimError("no codes to choose from")
    best = None
    for code in sorted(ranges_mhz):
        first, second = ranges_mhz[code]
        candidate = Selection(code, margin(first, second), min(first, second), max(first, second))
        if best is None or candidate.margin_mhz > best.margin_mhz:
            best = candidate
    return best


def output_mhz(count, gate_cycles=GATE_CYCLES, reference_mhz=REFERENCE_MHZ):
    """Output frequency in MHz from a count of prescaled I-core edges over the gate."""
    return 2 * PRESCALE * count * reference_mhz / gate_cycles


def read_counts(path, gate_cycles=GATE_CYCLES, reference_mhz=REFERENCE_MHZ, max_core_mhz=MAX_CORE_MHZ):
    """Output frequency ranges {code: (f at 0.2 V, f at 1.6 V)} in MHz from a CSV of counts."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle, skipinitialspace=True))
    except OSError as error:
        raise TrimError(f"{path}: cannot read ({error.strerror})") from error
    except csv.Error as error:
        raise TrimError(f"{path}: {error}") from error
    if not rows:
        raise TrimError(f"{path}: no counts")
    missing = [column for column in COLUMNS if column not in rows[0]]
    if missing:
        raise TrimError(f"{path}: no column {', '.join(missing)}")

    frequencies = {}
    for line, row in enumerate(rows, start=2):
        # Parse the row
        try:
            code = int(row["code"])
            vtune = float(row["vtune"])
            count = int(row["count"])
            alive = int(row["alive"])
        except (TypeError, ValueError) as error:
            raise TrimError(f"{path}, line {line}: cannot read {row} ({error})") from error
        if not 0 <= code <= 15 or count < 0 or alive not in (0, 1) or None in row:
            raise TrimError(f"{path}, line {line}: bad row {row}")

        # Refuse counts that the divider cannot vouch for
        if alive == 0 or count == 0:
            raise TrimError(f"{path}, line {line}: div8 was dead at code {code}, {vtune} V, so its count is void")
        core_mhz = output_mhz(count, gate_cycles, reference_mhz) / 2
        if core_mhz > max_core_mhz:
            raise TrimError(
                f"{path}, line {line}: code {code} at {vtune} V counts a {core_mhz:.1f} MHz core,"
                f" above the {max_core_mhz:.1f} MHz that the divider was shown to handle"
            )
        if core_mhz < MIN_CORE_MHZ:
            raise TrimError(
                f"{path}, line {line}: code {code} at {vtune} V counts a {core_mhz:.1f} MHz core,"
                f" below the {MIN_CORE_MHZ:.1f} MHz that the core can run at"
            )

        key = (code, round(vtune, 6))
        if key in frequencies:
            raise TrimError(f"{path}, line {line}: a second count for code {code} at {vtune} V")
        frequencies[key] = output_mhz(count, gate_cycles, reference_mhz)

    # Pair the two tuning ends of each code
    ranges = {}
    for code in sorted({code for code, _ in frequencies}):
        ends = [frequencies.get((code, vtune)) for vtune in (VTUNE_LOW, VTUNE_HIGH)]
        if None in ends:
            raise TrimError(f"{path}: code {code} lacks a count at {VTUNE_LOW} V or {VTUNE_HIGH} V")

        # Refuse a falling curve, since the frequency rises with vtune at every code and corner
        if ends[1] <= ends[0]:
            raise TrimError(
                f"{path}: code {code} reads {ends[0]:.3f} MHz at {VTUNE_LOW} V and {ends[1]:.3f} MHz at {VTUNE_HIGH} V,"
                " so its tuning ends are swapped"
            )
        ranges[code] = tuple(ends)
    return ranges


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m honquad.trim",
        description="Choose the band code from test-mode counts (CSV columns: code, vtune, count, alive).",
        epilog=f"Exit status: {EXIT_COVERED} when the band is covered, {EXIT_NOT_COVERED} when the best code"
        f" does not cover it, {EXIT_ERROR} when the counts are refused.",
    )
    parser.add_argument("file", help="CSV file of counts")
    parser.add_argument("--gate-cycles", type=int, default=GATE_CYCLES, help="gate length in reference cycles (default: %(default)s)")
    parser.add_argument("--reference-mhz", type=float, default=REFERENCE_MHZ, help="reference frequency (default: %(default)s)")
    parser.add_argument(
        "--max-core-mhz", type=float, default=MAX_CORE_MHZ, help="highest core frequency that the divider was shown to handle (default: %(default)s)"
    )
    arguments = parser.parse_args(argv)
    if arguments.gate_cycles < 1 or arguments.reference_mhz <= 0:
        parser.error("the gate length and the reference frequency must be positive")

    # Read and convert the counts
    try:
        ranges = read_counts(arguments.file, arguments.gate_cycles, arguments.reference_mhz, arguments.max_core_mhz)
    except TrimError as error:
        print(f"trim: error: {error}", file=sys.stderr)
        return EXIT_ERROR

    # Report every code, then the choice
    for code, (first, second) in ranges.items():
        print(
            f"code {code:2d}: {first:9.3f} MHz at {VTUNE_LOW} V, {second:9.3f} MHz at {VTUNE_HIGH} V,"
            f" margin {margin(first, second):8.3f} MHz"
        )
    selection = select_code(ranges)
    print(
        f"selected code {selection.code}, {selection.low_mhz:.3f} to {selection.high_mhz:.3f} MHz,"
        f" margin {selection.margin_mhz:.3f} MHz"
    )
    if not selection.covered:
        print(f"trim: band {BAND_LOW_MHZ} to {BAND_HIGH_MHZ} MHz is not covered by any code", file=sys.stderr)
        print("band not covered")
        return EXIT_NOT_COVERED
    print("band covered")
    return EXIT_COVERED


if __name__ == "__main__":
    sys.exit(main())
