import math
from dataclasses import replace

import numpy as np
import pytest
import skrf as rf

from decal import loads, phasor, readout


def test_tap_voltages_of_the_bench_network():
    assert abs(phasor.tap_voltage(loads.gamma_to_z(0.5j))) == pytest.approx(22e-3, rel=0.1)
    assert abs(phasor.tap_voltage(loads.gamma_to_z(0.7))) == pytest.approx(31e-3, rel=0.1)
    assert abs(phasor.tap_voltage(50.0)) < 1e-3


def test_tap_scales_with_the_drive():
    z = loads.gamma_to_z(-0.5)
    assert phasor.tap_voltage(z, amplitude=0.98) == pytest.approx(2 * phasor.tap_voltage(z), rel=1e-9)


def test_switch_sparameters_against_scikit_rf():
    corner = phasor.CORNERS[1]
    media = rf.media.DefinedGammaZ0(frequency=rf.Frequency(2.4, 2.4, 1, "ghz"), z0=50)
    network = (media.shunt_capacitor(phasor.SWITCH_XA_FF * 1e-15 * corner.cap)
               ** media.resistor(phasor.SWITCH_OHM * corner.switch)
               ** media.shunt_capacitor(phasor.SWITCH_ANT_FF * 1e-15 * corner.cap))
    assert np.allclose(phasor.switch_sparameters(corner), network.s[0], atol=1e-12)


def test_balanced_bridge_gives_zero_error():
    phase, magnitude = phasor.worst(phasor.CORNERS[0], phasor.NONE, network=phasor.balanced)
    assert phase.max() < 1e-6
    assert magnitude.max() < 1e-9


def test_pure_iq_phase_error_gives_the_image_term():
    # With the CAL tap real and the antenna tap at +90 degrees, V = a x + b x* gives
    # Gamma = 0.5 j cos(e) / (1 + j sin(e)), a phase error of atan(sin e).
    epsilon = math.radians(3.9)
    errors = replace(phasor.NONE, iq_phase_deg=3.9)
    v0, vcal, v = phasor.detector([0.0, 0.5, 0.5j], 0.0, errors, 0.0)
    gamma = readout.gamma_xa(v, v0, vcal, 0.5)
    expected = 0.5j * math.cos(epsilon) / (1 + 1j * math.sin(epsilon))
    assert gamma == pytest.approx(expected, abs=1e-6)
    assert readout.phase_error_deg(gamma, 0.5j) == pytest.approx(math.degrees(math.atan(math.sin(epsilon))), abs=1e-3)


def test_iq_error_sign_turns_a_real_tap_both_ways():
    epsilon = math.radians(3.9)
    plus = phasor.detector([0.5], 0.0, replace(phasor.NONE, iq_phase_deg=3.9), 0.0)[0]
    minus = phasor.detector([0.5], 0.0, replace(phasor.NONE, iq_phase_deg=-3.9), 0.0)[0]
    assert np.angle(plus) == pytest.approx(math.atan(math.sin(epsilon)), abs=1e-9)
    assert np.angle(minus) == pytest.approx(-math.atan(math.sin(epsilon)), abs=1e-9)


def test_cubic_compresses_the_fundamental():
    amplitude = 0.03
    a3 = -4 * 0.01 / amplitude ** 2
    plain = phasor.detector([amplitude], 0.0, phasor.NONE, 0.0)[0]
    squeezed = phasor.detector([amplitude], 0.0, phasor.NONE, a3)[0]
    # 3% from the fundamental, and the third harmonic folds back 1/3 of its 1%
    assert squeezed / plain == pytest.approx(1 - 0.03 + 0.01 / 3, abs=1e-9)


def test_gain_imbalance_image_ratio():
    errors = replace(phasor.NONE, iq_gain=0.03)
    real, imaginary = phasor.detector([1.0, 1j], 0.0, errors, 0.0)
    alpha = (real - 1j * imaginary) / 2
    beta = (real + 1j * imaginary) / 2
    assert abs(beta / alpha) == pytest.approx(0.03 / 2.03, rel=1e-3)


def test_settling_share():
    corner = replace(phasor.CORNERS[0], tau_ns=10.0)
    errors = replace(phasor.NONE, settle_ns=40.0, window_ns=20.0)
    values = phasor.settled([0.0, 1.0], corner, errors)
    share = 10 / 20 * (math.exp(-4) - math.exp(-6))
    assert values[1] == pytest.approx(1 - share)


def test_corner_budget_is_worse_than_typical():
    tt_phase, tt_magnitude = phasor.worst(phasor.CORNERS[0], phasor.BlockErrors())
    ff_phase, ff_magnitude = phasor.worst(phasor.CORNERS[4], phasor.BlockErrors())
    assert ff_phase.max() > tt_phase.max()
    assert ff_magnitude.max() > tt_magnitude.max()
