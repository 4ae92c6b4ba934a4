#!/usr/bin/env python3
"""Corner-crossing record from the runs of make crossings."""

import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = Path("crossings/honquad_crossings.toml")

# Figures shown for each bench, in this order
FIGURES = {
    "lo": ("code", "fout_ghz", "amplitude_mv", "fund_rejection_db", "quadrature_error_deg", "rotation",
           "core_amp_i_mv", "core_amp_q_mv", "power_mw", "stack_rise_pct"),
    "startup": ("t90_ns", "final_mv", "rotation"),
    "prescaler": ("ratio", "idd_on_ua"),
    "trim": ("coverage_margin_mhz", "trim_code", "held_margin_mhz", "held_code"),
}

SUMMARY = re.compile(r"^(?P<bench>\w+) (?P<where>[^:]+): (?P<body>.*)$")
ROW = re.compile(r"^row (?P<name>\w+), (?P<status>[^:]+): (?P<detail>.*)$")
FIGURE = re.compile(r"^(?P<name>\w+)=(?P<value>\S+)$")
NOTE = "Not a sign-off."


class RecordError(Exception):
    """A run folder that cannot be read."""


def load(path, seen=()):
    """Corners and spec rows of a configuration and every file it includes."""
    if path in seen:
        raise RecordError(f"{path} includes itself")
    try:
        data = tomllib.loads((ROOT / path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RecordError(f"cannot read {path} ({error})") from error
    corners, rows = list(data.get("corner", [])), list(data.get("spec", []))
    includes = data.get("include", [])
    for included in [includes] if isinstance(includes, str) else includes:
        more_corners, more_rows = load(Path(included), seen + (path,))
        corners += more_corners
        rows += more_rows
    return corners, rows


def read_run(folder, bench):
    """Command, exit status, figures, rows and error of one run of a bench."""
    run = {"command": None, "status": None, "figures": {}, "where": "", "netlists": "", "rows": [], "error": None}
    try:
        run["command"] = (folder / "command").read_text().strip()
        run["status"] = int((folder / "status").read_text().strip())
        lines = (folder / "sim.log").read_text(errors="replace").splitlines()
    except (OSError, ValueError) as error:
        raise RecordError(f"{folder} holds no complete run ({error})") from error

    for line in lines:
        if line.startswith(NOTE):
            run["netlists"] = line[len(NOTE):].split(";")[0].strip()
            continue
        row = ROW.match(line)
        if row:
            run["rows"].append((row["name"], row["status"].strip(), row["detail"].strip()))
            continue
        summary = SUMMARY.match(line)
        if summary and summary["bench"] == bench and not run["figures"] and run["error"] is None:
            pairs = [FIGURE.match(item.strip()) for item in summary["body"].split(", ")]
            if pairs and all(pairs):
                run["figures"] = {pair["name"]: pair["value"] for pair in pairs}
                run["where"] = summary["where"].strip()
            else:
                run["error"] = summary["body"].strip()
    if not run["figures"] and run["error"] is None:
        run["error"] = f"no figures in sim.log (signoff sim exit status {run['status']})"
    return run


def table(header, rows, widths):
    """An RST list-table."""
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for cells in [header] + rows:
        for index, cell in enumerate(cells):
            lines.append(("   * - " if index == 0 else "     - ") + (cell or " "))
    return lines + [""]


def main(argv):
    if len(argv) < 4:
        print("usage: crossings_table.py RUN_FOLDER OUTPUT.rst CORNER/BENCH...", file=sys.stderr)
        return 1
    out, target, expected = Path(argv[1]), Path(argv[2]), argv[3:]

    # Read the configuration
    try:
        corners, rows = load(CONFIG)
    except RecordError as error:
        print(f"crossings_table: error: {error}", file=sys.stderr)
        return 1
    corners = {corner["name"]: corner for corner in corners}

    # Read the commit that the runs used
    try:
        commit = (out / "commit").read_text().strip()
        changes = (out / "changes").read_text().split("\n")
        changes = [line[3:].strip() for line in changes if line.strip()]
    except OSError:
        commit, changes = None, []
    try:
        moved = [line.strip() for line in (out / "moved").read_text().splitlines() if line.strip()]
    except OSError:
        moved = None
    row_corners = {row["name"]: row.get("corners") for row in rows}
    stretch = {row["name"] for row in rows if row.get("stretch")}

    # Read every expected run, and count what is missing or void
    runs, problems, missing = {}, [], []
    for name in expected:
        corner, _, label = name.partition("/")
        bench = label.removesuffix("_low_drive")
        if corner not in corners or not bench:
            print(f"crossings_table: error: {name} names no crossing corner of {CONFIG}", file=sys.stderr)
            return 1
        print(f"reading {out / name}")
        try:
            runs[name] = read_run(out / name, bench)
        except RecordError as error:
            runs[name] = {"command": None, "status": None, "figures": {}, "where": "", "netlists": "", "rows": [],
                          "error": str(error)}
            missing.append(name)
        run = runs[name]
        if run["error"]:
            problems.append(f"At {corner}, bench {bench} gave no figures: {run['error']}.")
        for row, status, detail in run["rows"]:
            if status.startswith("met"):
                continue
            binding = row_corners.get(row)
            note = ""
            if row in stretch:
                note = " This is a stretch row."
            elif binding:
                note = f" The specification sets this row at {', '.join(binding)} only."
            problems.append(f"At {corner}, bench {bench} did not meet row {row} ({status}: {detail}).{note}")

    # Write the record
    used = [name for name in corners if any(run.partition("/")[0] == name for run in expected)]
    lines = [
        "Corner crossings",
        "================",
        "",
        "Generated by benches/crossings_table.py from the runs of ``make crossings`` in "
        f"{out}. Do not edit it by hand.",
        "",
        "Each block's shortest bench runs once, on the schematic and without mismatch samples, at corners that the"
        " specification's ranges of process, supply and temperature allow but that CI does not run. The corners are"
        f" defined in {CONFIG}, which includes the sign-off configuration, so every row of the specification is"
        " judged there as well. A row that the specification sets at fewer corners is judged for information.",
        "",
        "The Netlists column repeats signoff's note of the blocks that were simulated from their schematic. A block"
        " that it does not name, such as the drawn core, was simulated from its extracted layout. A prescaler run"
        " with ain in its condition is driven at the smallest core amplitude that lo measured at the crossings, in"
        " place of the bench's own drive.",
        "",
        "Corners",
        "-------",
        "",
    ]
    lines += table(
        ["Corner", "Process", "Supply (V)", "Temperature (C)", "Resistors", "Capacitors"],
        [[name, corners[name]["process"], f"{corners[name]['vdd']:g}", f"{corners[name]['temp']:g}",
          corners[name].get("res", "typical"), corners[name].get("cap", "typical")] for name in used],
        [20, 12, 12, 14, 12, 12],
    )
    lines += ["Results", "-------", ""]
    result_rows = []
    for name in expected:
        corner, _, label = name.partition("/")
        bench = label.removesuffix("_low_drive")
        run = runs[name]
        if run["error"]:
            figures = f"no figures: {run['error']}"
        else:
            shown = [figure for figure in FIGURES.get(bench, ()) if figure in run["figures"]]
            shown = shown or sorted(run["figures"])
            figures = ", ".join(f"{figure} = {run['figures'][figure]}" for figure in shown)
            condition = run["where"].split(" ", 1)[1:]
            if condition:
                figures = f"at {condition[0]}: {figures}"
        if run["status"]:
            figures += f" (signoff sim exit status {run['status']})"
        judged = "; ".join(f"{row} {status}" for row, status, _ in run["rows"]) or "no row judged"
        result_rows.append([corner, bench, figures, judged, run["netlists"]])
    lines += table(["Corner", "Bench", "Figures", "Rows", "Netlists"], result_rows, [12, 9, 40, 25, 14])

    lines += ["Misses", "------", ""]
    if problems:
        lines += ["The following runs did not work or missed a row at a crossing.", ""]
        lines += [f"- {problem}" for problem in problems] + [""]
    else:
        lines += ["Every run gave its figures, and every row judged at the crossings was met.", ""]

    lines += ["Commands", "--------", "", "Each result above was made by one command, run from the project's root"]
    lines[-1] += f" on the cells of commit {commit}." if commit else ", on a commit that was not recorded."
    if changes:
        lines[-1] += " These files differed from that commit when the runs started: " + ", ".join(changes) + "."
    if moved is None:
        lines[-1] += " Whether the sources moved while the runs went on was not recorded."
    elif moved:
        lines[-1] += (" These sources moved while the runs went on, so runs made at different times may have used"
                      " different versions of them: " + ", ".join(moved) + ".")
    lines.append("")
    for name in expected:
        command = runs[name]["command"] or "(no command recorded)"
        lines += [f"- {name.replace('/', ', ')}: ``{command}``"]
    lines.append("")

    target.write_text("\n".join(lines))
    print(f"wrote {target}: {len(expected)} runs, {len(problems)} misses")
    if missing:
        print(f"crossings_table: error: no complete run for {', '.join(missing)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
