#!/usr/bin/env python3
"""Count logic through the stock OpenROAD flow."""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "run.sh"
DESIGN = Path("sky130hd") / "honquad_count" / "base"
CORNERS = ("slow", "fast")
CLOCK_GROUPS = ("div8", "clk_ref")


class BenchError(Exception):
    """A flow run or a report that failed."""


def read(path):
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    return path.read_text()


def corner_slacks(text):
    """{(corner, 'max' or 'min'): worst slack over the path groups} from the flow's corner report."""
    slacks = {}
    setup_lines = None
    key = None
    for line in text.splitlines():
        line = line.strip()
        if line == "check_setup":
            if setup_lines is not None:
                raise BenchError("the corner report holds check_setup twice")
            setup_lines, key = [], None
            continue
        heading = re.fullmatch(r"corner (\w+) (max|min)", line)
        if heading:
            key = (heading.group(1), heading.group(2))
            if key in slacks:
                raise BenchError(f"corner {key[0]} {key[1]} is reported twice")
            slacks[key] = {}
            continue

        # Anything that check_setup prints is a warning or one of its pins
        if key is None and setup_lines is not None:
            if line:
                setup_lines.append(line)
            continue
        if not line or (line.startswith("Group") and line.endswith("Slack")) or set(line) == {"-"}:
            continue

        # Group names can hold spaces ("path delay")
        row = re.fullmatch(r"(\S.*?)\s+(-?\d+(?:\.\d+)?)", line)
        if key is None or row is None:
            raise BenchError(f"cannot read the corner report line '{line}'")
        if row.group(1) in slacks[key]:
            raise BenchError(f"group {row.group(1)} is reported twice at {key[0]} {key[1]}")
        slacks[key][row.group(1)] = float(row.group(2))

    if setup_lines is None:
        raise BenchError("the corner report has no check_setup section")
    if setup_lines:
        raise BenchError(f"check_setup warns: {'; '.join(setup_lines[:6])}")

    worst = {}
    for corner in CORNERS:
        for delay in ("max", "min"):
            groups = slacks.get((corner, delay))
            if not groups:
                raise BenchError(f"the corner report has no {delay} paths at {corner}")
            missing = [group for group in CLOCK_GROUPS if group not in groups]
            if missing:
                raise BenchError(f"the corner report has no {' or '.join(missing)} group among the {delay} paths at "
                                 f"{corner}")
            worst[(corner, delay)] = min(groups.values())
    return worst


def route_violations(reports, logs):
    """Violations of the detailed router, its antenna check and the KLayout DRC deck."""
    drc_report = read(reports / "5_route_drc.rpt")
    listed = len(re.findall(r"^\s*violation type:", drc_report, re.MULTILINE))
    try:
        metrics = json.loads(read(logs / "5_2_route.json"))
        errors = int(metrics["detailedroute__route__drc_errors"])
        antenna_nets = int(metrics["detailedroute__antenna__violating__nets"])
    except (ValueError, KeyError, TypeError) as error:
        raise BenchError(f"cannot read the router's metrics ({error})") from error
    if listed != errors:
        raise BenchError(f"the DRC report lists {listed} violations and the metrics {errors}")
    print(f"detailed route: {errors} DRC violations, {antenna_nets} nets with antenna violations")

    # The kit's KLayout deck on the final GDS
    database = read(reports / "6_drc.lyrdb")
    if "<report-database>" not in database or "</report-database>" not in database:
        raise BenchError("the KLayout DRC database is not complete")
    klayout = len(re.findall(r"<item>", database))
    print(f"KLayout DRC on the final GDS: {klayout} violations")
    return errors + antenna_nets + klayout


def main():
    work = Path(os.environ["SIGNOFF_DIR"]) / "flow" if "SIGNOFF_DIR" in os.environ else ROOT / "build" / "flow"
    environment = dict(os.environ, NUM_CORES=os.environ.get("NUM_CORES", "2"))
    if "FLOW_HOME" not in environment:
        raise BenchError("FLOW_HOME is not set")

    # Run the flow
    log = work.parent / "flow.log"
    print(f"running {SCRIPT.relative_to(ROOT)} {work}, log in {log}", flush=True)
    with open(log, "w") as stream:
        result = subprocess.run(["sh", str(SCRIPT), str(work)], stdout=stream, stderr=subprocess.STDOUT,
                                env=environment)
    if result.returncode != 0:
        sys.stdout.write("".join(read(log).splitlines(keepends=True)[-40:]))
        raise BenchError(f"the flow exited with {result.returncode}")

    # Read its reports
    reports, logs = work / "reports" / DESIGN, work / "logs" / DESIGN
    slacks = corner_slacks(read(reports / "6_corner_slack.rpt"))
    print("corner report: check_setup clean, div8 and clk_ref groups at both corners")
    violations = route_violations(reports, logs)
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {slacks[(corner, 'max')]:.3f}")
        print(f"hold_slack_{corner}_ns = {slacks[(corner, 'min')]:.3f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)
