"""The writer of the model's fitted defaults."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from model_defaults import FITTED, HEADER, rewrite  # noqa: E402

MODEL = HEADER + """
    // (an older fit)
    parameter real l_tank = 11e-9 from (0:inf);
    parameter real c_fixed = 1.1e-12 from (0:inf);
    parameter real c_lsb = 42e-15 from [0:inf);
    parameter real c_var = 226e-15 from [0:inf);
    parameter real v_var = 0.98;
    parameter real w_var = 0.32 from (0:inf);
    parameter real amplitude = 0.5 from [0:inf);
    parameter real fund_rejection_db = 58.98;

    // Oscillator and edges
    parameter real tau_amp = 2e-9 from (0:inf);
"""

FIT = {"l_tank": 1.1e-8, "c_fixed": 1.249e-12, "c_lsb": 4.2e-14, "c_var": 2.2e-13, "v_var": 0.93,
       "w_var": 0.26, "amplitude": 0.51, "fund_rejection_db": 44.6}


def test_fitted_values_and_source_are_written():
    text = rewrite(MODEL, FIT, "a new run")
    assert "    // (a new run)" in text and "older fit" not in text
    assert "parameter real c_fixed = 1.249e-12 from (0:inf);" in text
    assert "parameter real v_var = 0.93;" in text
    assert "parameter real tau_amp = 2e-9 from (0:inf);" in text
    assert len(text.splitlines()) == len(MODEL.splitlines())


def test_a_missing_fit_value_fails():
    fit = {name: value for name, value in FIT.items() if name != "c_var"}
    with pytest.raises(ValueError, match="c_var"):
        rewrite(MODEL, fit, "a new run")


def test_a_model_without_the_block_fails():
    with pytest.raises(ValueError, match="no fitted"):
        rewrite(MODEL.replace(HEADER, "    // something else"), FIT, "a new run")


def test_every_fitted_name_is_in_the_block():
    assert all(f"parameter real {name} =" in MODEL for name in FITTED)
