"""MIM overlap taken out of an extracted netlist."""

import importlib.util
from pathlib import Path

import pytest

from honquad import mim_overlap

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "mim_overlap.spice"
SPEC = importlib.util.spec_from_file_location("trim_bench", ROOT / "benches" / "trim.py")
trim_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(trim_bench)


def capacitors(text):
    """{name: farads} of the capacitor lines of a netlist."""
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("Cw"):
            found[fields[0]] = float(fields[3])
    return found


def edited(old, new):
    text = CASE.read_text()
    assert text.count(old) == 1
    return text.replace(old, new)


def test_known_answer():
    print("removing the overlap from the small core")
    text, removed = mim_overlap.remove_overlap(CASE.read_text(), "core")

    # Check the amounts per pair, the two MIMs on bank and tp summed
    assert removed == {("bank", "tp"): pytest.approx(10.5e-15), ("tn", "vss"): pytest.approx(1.344e-15)}

    # Check the coupling that is left
    values = capacitors(text)
    assert values["Cw0"] == pytest.approx(9.5e-15)
    assert values["Cw1"] == pytest.approx(1.656e-15)
    assert "Cw2" not in values
    assert values["Cw3"] == pytest.approx(3.2e-16)


def test_other_lines_kept():
    print("checking that the devices and the schematic cell are untouched")
    text, _ = mim_overlap.remove_overlap(CASE.read_text(), "core")
    original = CASE.read_text().splitlines()
    kept = [line for line in original if not line.startswith("Cw")]
    assert [line for line in text.splitlines() if not line.startswith(("Cw", "* merged"))] == kept
    assert "xdec out vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20" in text


def test_missing_pair_fails():
    print("removing the coupling of bank and tp")
    with pytest.raises(mim_overlap.OverlapError, match="no coupling capacitance between bank and tp"):
        mim_overlap.remove_overlap(edited("Cw0 bank tp 2e-14\n", ""), "core")


def test_too_small_coupling_fails():
    print("coupling below the overlap")
    with pytest.raises(mim_overlap.OverlapError, match="less than the 10.500 fF"):
        mim_overlap.remove_overlap(edited("Cw0 bank tp 2e-14", "Cw0 bank tp 1e-14"), "core")


def test_second_pass_fails():
    print("removing the overlap twice")
    once, _ = mim_overlap.remove_overlap(CASE.read_text(), "core")
    with pytest.raises(mim_overlap.OverlapError, match="less than"):
        mim_overlap.remove_overlap(once, "core")


@pytest.mark.parametrize("old, new, message", [
    ("Cw0 bank tp 2e-14", "Cw0 bank tp abc", "cannot read the number"),
    ("Cw0 bank tp 2e-14", "Cw0 bank tp", "cannot read the capacitor"),
    ("l=10 w=10", "l=10", "lacks w or l"),
    ("l=10 w=10", "l=10 w=10u", "cannot read the MIM parameter"),
    ("l=5 w=5", "l=5 w=5 scale=2", "not handled"),
    ("X2 tn vss sky130_fd_pr__cap_mim_m3_1", "X2 tn sky130_fd_pr__cap_mim_m3_1", "cannot read the MIM instance"),
    (".ends core\n", "", "nested .subckt"),
    ("Cw3 tp tn 3.2e-16", "+ tp tn 3.2e-16", "continuation"),
    (".subckt core ", ".subckt other ", "0 definitions of core"),
])
def test_garbled_netlist_fails(old, new, message):
    print(f"garbling {old!r}")
    with pytest.raises(mim_overlap.OverlapError, match=message):
        mim_overlap.remove_overlap(edited(old, new), "core")


def test_cell_without_mim_fails():
    print("a cell with no MIM")
    with pytest.raises(mim_overlap.OverlapError, match="holds no"):
        mim_overlap.remove_overlap("* x\n.subckt core a b\nCw0 a b 1f\n.ends core\n", "core")


def test_unterminated_cell_fails():
    print("a cell with no .ends")
    with pytest.raises(mim_overlap.OverlapError, match="no .ends"):
        mim_overlap.remove_overlap("* x\n.subckt core a b\nCw0 a b 1f\n", "core")


def test_write_and_missing_file(tmp_path):
    print("writing the edited netlist, then reading a missing one")
    removed = mim_overlap.write_without_overlap(CASE, tmp_path / "edited.spice", "core")
    assert sum(removed.values()) == pytest.approx(11.844e-15)
    assert capacitors((tmp_path / "edited.spice").read_text())["Cw0"] == pytest.approx(9.5e-15)
    with pytest.raises(mim_overlap.OverlapError, match="cannot read"):
        mim_overlap.write_without_overlap(tmp_path / "none.spice", tmp_path / "out.spice", "core")


def core_netlist(tmp_path):
    """The small netlist with its cell named as the drawn core."""
    path = tmp_path / "cells.spice"
    path.write_text(CASE.read_text().replace("core", trim_bench.EXTRACTED_CELL))
    return path


def test_trim_keeps_netlist_without_parameter(tmp_path, monkeypatch):
    print("trim bench without mim_overlap, then with mim_overlap=1")
    netlist = core_netlist(tmp_path)
    monkeypatch.delenv("SIGNOFF_MIM_OVERLAP", raising=False)
    assert trim_bench.netlist_to_simulate(tmp_path, netlist) == (netlist, None)
    monkeypatch.setenv("SIGNOFF_MIM_OVERLAP", "1")
    assert trim_bench.netlist_to_simulate(tmp_path, netlist) == (netlist, None)
    assert not (tmp_path / "cells_without_mim_overlap.spice").exists()


@pytest.mark.parametrize("setting", ["0", "0.0"])
def test_trim_takes_overlap_out(tmp_path, monkeypatch, setting):
    print(f"trim bench with mim_overlap={setting}")
    monkeypatch.setenv("SIGNOFF_MIM_OVERLAP", setting)
    simulated, removed = trim_bench.netlist_to_simulate(tmp_path, core_netlist(tmp_path))
    assert simulated == tmp_path / "cells_without_mim_overlap.spice"
    assert removed == pytest.approx(11.844e-15)
    assert capacitors(simulated.read_text())["Cw0"] == pytest.approx(9.5e-15)


@pytest.mark.parametrize("setting", ["", "2", "no"])
def test_trim_refuses_other_settings(tmp_path, monkeypatch, setting):
    print(f"trim bench with mim_overlap={setting!r}")
    monkeypatch.setenv("SIGNOFF_MIM_OVERLAP", setting)
    with pytest.raises(trim_bench.BenchError):
        trim_bench.netlist_to_simulate(tmp_path, core_netlist(tmp_path))


def test_trim_fails_on_netlist_without_core(tmp_path, monkeypatch):
    print("trim bench with mim_overlap=0 on a netlist without the drawn core")
    monkeypatch.setenv("SIGNOFF_MIM_OVERLAP", "0")
    with pytest.raises(mim_overlap.OverlapError, match="0 definitions"):
        trim_bench.netlist_to_simulate(tmp_path, CASE)
