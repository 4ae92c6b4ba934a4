#!/usr/bin/env python3
"""Corner-crossing record from the runs of make crossings."""

import csv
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
    "trim": ("coverage_margin_mhz", "trim_code", "held_margin_mhz", "held_code", "mim_overlap_removed_pf"),
    "gate_bias": ("mirror_vds_min", "tail_vds", "vbias", "vtail", "vgsw", "vvar", "stack_i_ma", "stack_q_ma"),
    "supply_step": ("peak_deviation_mhz", "pushing_mhz_per_v", "step_mv", "fout_ghz"),
}

# Rows that every run of a bench must judge, by the run's label
REQUIRED_ROWS = {
    "gate_bias": ("tail_headroom", "mirror_headroom"),
    "supply_step": ("supply_step_deviation",),
    "trim_no_overlap": ("band_coverage", "held_coverage"),
}
# Figures that a run must print besides those of its rows; the overlap figure shows that the netlist was edited
REQUIRED_FIGURES = {"trim_no_overlap": ("mim_overlap_removed_pf",)}
SUFFIXES = ("_low_drive", "_no_overlap")
NO_OVERLAP_TITLE = "Trim without the MIM overlap"

SUMMARY = re.compile(r"^(?P<bench>\w+) (?P<where>[^:]+): (?P<body>.*)$")
ROW = re.compile(r"^row (?P<name>\w+), (?P<status>[^:]+): (?P<detail>.*)$")
FIGURE = re.compile(r"^(?P<name>\w+)=(?P<value>\S+)$")
# signoff shortens a long summary line, so a figure beyond it is read from the run's values.csv through its row
SHORTENED = re.compile(r" and \d+ more$")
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
    run["row_values"] = read_values(folder / "out" / "spec" / "values.csv")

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
            pairs = [FIGURE.match(item.strip()) for item in SHORTENED.sub("", summary["body"]).split(", ")]
            if pairs and all(pairs):
                run["figures"] = {pair["name"]: pair["value"] for pair in pairs}
                run["where"] = summary["where"].strip()
            else:
                run["error"] = summary["body"].strip()
    if not run["figures"] and run["error"] is None:
        run["error"] = f"no figures in sim.log (signoff sim exit status {run['status']})"
    return run


def read_values(path):
    """{row: [value, ...]} from the values.csv that signoff sim leaves, or {} where there is none."""
    try:
        with open(path, newline="") as handle:
            records = list(csv.DictReader(handle))
    except FileNotFoundError:
        return {}
    except (OSError, csv.Error) as error:
        raise RecordError(f"cannot read {path} ({error})") from error
    values = {}
    for record in records:
        row, value = record.get("row"), record.get("value")
        if not row or not value or None in record:
            raise RecordError(f"{path}: cannot read the line {record}")
        values.setdefault(row, []).append(value)
    return values


def table(header, rows, widths):
    """An RST list-table."""
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for cells in [header] + rows:
        for index, cell in enumerate(cells):
            lines.append(("   * - " if index == 0 else "     - ") + (cell or " "))
    return lines + [""]


def bench_of(label):
    """The bench that a run label names, without its variant suffix."""
    for suffix in SUFFIXES:
        if label.endswith(suffix):
            return label[:-len(suffix)]
    return label


def read_runs(out, expected, corners, rows):
    """Runs by name, the problems found in them, and the names with no complete run."""
    row_corners = {row["name"]: row.get("corners") for row in rows}
    row_figures = {row["name"]: row["figure"] for row in rows}
    stretch = {row["name"] for row in rows if row.get("stretch")}
    runs, problems, missing = {}, [], []
    for name in expected:
        corner, _, label = name.partition("/")
        bench = bench_of(label)
        if corner not in corners or not bench:
            raise RecordError(f"{name} names no crossing corner of {CONFIG}")
        print(f"reading {out / name}")
        try:
            runs[name] = read_run(out / name, bench)
        except RecordError as error:
            runs[name] = {"command": None, "status": None, "figures": {}, "where": "", "netlists": "", "rows": [],
                          "row_values": {}, "error": str(error)}
            missing.append(name)
        run = runs[name]
        run["absent"] = []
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

        # Require the rows and figures of this kind of run
        wanted = list(REQUIRED_FIGURES.get(label, ()))
        for row in REQUIRED_ROWS.get(label, ()):
            if row not in row_figures:
                raise RecordError(f"row {row}, which every {label} run must judge, is not in {CONFIG}")
            figure = row_figures[row].partition(".")[2]
            wanted.append(figure)
            values = run["row_values"].get(row, [])
            if not run["error"] and figure not in run["figures"] and len(values) == 1:
                run["figures"][figure] = values[0]
            if not run["error"] and row not in [judged for judged, _, _ in run["rows"]]:
                problems.append(f"At {corner}, bench {bench} did not judge row {row}.")
        if not run["error"]:
            run["absent"] = [figure for figure in dict.fromkeys(wanted) if figure not in run["figures"]]
            for figure in run["absent"]:
                problems.append(f"At {corner}, bench {bench} printed no {figure}.")
    return runs, problems, missing


def figures_cell(bench, run):
    """The figures of one run as shown in a table, with the required ones that it lacks."""
    if run["error"]:
        figures = f"no figures: {run['error']}"
    else:
        shown = [figure for figure in FIGURES.get(bench, ()) if figure in run["figures"]]
        shown = shown or sorted(run["figures"])
        figures = ", ".join(f"{figure} = {run['figures'][figure]}" for figure in shown)
        figures = ", ".join([f"{figure} missing" for figure in run["absent"]] + ([figures] if figures else []))
        condition = run["where"].split(" ", 1)[1:]
        if condition:
            figures = f"at {condition[0]}: {figures}"
    if run["status"]:
        figures += f" (signoff sim exit status {run['status']})"
    return figures


