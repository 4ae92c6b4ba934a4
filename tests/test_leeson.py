"""Leeson estimate tests."""

import math

import numpy as np
import pytest

from honquad import leeson

BOLTZMANN = 1.380649e-23


def parallel_rlc(frequency, resistance, inductance, capacitance):
    """Impedance of R, L and C in parallel."""
    omega = 2 * np.pi * frequency
    return 1.0 / (1.0 / resistance + 1.0 / (1j * omega * inductance) + 1j * omega * capacitance)


def test_thermal_tank_known_answer():
    # 1 kohm tank at 300 K: i_n^2 = 4kT/R = 1.6568e-23 A^2/Hz. With 1 V peak, Q 10, 1 GHz and 1 MHz:
    # L = 1.6568e-23 x 1e6 / 1 x (1e9 / (2 x 10 x 1e6))^2 = 4.142e-14, so -133.83 dBc/Hz,
    # the same as 2kT / P_sig (f0 / 2Q df)^2 with P_sig = V^2 / 2R = 0.5 mW.
    density = math.sqrt(4 * BOLTZMANN * 300 / 1e3)
    result = leeson.phase_noise_dbc(density, 1e3, 10, 1.0, 1e9, 1e6)
    assert result == pytest.approx(-133.83, abs=0.01)
    print(f"thermal tank {result:.2f} dBc/Hz against -133.83")


def test_doubler_adds_six_db():
    density = math.sqrt(4 * BOLTZMANN * 300 / 1e3)
    single = leeson.phase_noise_dbc(density, 1e3, 10, 1.0, 1e9, 1e6)
    doubled = leeson.phase_noise_dbc(density, 1e3, 10, 1.0, 1e9, 1e6, multiplier=2)
    assert doubled - single == pytest.approx(6.02, abs=0.01)


def test_amplitude_is_peak_not_rms():
    # Twice the amplitude is 6.02 dB less, and an rms value in place of the peak would read 3.01 dB high
    density = math.sqrt(4 * BOLTZMANN * 300 / 1e3)
    low = leeson.phase_noise_dbc(density, 1e3, 10, 0.5, 1e9, 1e6)
    high = leeson.phase_noise_dbc(density, 1e3, 10, 1.0, 1e9, 1e6)
    assert low - high == pytest.approx(6.02, abs=0.01)


def test_offset_slope_is_20_db_per_decade():
    density = math.sqrt(4 * BOLTZMANN * 300 / 1e3)
    near = leeson.phase_noise_dbc(density, 1e3, 10, 1.0, 1e9, 1e5)
    far = leeson.phase_noise_dbc(density, 1e3, 10, 1.0, 1e9, 1e6)
    assert near - far == pytest.approx(20.0, abs=1e-9)


def test_fom_known_answer():
    # -133.83 - 20 log10(1e9 / 1e6) + 10 log10(10 mW / 1 mW) = -133.83 - 60 + 10 = -183.83
    assert leeson.fom_dbc(-133.83, 1e9, 1e6, 10e-3) == pytest.approx(-183.83, abs=1e-9)
    print("figure of merit -183.83 dBc/Hz")


def test_tank_of_parallel_rlc():
    # 11 nH with 1.547 pF resonates at 1 / (2 pi sqrt(LC)) = 1.2200 GHz, and 650 ohm gives
    # Q = R sqrt(C / L) = 650 x sqrt(1.547e-12 / 11e-9) = 7.708
    frequency = np.linspace(0.9e9, 1.6e9, 701)
    resonance, resistance, quality = leeson.tank(frequency, parallel_rlc(frequency, 650, 11e-9, 1.547e-12))
    assert resonance == pytest.approx(1.2200e9, rel=1e-3)
    assert resistance == pytest.approx(650, rel=1e-3)
    assert quality == pytest.approx(7.708, rel=2e-3)
    print(f"tank at {resonance * 1e-6:.1f} MHz, {resistance:.1f} ohm, Q {quality:.3f}")


def test_tank_peak_at_sweep_edge_fails():
    frequency = np.linspace(1.3e9, 1.6e9, 301)
    with pytest.raises(ValueError, match="edge"):
        leeson.tank(frequency, parallel_rlc(frequency, 650, 11e-9, 1.547e-12))


