"""Known answers for the flow bench's report readers."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import flow  # noqa: E402

REPORT = """corner slow max
Group                                  Slack
--------------------------------------------
asynchronous                           3.080
clk_ref                                3.610
div8                                   1.070

corner slow min
Group                                  Slack
--------------------------------------------
asynchronous                           0.180
clk_ref                                0.680
div8                                   0.680

corner fast max
Group                                  Slack
--------------------------------------------
asynchronous                           4.310
clk_ref                               -0.570
div8                                   3.880

corner fast min
Group                                  Slack
--------------------------------------------
asynchronous                           0.090
clk_ref                                0.210
div8                                   0.210
"""


def test_worst_of_each_corner():
    print("reading the worst slack of each corner")
    slacks = flow.corner_slacks(REPORT)
    assert slacks[("slow", "max")] == pytest.approx(1.07)
    assert slacks[("slow", "min")] == pytest.approx(0.18)
    assert slacks[("fast", "max")] == pytest.approx(-0.57)
    assert slacks[("fast", "min")] == pytest.approx(0.09)


def test_groups_in_either_order():
    print("reading the groups in reverse order")
    lines = REPORT.splitlines()
    reordered = []
    for block in "\n".join(lines).split("\n\n"):
        rows = block.splitlines()
        reordered.append("\n".join(rows[:3] + rows[3:][::-1]))
    assert flow.corner_slacks("\n\n".join(reordered)) == flow.corner_slacks(REPORT)


def test_missing_corner():
    print("refusing a report without the fast hold paths")
    with pytest.raises(flow.BenchError, match="no min paths at fast"):
        flow.corner_slacks(REPORT.split("corner fast min")[0])


def test_garbled_line():
    print("refusing an unreadable line")
    with pytest.raises(flow.BenchError, match="cannot read"):
        flow.corner_slacks(REPORT.replace("div8                                   1.070", "div8 No paths"))


def test_missing_report(tmp_path):
    print("refusing a missing report")
    with pytest.raises(flow.BenchError, match="missing"):
        flow.read(tmp_path / "6_corner_slack.rpt")
