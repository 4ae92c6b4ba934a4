"""Drawn core tests."""

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)


@pytest.fixture(scope="module")
def core(tmp_path_factory):
    """The drawn core, made by the layout script into a fresh folder."""
    path = tmp_path_factory.mktemp("layout") / "honquad_core.gds"
    subprocess.run([sys.executable, str(ROOT / "layout" / "honquad_core.py"), str(path)], check=True)
    layout = db.Layout()
    layout.read(str(path))
    print(f"read {path}, top cell {layout.top_cell().name}")
    return layout


def region(layout, spec):
    return db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*spec))).merged()


def test_every_tap_outside_a_varactor_gate_is_contacted(core):
    # Magic's full rules flag every varactor gate as an uncontacted tap, so this stands in for the taps around them
    taps = region(core, TAP) - region(core, POLY)
    contacted = taps.interacting(region(core, LICON))
    bare = taps - contacted
    print(f"{taps.count()} tap pieces outside poly, {bare.count()} without a contact")
    assert taps.count() > 80
    assert bare.is_empty(), f"uncontacted taps at {[str(box) for box in bare.each()][:5]}"


def test_top_cell_is_the_core(core):
    assert core.top_cell().name == "honquad_core"
