"""Known answers for the flow bench's report readers."""

import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import flow  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "flow"
REPORT = (CASES / "corner_slack.rpt").read_text()


def test_worst_of_each_corner():
    print("reading the worst slack of each corner")
    slacks = flow.corner_slacks(REPORT)
    assert slacks[("slow", "max")] == pytest.approx(0.85)
    assert slacks[("slow", "min")] == pytest.approx(0.18)
    assert slacks[("fast", "max")] == pytest.approx(-0.57)
    assert slacks[("fast", "min")] == pytest.approx(0.09)


def test_group_name_with_spaces():
    print("reading the path delay group of the crossings")
    slacks = flow.corner_slacks(REPORT.replace("path delay                              0.850",
                                               "path delay                             -1.250"))
    assert slacks[("slow", "max")] == pytest.approx(-1.25)


def test_groups_in_either_order():
    print("reading the groups in reverse order")
    sections = re.split(r"(?=^corner )", REPORT, flags=re.MULTILINE)
    reordered = []
    for section in sections:
        lines = section.splitlines()
        rows = [line for line in lines if re.match(r"^\S.*\s-?\d+\.\d+$", line)]
        others = [line for line in lines if line not in rows]
        reordered.append("\n".join(others + rows[::-1]) + "\n")
    assert "".join(reordered) != REPORT
    assert flow.corner_slacks("".join(reordered)) == flow.corner_slacks(REPORT)


def test_missing_group():
    print("refusing a corner without the div8 group")
    with pytest.raises(flow.BenchError, match="no div8 group among the max paths at fast"):
        flow.corner_slacks((CASES / "corner_slack_no_div8.rpt").read_text())


def test_check_setup_warning():
    print("refusing a report in which check_setup warns")
    with pytest.raises(flow.BenchError, match="check_setup warns: Warning: There is 1 unconstrained endpoint"):
        flow.corner_slacks((CASES / "corner_slack_setup_warning.rpt").read_text())


def test_missing_check_setup():
    print("refusing a report without check_setup")
    with pytest.raises(flow.BenchError, match="no check_setup section"):
        flow.corner_slacks(REPORT.replace("check_setup\n", ""))


def test_missing_corner():
    print("refusing a report without the fast hold paths")
    with pytest.raises(flow.BenchError, match="no min paths at fast"):
        flow.corner_slacks(REPORT.split("corner fast min")[0])


def test_garbled_line():
    print("refusing an unreadable line")
    with pytest.raises(flow.BenchError, match="cannot read"):
        flow.corner_slacks(REPORT.replace("div8                                    1.070", "div8 No paths"))


def test_missing_report(tmp_path):
    print("refusing a missing report")
    with pytest.raises(flow.BenchError, match="missing"):
        flow.read(tmp_path / "6_corner_slack.rpt")
