import json
import math
import pathlib

import numpy as np
import pytest
import skrf as rf
from skrf.tlineFunctions import zl_2_Gamma0

from decal import readout

CASES = pathlib.Path(__file__).resolve().parent / "cases"
EXAMPLE = CASES / "refnet_example.json"
FREQ = 2.4e9
PERIOD = 1 / FREQ


def square(time, delay):
    return np.where(np.sin(2 * np.pi * FREQ * (time - delay)) >= 0, 1.0, 0.0)


def captures(tap, offset=(0.0, 0.0, 0.0, 0.0), periods=40, points=200):
    """TIA outputs of ideal switching mixers on a sampled tap signal, Q lagging I by T/4."""
    time = np.linspace(0, periods * PERIOD, periods * points + 1)
    signal = abs(tap) * np.cos(2 * np.pi * FREQ * time + np.angle(tap))
    loi = square(time, -PERIOD / 4)
    loq = square(time, 0.0)
    vip = signal * loi + offset[0]
    vin = signal * (1 - loi) + offset[1]
    vqp = signal * loq + offset[2]
    vqn = signal * (1 - loq) + offset[3]
    return time, vip, vin, vqp, vqn


def measured(tap, offset=(0.0, 0.0, 0.0, 0.0)):
    time, vip, vin, vqp, vqn = captures(tap, offset)
    return readout.phasor(*readout.iq(time, vip, vin, vqp, vqn, (2 * PERIOD, 38 * PERIOD)))


def polar(magnitude, degrees):
    return magnitude * complex(math.cos(math.radians(degrees)), math.sin(math.radians(degrees)))


# sampled waveforms

def test_phase_from_waveforms_is_not_mirrored():
    value = measured(polar(0.02, 45))
    assert math.degrees(np.angle(value)) == pytest.approx(45, abs=0.5)


def test_amplitude_from_waveforms():
    value = measured(polar(0.02, 135))
    assert abs(value) == pytest.approx(2 / math.pi * 0.02, rel=0.01)


@pytest.mark.parametrize("phase", [45, 135, 225, 315])
def test_calibrated_gamma_at_four_phases(phase):
    refnet = readout.load_refnet(EXAMPLE)
    gain = polar(0.04, 127)
    offset = (0.012, -0.004, 0.007, 0.001)
    true = polar(0.5, phase)
    v0 = measured(0, offset)
    vcal = measured(gain * refnet["gamma_cal"], offset)
    v = measured(gain * readout.embed(true, refnet["s_ant"]), offset)
    gamma = readout.detect(v, v0, vcal, refnet)
    assert readout.phase_error_deg(gamma, true) < 0.5
    assert readout.magnitude_error(gamma, true) < 0.005


def test_factor_of_two_in_gain_is_seen():
    refnet = readout.load_refnet(EXAMPLE)
    true = polar(0.5, 45)
    v0 = measured(0)
    vcal = measured(0.02 * refnet["gamma_cal"])
    v = measured(0.04 * readout.embed(true, refnet["s_ant"]))
    gamma = readout.detect(v, v0, vcal, refnet)
    assert readout.magnitude_error(gamma, true) > 0.3


def test_window_mean_of_uneven_samples():
    time = np.array([0.0, 1.0, 1.5, 4.0])
    value = np.array([0.0, 1.0, 1.5, 4.0])
    assert readout.window_mean(time, value, (0.0, 4.0)) == pytest.approx(2.0)
    assert readout.window_mean(time, value, (1.0, 3.0)) == pytest.approx(2.0)


# CAL reference capacitance away from the refnet data

def cal_gamma(scale):
    omega = 2 * math.pi * FREQ
    return readout.gamma_from_z(1 / (1 / 150 + 1j * omega * 250e-15 * scale))


