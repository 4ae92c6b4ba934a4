"""Record of the corner crossings and of the trim without the MIM overlap."""

import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "crossings"
SPEC = importlib.util.spec_from_file_location("crossings_table", ROOT / "benches" / "crossings_table.py")
crossings_table = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(crossings_table)


def make_run(out, name, log, status=0, values=None):
    """A run folder as make crossings leaves it."""
    folder = out / name
    folder.mkdir(parents=True)
    (folder / "command").write_text(f"signoff sim crossings/honquad_crossings.toml {name}\n")
    (folder / "status").write_text(f"{status}\n")
    shutil.copy(CASES / log, folder / "sim.log")
    if values:
        (folder / "out" / "spec").mkdir(parents=True)
        shutil.copy(CASES / values, folder / "out" / "spec" / "values.csv")


def record(out, target, *names, no_overlap=False):
    argv = ["crossings_table.py"] + (["--no-overlap"] if no_overlap else []) + [str(out), str(target), *names]
    status = crossings_table.main(argv)
    return status, target.read_text()


def results_row(text, corner, bench):
    """The list-table cells of one result, joined."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if line == f"   * - {corner}" and lines[index + 1] == f"     - {bench}":
            return "\n".join(lines[index:index + 5])
    raise AssertionError(f"no result for {bench} at {corner}")


def test_missing_mirror_figure_is_a_miss(tmp_path):
    print("gate bias run without mirror_vds_min")
    make_run(tmp_path / "runs", "slow_hot/gate_bias", "gate_bias_without_mirror.log", status=1)
    status, text = record(tmp_path / "runs", tmp_path / "crossings.rst", "slow_hot/gate_bias")
    assert status == 0
    row = results_row(text, "slow_hot", "gate_bias")
    assert "mirror_vds_min missing" in row
    assert "tail_vds = 0.24927" in row
    assert "At slow_hot, bench gate_bias printed no mirror_vds_min." in text
    assert "every row judged at the crossings was met" not in text


def test_mirror_figure_from_values(tmp_path):
    print("gate bias run whose mirror figure lies beyond the shortened summary")
    make_run(tmp_path / "runs", "fast_low_supply/gate_bias", "gate_bias_with_mirror.log",
             values="gate_bias_with_mirror.csv")
    status, text = record(tmp_path / "runs", tmp_path / "crossings.rst", "fast_low_supply/gate_bias")
    assert status == 0
    row = results_row(text, "fast_low_supply", "gate_bias")
    assert "mirror_vds_min = 0.231" in row
    assert "missing" not in row
    assert "Every run gave its figures, and every row judged at the crossings was met." in text


def test_mirror_figure_without_values_is_missing(tmp_path):
    print("the same run without its values.csv")
    make_run(tmp_path / "runs", "fast_low_supply/gate_bias", "gate_bias_with_mirror.log")
    _, text = record(tmp_path / "runs", tmp_path / "crossings.rst", "fast_low_supply/gate_bias")
    assert "mirror_vds_min missing" in results_row(text, "fast_low_supply", "gate_bias")


def test_garbled_values_fail(tmp_path):
    print("a values.csv with a line cut short")
    make_run(tmp_path / "runs", "fast_low_supply/gate_bias", "gate_bias_with_mirror.log",
             values="gate_bias_with_mirror.csv")
    path = tmp_path / "runs" / "fast_low_supply" / "gate_bias" / "out" / "spec" / "values.csv"
    path.write_text(path.read_text() + "mirror_headroom\n")
    status, text = record(tmp_path / "runs", tmp_path / "crossings.rst", "fast_low_supply/gate_bias")
    assert status == 1
    assert "no figures" in results_row(text, "fast_low_supply", "gate_bias")


def test_supply_step_miss_and_unjudged_row(tmp_path):
    print("supply step over its limit, then a run that judged no row")
    make_run(tmp_path / "runs", "slow_hot/supply_step", "supply_step_missed.log", status=1)
    _, text = record(tmp_path / "runs", tmp_path / "crossings.rst", "slow_hot/supply_step")
    assert "did not meet row supply_step_deviation (not met on the schematic" in text
    assert "peak_deviation_mhz = 6.420" in results_row(text, "slow_hot", "supply_step")

    log = (CASES / "supply_step_missed.log").read_text().splitlines()
    (tmp_path / "runs" / "slow_hot" / "supply_step" / "sim.log").write_text("\n".join([log[0], log[2]]) + "\n")
    _, text = record(tmp_path / "runs", tmp_path / "crossings.rst", "slow_hot/supply_step")
    assert "At slow_hot, bench supply_step did not judge row supply_step_deviation." in text


def test_missing_run_fails(tmp_path):
    print("a run folder that was never made")
    (tmp_path / "runs").mkdir()
    status, text = record(tmp_path / "runs", tmp_path / "crossings.rst", "slow_hot/gate_bias")
    assert status == 1
    assert "holds no complete run" in text


def test_no_overlap_section_kept_both_ways(tmp_path):
    print("writing the no-overlap section, then the crossings, then the section again")
    make_run(tmp_path / "runs", "slow_hot/gate_bias", "gate_bias_with_mirror.log", values="gate_bias_with_mirror.csv")
    make_run(tmp_path / "trims", "fast/trim_no_overlap", "trim_no_overlap.log")
    target = tmp_path / "crossings.rst"

    # Section first, into an empty record
    status, text = record(tmp_path / "trims", target, "fast/trim_no_overlap", no_overlap=True)
    assert status == 0
    assert text.startswith("Corner crossings\n================\n\nTrim without the MIM overlap\n")
    assert "   * - fast\n     - 1.1059\n     - 15\n     - 30.9\n     - 15\n     - 30.4\n" in text

    # The crossings keep the section
    record(tmp_path / "runs", target, "slow_hot/gate_bias")
    text = target.read_text()
    assert text.count("Trim without the MIM overlap\n") == 1
    assert text.index("Commands\n") < text.index("Trim without the MIM overlap\n")
    assert "     - 1.1059\n" in text

    # A new section replaces the old one and keeps the crossings
    shutil.copy(CASES / "trim_unedited.log", tmp_path / "trims" / "fast" / "trim_no_overlap" / "sim.log")
    _, text = record(tmp_path / "trims", target, "fast/trim_no_overlap", no_overlap=True)
    assert text.count("Trim without the MIM overlap\n") == 1
    assert "     - 1.1059\n" not in text
    assert "mirror_vds_min = 0.231" in text


def test_unedited_trim_is_a_miss(tmp_path):
    print("a no-overlap trim whose netlist was not edited")
    make_run(tmp_path / "trims", "fast/trim_no_overlap", "trim_unedited.log")
    _, text = record(tmp_path / "trims", tmp_path / "crossings.rst", "fast/trim_no_overlap", no_overlap=True)
    assert "   * - fast\n     - missing\n     - 14\n" in text
    assert "At fast, bench trim printed no mim_overlap_removed_pf." in text
    assert "the band was covered at every corner" not in text


@pytest.mark.parametrize("label, bench", [
    ("prescaler_low_drive", "prescaler"), ("trim_no_overlap", "trim"), ("supply_step", "supply_step"),
])
def test_bench_of_label(label, bench):
    assert crossings_table.bench_of(label) == bench


def test_unknown_corner_fails(tmp_path):
    print("a run at a corner that the configuration lacks")
    make_run(tmp_path / "runs", "nowhere/gate_bias", "gate_bias_with_mirror.log")
    status = crossings_table.main(["crossings_table.py", str(tmp_path / "runs"), str(tmp_path / "crossings.rst"),
                                   "nowhere/gate_bias"])
    assert status == 1
    assert not (tmp_path / "crossings.rst").exists()
