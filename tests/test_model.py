"""Behavioural model in ngspice."""

import numpy as np
import pytest

from honquad import measure, model_fit, model_run

TANK = model_fit.TankFit(l_tank=11e-9, c_fixed=1.15e-12, c_lsb=41e-15, c_var=220e-15, v_var=0.97, w_var=0.26)
PARAMETERS = dict(TANK.parameters(), amplitude=0.6, fund_rejection_db=30.0)
POINTS = [(0, 0.2), (8, 0.9), (15, 1.6), (8, 1.6)]
VDD = 1.8


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    return model_run.compile_model(tmp_path_factory.mktemp("osdi") / "honquad.osdi")


@pytest.fixture(scope="module")
def running(osdi, tmp_path_factory):
    return model_run.simulate(tmp_path_factory.mktemp("running"), osdi, PARAMETERS, POINTS, VDD)


def test_output_and_div8_follow_the_tank(osdi, tmp_path):
    output_hz, divider_hz = model_run.output_hz(tmp_path, osdi, PARAMETERS, POINTS, VDD)
    expected = TANK.output_hz(*np.array(POINTS, dtype=float).T)
    assert output_hz == pytest.approx(expected, rel=1e-4)
    assert divider_hz == pytest.approx(expected, rel=1e-4)


def test_code_lowers_and_tuning_raises_frequency(osdi, tmp_path):
    output_hz, _divider_hz = model_run.output_hz(tmp_path, osdi, PARAMETERS, POINTS, VDD)
    assert output_hz[0] > output_hz[1] > output_hz[2]
    assert output_hz[3] > output_hz[1]


def test_output_amplitude_and_leakage(running):
    time = running["time"]
    differential = running["v(outp1)"] - running["v(outn1)"]
    core_hz = TANK.core_hz(8, 0.9)
    assert measure.harmonic(time, differential, core_hz, 2, model_run.START) == pytest.approx(0.6, rel=0.01)
    assert measure.fund_rejection_db(time, differential, core_hz, model_run.START) == pytest.approx(30.0, abs=0.2)
    common = (running["v(outp1)"] + running["v(outn1)"]) / 2
    assert np.allclose(common[time > model_run.START], VDD, atol=1e-6)


def test_div8_swings_rail_to_rail(running):
    divider = running["v(div1)"][running["time"] > model_run.START]
    assert divider.min() < 0.01 * VDD and divider.max() > 0.99 * VDD


def test_div8_low_out_of_test_mode(osdi, tmp_path):
    plot = model_run.simulate(tmp_path, osdi, PARAMETERS, POINTS[:1], VDD, test=False)
    assert np.ptp(plot["v(outp0)"] - plot["v(outn0)"]) > 1.0
    assert np.max(np.abs(plot["v(div0)"])) < 1e-3


def test_no_oscillation_without_enable(osdi, tmp_path):
    plot = model_run.simulate(tmp_path, osdi, PARAMETERS, POINTS[:1], VDD, enable=False)
    assert np.ptp(plot["v(outp0)"] - plot["v(outn0)"]) < 1e-6
    assert np.max(np.abs(plot["v(div0)"])) < 1e-3
    with pytest.raises(model_run.ModelError):
        model_run.output_hz(tmp_path, osdi, dict(PARAMETERS, amplitude=0.0), POINTS[:1], VDD)


def test_bad_code_fails(osdi, tmp_path):
    with pytest.raises(model_run.ModelError):
        model_run.simulate(tmp_path, osdi, PARAMETERS, [(16, 0.9)], VDD)