@pytest.mark.parametrize("scale", [0.92, 1.08])
def test_cal_capacitance_scale(scale):
    refnet = readout.load_refnet(EXAMPLE)
    true = polar(0.5, 135)
    gain = polar(0.03, 10)
    v0 = measured(0)
    vcal = measured(gain * cal_gamma(scale))
    v = measured(gain * readout.embed(true, refnet["s_ant"]))
    gamma = readout.detect(v, v0, vcal, refnet)
    gamma_xa = readout.embed(true, refnet["s_ant"])
    expected = readout.deembed(gamma_xa * refnet["gamma_cal"] / cal_gamma(scale), refnet["s_ant"])
    shift = math.degrees(np.angle(cal_gamma(1.0) / cal_gamma(scale)))
    assert abs(shift) > 1.0
    assert readout.phase_error_deg(gamma, true) == pytest.approx(readout.phase_error_deg(expected, true), abs=0.1)
    assert readout.phase_error_deg(gamma, true) == pytest.approx(abs(shift), abs=0.5)


def test_gamma_cal_of_example_matches_its_circuit():
    refnet = readout.load_refnet(EXAMPLE)
    assert refnet["gamma_cal"] == pytest.approx(cal_gamma(1.0), abs=1e-5)


# against scikit-rf

def test_gamma_from_z_against_scikit_rf():
    for z in (150, 8, 69.07 + 65.12j, 12 - 30j):
        assert readout.gamma_from_z(z) == pytest.approx(complex(np.ravel(zl_2_Gamma0(50, z))[0]), abs=1e-12)
        assert readout.z_from_gamma(readout.gamma_from_z(z)) == pytest.approx(z, abs=1e-9)


def test_deembedding_against_scikit_rf():
    frequency = rf.Frequency(2.4, 2.4, 1, "ghz")
    media = rf.media.DefinedGammaZ0(frequency=frequency, z0=50)
    switch = media.shunt_capacitor(90e-15) ** media.resistor(3.1) ** media.inductor(0.2e-9) ** media.shunt_capacitor(160e-15)
    s = switch.s[0]
    for z in (69.07 + 65.12j, 30 - 20j, 150, 17 + 5j):
        antenna = media.load(complex(np.ravel(zl_2_Gamma0(50, z))[0]))
        at_xa = (switch ** antenna).s[0, 0, 0]
        assert readout.embed(readout.gamma_from_z(z), s) == pytest.approx(at_xa, abs=1e-12)
        assert readout.deembed(at_xa, s) == pytest.approx(readout.gamma_from_z(z), abs=1e-9)


def test_ports_of_a_lopsided_two_port_are_not_swapped():
    frequency = rf.Frequency(2.4, 2.4, 1, "ghz")
    media = rf.media.DefinedGammaZ0(frequency=frequency, z0=50)
    switch = media.shunt_capacitor(1e-12) ** media.resistor(10) ** media.inductor(1e-9)
    s = switch.s[0]
    gamma = readout.gamma_from_z(30 + 40j)
    at_xa = (switch ** media.load(gamma)).s[0, 0, 0]
    assert abs(readout.deembed(at_xa, s) - gamma) < 1e-9
    assert abs(readout.deembed(at_xa, s[::-1, ::-1]) - gamma) > 0.05


# errors

def test_phase_error_wraps():
    assert readout.phase_error_deg(polar(0.5, 350), polar(0.5, 10)) == pytest.approx(20)
    assert readout.phase_error_deg(polar(0.5, 10), polar(0.5, 350)) == pytest.approx(20)
    assert readout.phase_error_deg(polar(0.5, 100), polar(0.5, -80)) == pytest.approx(180)


def test_worst_errors_in_both_orders():
    true = [polar(0.5, 45), polar(0.5, 135)]
    detected = [polar(0.45, 50), polar(0.52, 120)]
    assert readout.worst_errors(detected, true) == pytest.approx((15, 0.05))
    assert readout.worst_errors(detected[::-1], true[::-1]) == pytest.approx((15, 0.05))