def read_commit(out):
    """Commit of the runs, the files that differed from it at the start, and those that moved during the runs."""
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
    return commit, changes, moved


def misses(problems, none_text):
    """The list of problems, or a sentence saying that there were none."""
    if not problems:
        return [none_text, ""]
    return ["The following runs did not work or missed a row at a crossing.", ""] + [f"- {problem}" for problem in problems] + [""]


def commands(out, expected, runs):
    """Paragraph on the commit and the command of each run."""
    commit, changes, moved = read_commit(out)
    lines = ["Each result above was made by one command, run from the project's root"]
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
    return lines + [""]


def split_record(target):
    """The crossings part of an existing record and its section on the trim without the MIM overlap."""
    try:
        text = target.read_text()
    except FileNotFoundError:
        return "", ""
    except OSError as error:
        raise RecordError(f"cannot read {target} ({error})") from error
    heading = f"\n{NO_OVERLAP_TITLE}\n{'-' * len(NO_OVERLAP_TITLE)}\n"
    if heading not in text:
        return text, ""
    index = text.index(heading)
    return text[:index + 1], text[index + 1:]


def crossings_record(out, expected, corners, runs, problems):
    """Lines of the record of make crossings."""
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
        "The gate bias and the supply step run at 1.62 V at every process at -40 and 85 C, because the vbias mirror"
        " has the least headroom at the lowest supply. The ss process at -40 C is the sign-off's slow corner, which"
        " is run again here so that the record is complete. A gate-bias or supply-step run that prints no figure"
        " for one of its rows shows that figure as missing and is listed under the misses.",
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
        bench = bench_of(label)
        run = runs[name]
        judged = "; ".join(f"{row} {status}" for row, status, _ in run["rows"]) or "no row judged"
        result_rows.append([corner, bench, figures_cell(bench, run), judged, run["netlists"]])
    lines += table(["Corner", "Bench", "Figures", "Rows", "Netlists"], result_rows, [12, 9, 40, 25, 14])
    lines += ["Misses", "------", ""]
    lines += misses(problems, "Every run gave its figures, and every row judged at the crossings was met.")
    lines += ["Commands", "--------", ""] + commands(out, expected, runs)
    return lines


def no_overlap_record(out, expected, runs, problems):
    """Lines of the section on the trim without Magic's MIM overlap."""
    lines = [
        NO_OVERLAP_TITLE,
        "-" * len(NO_OVERLAP_TITLE),
        "",
        "Generated by benches/crossings_table.py from the runs of ``make trim-no-overlap`` in"
        f" {out}. Do not edit it by hand.",
        "",
        "Magic's sky130 extraction counts met4 over met3 inside every MIM on top of the MIM device, although the capm"
        " plate between them is tied to met4. In these runs the trim bench takes that overlap out of the extracted"
        " netlist of the drawn core before it simulates (bench parameter mim_overlap=0). Each MIM's area times 84 aF/um^2"
        " comes off the extracted coupling between its two plate nets."
        " Rows band_coverage and held_coverage are judged as at any corner, so the band must be covered here too.",
        "",
    ]
    result_rows = []
    for name in expected:
        corner = name.partition("/")[0]
        run = runs[name]
        figures = run["figures"] if not run["error"] else {}
        shown = [figures.get(figure, "missing") if not run["error"] else "no run" for figure in
                 ("mim_overlap_removed_pf", "trim_code", "coverage_margin_mhz", "held_code", "held_margin_mhz")]
        judged = "; ".join(f"{row} {status}" for row, status, _ in run["rows"]) or "no row judged"
        if run["status"]:
            judged += f" (signoff sim exit status {run['status']})"
        result_rows.append([corner] + shown + [judged])
    lines += table(["Corner", "Overlap removed (pF)", "Trimmed code", "Margin (MHz)", "Held code",
                    "Held margin (MHz)", "Rows"], result_rows, [14, 12, 10, 12, 10, 12, 30])
    lines += misses(problems, "Every run gave its figures, and the band was covered at every corner.")
    return lines + commands(out, expected, runs)


def main(argv):
    arguments = argv[1:]
    no_overlap = arguments[:1] == ["--no-overlap"]
    arguments = arguments[1:] if no_overlap else arguments
    if len(arguments) < 3:
        print("usage: crossings_table.py [--no-overlap] RUN_FOLDER OUTPUT.rst CORNER/BENCH...", file=sys.stderr)
        return 1
    out, target, expected = Path(arguments[0]), Path(arguments[1]), arguments[2:]

    # Read the configuration, the runs and the record's other part
    try:
        corners, rows = load(CONFIG)
        corners = {corner["name"]: corner for corner in corners}
        runs, problems, missing = read_runs(out, expected, corners, rows)
        crossings_part, no_overlap_part = split_record(target)
    except RecordError as error:
        print(f"crossings_table: error: {error}", file=sys.stderr)
        return 1

    # Write one part and keep the other
    if no_overlap:
        crossings_part = crossings_part.rstrip("\n") or "Corner crossings\n================"
        text = crossings_part + "\n\n" + "\n".join(no_overlap_record(out, expected, runs, problems))
    else:
        text = "\n".join(crossings_record(out, expected, corners, runs, problems))
        if no_overlap_part:
            text += "\n" + no_overlap_part
    target.write_text(text)
    print(f"wrote {target}: {len(expected)} runs, {len(problems)} misses")
    for problem in problems:
        print(f"miss: {problem}")
    if missing:
        print(f"crossings_table: error: no complete run for {', '.join(missing)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