def test_tank_bandwidth_outside_sweep_fails():
    frequency = np.linspace(1.2e9, 1.25e9, 51)
    with pytest.raises(ValueError, match="outside"):
        leeson.tank(frequency, parallel_rlc(frequency, 650, 11e-9, 1.547e-12))


def test_tank_non_finite_fails():
    frequency = np.linspace(0.9e9, 1.6e9, 701)
    impedance = parallel_rlc(frequency, 650, 11e-9, 1.547e-12)
    impedance[100] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        leeson.tank(frequency, impedance)


@pytest.mark.parametrize("bad", [None, float("nan"), float("inf"), 0.0, -1.0, "garbled"])
def test_missing_or_non_finite_input_fails(bad):
    with pytest.raises(ValueError):
        leeson.phase_noise_dbc(bad, 1e3, 10, 1.0, 1e9, 1e6)
    with pytest.raises(ValueError):
        leeson.phase_noise_dbc(4e-12, 1e3, 10, bad, 1e9, 1e6)
    with pytest.raises(ValueError):
        leeson.fom_dbc(-100.0, 1e9, 1e6, bad)


def test_non_finite_phase_noise_fails():
    with pytest.raises(ValueError):
        leeson.fom_dbc(float("nan"), 1e9, 1e6, 1e-3)


def test_offset_outside_tank_bandwidth_fails():
    with pytest.raises(ValueError, match="half-bandwidth"):
        leeson.phase_noise_dbc(4e-12, 1e3, 10, 1.0, 1e9, 60e6)


def noise_vectors():
    """Three devices over 1.0 to 1.4 GHz, with the parts that ngspice lists beside each total."""
    frequency = np.linspace(1.0e9, 1.4e9, 5)
    flat = np.ones_like(frequency)
    return {
        "frequency": frequency,
        "onoise_spectrum": flat * 5.0,
        "onoise.m.xlo.xcore.xsw_p.msky130_fd_pr__nfet_01v8": flat * 3.0,
        "onoise.m.xlo.xcore.xsw_p.msky130_fd_pr__nfet_01v8.id": flat * 2.9,
        "onoise.m.xlo.xcore.xsw_p.msky130_fd_pr__nfet_01v8.rg": flat * 0.5,
        "onoise_r.xlo.xcore.xrc_p.rbody": flat * 2.0,
        "onoise_r.xlo.xcore.xrc_p.rbody_thermal": flat * 2.0,
        "onoise_r.xcoil_i.r1": np.linspace(0.0, 2.0, 5),
        "onoise_r.xcoil_i.r1_thermal": np.linspace(0.0, 2.0, 5),
    }


def test_contributions_known_shares():
    # At 1.2 GHz the powers are 9, 4 and 1 (the coil's density is 1 there), so 9/14, 4/14 and 1/14
    shares = leeson.contributions(noise_vectors(), 1.2e9)
    assert [name for name, _ in shares] == ["xlo.xcore.xsw_p", "xlo.xcore.xrc_p", "xcoil_i"]
    assert [share for _, share in shares] == pytest.approx([9 / 14, 4 / 14, 1 / 14])
    print("shares", ", ".join(f"{name} {share:.3f}" for name, share in shares))


def test_contributions_order_follows_values_both_ways():
    vectors = noise_vectors()
    vectors["onoise_r.xlo.xcore.xrc_p.rbody"] = np.ones(5) * 4.0
    shares = leeson.contributions(vectors, 1.2e9)
    assert shares[0][0] == "xlo.xcore.xrc_p"
    assert shares[0][1] == pytest.approx(16 / 26)


def test_contributions_refuse_missing_input():
    with pytest.raises(ValueError):
        leeson.contributions({"frequency": np.linspace(1e9, 2e9, 3)}, 1.5e9)
    with pytest.raises(ValueError):
        leeson.contributions(noise_vectors(), 2.0e9)
    with pytest.raises(ValueError):
        leeson.contributions({"onoise_r.r1": np.ones(3)}, 1.5e9)