def test_matched_load_counts_its_magnitude_alone():
    true = [polar(0.5, 45), 0j]
    detected = [polar(0.48, 50), complex(0.03, 0.04)]
    assert readout.errors(detected[1], true[1]) == (None, pytest.approx(0.05))
    assert readout.worst_errors(detected, true) == pytest.approx((5, 0.05))
    assert readout.worst_errors(detected[::-1], true[::-1]) == pytest.approx((5, 0.05))
    # the matched load's magnitude error is not the worst here
    assert readout.worst_errors([polar(0.4, 50), 0.01j], true) == pytest.approx((5, 0.1))


def test_every_load_matched_gives_no_phase_figure():
    with pytest.raises(readout.ReadoutError):
        readout.worst_errors([0.01 + 0j, 0.02j], [0j, 0j])


def test_detected_zero_of_an_unmatched_load_fails():
    with pytest.raises(readout.ReadoutError):
        readout.worst_errors([0j], [polar(0.5, 45)])


def test_samples_at_one_phase():
    time, vip, vin, vqp, vqn = captures(polar(0.02, 45))
    at = np.array([10.25, 10.5]) * PERIOD
    i, q = readout.samples(time, vip, vin, vqp, vqn, at)
    assert i == pytest.approx(np.interp(at, time, vip - vin))
    assert q == pytest.approx(np.interp(at, time, vqp - vqn))
    with pytest.raises(readout.ReadoutError):
        readout.samples(time, vip, vin, vqp, vqn, [50 * PERIOD])
    with pytest.raises(readout.ReadoutError):
        readout.samples(time, vip, vin, vqp[:-1], vqn, at)
    with pytest.raises(readout.ReadoutError):
        readout.samples(time, vip, vin, vqp, vqn, [])


# missing or garbled inputs

def test_missing_refnet_fails(tmp_path):
    with pytest.raises(readout.ReadoutError):
        readout.load_refnet(tmp_path / "refnet_tt.json")


@pytest.mark.parametrize("change", [
    lambda data: data.pop("gamma_cal"),
    lambda data: data.update(s_ant=[[1, 0], [0, 1]]),
    lambda data: data.update(gamma_cal=["a", 0]),
    lambda data: data.update(gamma_cal=[0.0, 0.0]),
    lambda data: data["s_ant"].pop(),
])
def test_garbled_refnet_fails(tmp_path, change):
    data = json.loads(EXAMPLE.read_text())
    change(data)
    path = tmp_path / "refnet.json"
    path.write_text(json.dumps(data))
    with pytest.raises(readout.ReadoutError):
        readout.load_refnet(path)


def test_truncated_refnet_fails(tmp_path):
    path = tmp_path / "refnet.json"
    path.write_text(EXAMPLE.read_text()[:80])
    with pytest.raises(readout.ReadoutError):
        readout.load_refnet(path)


def test_garbled_waveforms_fail():
    time, vip, vin, vqp, vqn = captures(polar(0.02, 45))
    window = (2 * PERIOD, 38 * PERIOD)
    broken = vip.copy()
    broken[100] = np.nan
    with pytest.raises(readout.ReadoutError):
        readout.iq(time, broken, vin, vqp, vqn, window)
    with pytest.raises(readout.ReadoutError):
        readout.iq(time, vip[:-5], vin, vqp, vqn, window)
    with pytest.raises(readout.ReadoutError):
        readout.iq(time, vip, vin, vqp, vqn, (2 * PERIOD, 50 * PERIOD))
    with pytest.raises(readout.ReadoutError):
        readout.iq(time[::-1], vip, vin, vqp, vqn, window)
    with pytest.raises(readout.ReadoutError):
        readout.iq([], [], [], [], [], window)


def test_cal_equal_to_zero_capture_fails():
    refnet = readout.load_refnet(EXAMPLE)
    with pytest.raises(readout.ReadoutError):
        readout.detect(0.01 + 0.02j, 0.003 + 0.001j, 0.003 + 0.001j, refnet)
