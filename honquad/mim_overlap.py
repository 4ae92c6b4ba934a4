"""MIM overlap in an extracted netlist."""

import math
import re
from collections import defaultdict
from pathlib import Path

MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"
# Magic's sky130 met4-over-met3 area capacitance, which it counts inside every MIM on top of the device
OVERLAP_F_PER_UM2 = 84e-18

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([afpnum]?)f?$", re.IGNORECASE)


class OverlapError(Exception):
    """A netlist that cannot be read, or an overlap that its coupling cannot hold."""


def value(text):
    """A SPICE number with an optional scale suffix (1.5e-15, 1.5f, 1.5fF)."""
    match = NUMBER.match(text)
    if not match:
        raise OverlapError(f"cannot read the number {text!r}")
    return float(match[1]) * SCALE[match[2].lower()]


def cell_span(lines, cell):
    """Indices of the .subckt and .ends lines of one cell."""
    starts = [index for index, line in enumerate(lines)
              if re.match(rf"\s*\.subckt\s+{re.escape(cell)}(\s|$)", line, re.IGNORECASE)]
    if len(starts) != 1:
        raise OverlapError(f"the netlist holds {len(starts)} definitions of {cell}, not one")
    for index in range(starts[0] + 1, len(lines)):
        if re.match(r"\s*\.subckt\s", lines[index], re.IGNORECASE):
            raise OverlapError(f"{cell} holds a nested .subckt at line {index + 1}")
        if re.match(r"\s*\.ends\b", lines[index], re.IGNORECASE):
            return starts[0], index
    raise OverlapError(f"{cell} has no .ends")


def mim_area(fields, number):
    """Plate area in um^2 of one MIM instance line, split into fields."""
    parameters = {}
    for field in fields[4:]:
        name, equals, text = field.partition("=")
        try:
            parameters[name.lower()] = float(text)
        except ValueError:
            equals = ""
        if not equals:
            raise OverlapError(f"line {number}: cannot read the MIM parameter {field!r} (w and l are plain um)")
    if "w" not in parameters or "l" not in parameters:
        raise OverlapError(f"line {number}: the MIM lacks w or l")
    unknown = set(parameters) - {"w", "l", "m", "mf"}
    if unknown:
        raise OverlapError(f"line {number}: the MIM has parameters {', '.join(sorted(unknown))}, which are not handled")
    area = parameters["w"] * parameters["l"] * parameters.get("m", 1) * parameters.get("mf", 1)
    if not math.isfinite(area) or area <= 0:
        raise OverlapError(f"line {number}: the MIM has no area")
    return area


def remove_overlap(text, cell, per_um2=OVERLAP_F_PER_UM2):
    """The netlist with the overlap of every MIM in cell taken from the coupling between its plate nets.

    Returns the edited text and {(net, net): farads removed}. Only the named cell is edited, so schematic cells in the
    same file keep their MIMs and have no coupling to take from.
    """
    lines = text.splitlines()
    start, end = cell_span(lines, cell)

    # Collect the MIM areas and the coupling capacitors of each net pair
    areas = defaultdict(float)
    couplings = defaultdict(list)
    for index in range(start + 1, end):
        fields = lines[index].lower().split()
        number = index + 1
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].startswith("+"):
            raise OverlapError(f"line {number}: continuation lines are not handled")
        if fields[0][0] in "xX" and MIM_MODEL in fields:
            if len(fields) < 4 or fields[3] != MIM_MODEL:
                raise OverlapError(f"line {number}: cannot read the MIM instance {lines[index].strip()!r}")
            areas[frozenset(fields[1:3])] += mim_area(fields, number)
        elif fields[0][0] in "cC":
            if len(fields) != 4:
                raise OverlapError(f"line {number}: cannot read the capacitor {lines[index].strip()!r}")
            couplings[frozenset(fields[1:3])].append((index, value(fields[3])))
    if not areas:
        raise OverlapError(f"{cell} holds no {MIM_MODEL}")

    # Take the overlap from the first capacitor of each pair and drop the others into it
    removed = {}
    for pair, area in areas.items():
        names = tuple(sorted(pair))
        if len(pair) != 2:
            raise OverlapError(f"a MIM of {cell} has both plates on {names[0]}")
        overlap = area * per_um2
        if not couplings.get(pair):
            raise OverlapError(f"{cell} has no coupling capacitance between {names[0]} and {names[1]}, where its MIMs"
                               f" should carry {overlap * 1e15:.3f} fF of overlap")
        total = sum(farads for _, farads in couplings[pair])
        if total < overlap:
            raise OverlapError(f"the coupling between {names[0]} and {names[1]} in {cell} is {total * 1e15:.3f} fF,"
                               f" less than the {overlap * 1e15:.3f} fF of overlap of its MIMs")
        first, *others = [index for index, _ in couplings[pair]]
        fields = lines[first].split()
        lines[first] = " ".join(fields[:3] + [f"{total - overlap:.6g}"])
        for index in others:
            lines[index] = "* merged into " + fields[0] + ": " + lines[index].strip()
        removed[names] = overlap
    return "\n".join(lines) + "\n", removed


def write_without_overlap(source, target, cell):
    """Write the netlist at source without its MIM overlap to target, and return {(net, net): farads removed}."""
    try:
        text = Path(source).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise OverlapError(f"cannot read {source} ({error})") from error
    try:
        edited, removed = remove_overlap(text, cell)
    except OverlapError as error:
        raise OverlapError(f"{source}: {error}") from error
    Path(target).write_text(edited)
    return removed
