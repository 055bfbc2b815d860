import math

import numpy as np
import pytest

from decal import settle


def exponential(tau, start=10e-9, stop=200e-9, height=1.0, points=4001):
    time = np.linspace(0, stop, points)
    value = np.where(time < start, 0.0, height * (1 - np.exp(-(time - start) / tau)))
    return time, value


def test_exponential_settles_at_known_time():
    time, value = exponential(6.5e-9)
    found = settle.settling_time(time, value, 10e-9, 200e-9, band=0.01)
    assert found == pytest.approx(6.5e-9 * math.log(100), rel=0.02)


def test_twice_the_time_constant_is_seen():
    time, value = exponential(13e-9)
    found = settle.settling_time(time, value, 10e-9, 200e-9, band=0.01)
    assert found == pytest.approx(13e-9 * math.log(100), rel=0.02)
    assert found > 1.8 * 6.5e-9 * math.log(100)


def test_falling_step():
    time, value = exponential(5e-9, height=-0.3)
    found = settle.settling_time(time, value, 10e-9, 200e-9, band=0.003)
    assert found == pytest.approx(5e-9 * math.log(100), rel=0.02)


def test_settled_waveform_gives_zero():
    time = np.linspace(0, 100e-9, 501)
    assert settle.settling_time(time, np.full(time.size, 0.4), 10e-9, 100e-9, band=0.01) == 0.0


def two_steps(first_tau, second_tau):
    time = np.linspace(0, 400e-9, 8001)
    value = np.zeros(time.size)
    for start, tau, height in ((0.0, first_tau, 1.0), (200e-9, second_tau, -0.5)):
        after = time >= start
        value[after] += height * (1 - np.exp(-(time[after] - start) / tau))
    return time, value


def test_worst_of_unequal_steps_in_both_orders():
    steps = [(0.0, 200e-9), (200e-9, 400e-9)]
    time, value = two_steps(4e-9, 9e-9)
    worst, index = settle.worst_settling(time, value, steps, band=0.005)
    assert index == 1
    assert worst == pytest.approx(9e-9 * math.log(100), rel=0.03)
    time, value = two_steps(9e-9, 4e-9)
    worst, index = settle.worst_settling(time, value, steps, band=0.005)
    assert index == 0
    assert worst == pytest.approx(9e-9 * math.log(200), rel=0.03)


def test_unsettled_waveform_fails():
    time, value = exponential(100e-9)
    with pytest.raises(settle.SettleError):
        settle.settling_time(time, value, 10e-9, 200e-9, band=0.01)


def test_ringing_in_the_tail_fails():
    time = np.linspace(0, 200e-9, 4001)
    value = 1 + 0.05 * np.sin(2 * np.pi * 50e6 * time)
    with pytest.raises(settle.SettleError):
        settle.settling_time(time, value, 10e-9, 200e-9, band=0.01)


@pytest.mark.parametrize("change", ["nan", "short", "backwards", "window", "band", "empty"])
def test_garbled_input_fails(change):
    time, value = exponential(6.5e-9)
    start, stop, band = 10e-9, 200e-9, 0.01
    if change == "nan":
        value = value.copy()
        value[50] = np.nan
    elif change == "short":
        value = value[:-1]
    elif change == "backwards":
        time = time[::-1]
    elif change == "window":
        stop = 300e-9
    elif change == "band":
        band = 0.0
    else:
        time, value = [], []
    with pytest.raises(settle.SettleError):
        settle.settling_time(time, value, start, stop, band)


def test_no_steps_fails():
    time, value = exponential(6.5e-9)
    with pytest.raises(settle.SettleError):
        settle.worst_settling(time, value, [], band=0.01)


def test_period_average_removes_the_ripple():
    period = 1 / 2.4e9
    time = np.linspace(0, 40e-9, 40001)
    ripple = 0.005 * np.sin(2 * np.pi * time / period)
    step = np.where(time > 10e-9, 0.1 * (1 - np.exp(-(time - 10e-9) / 2e-9)), 0.0)
    grid, average = settle.period_average(time, step + ripple, period)
    # away from the kink at the step, the average follows the step without the ripple
    smooth = grid > 11e-9
    assert np.max(np.abs(average - np.interp(grid, time, step))[smooth]) < 2e-4
    # the raw waveform never stays in a 1 mV band, its period average does
    with pytest.raises(settle.SettleError):
        settle.settling_time(time, step + ripple, 10e-9, 40e-9, 1e-3)
    settled = settle.settling_time(grid, average, 10e-9, 39e-9, 1e-3)
    assert abs(settled - 2e-9 * np.log(100)) < 0.3e-9


def test_period_average_of_a_short_waveform_fails():
    with pytest.raises(settle.SettleError):
        settle.period_average([0, 1e-10, 2e-10], [0, 1, 0], 1 / 2.4e9)


def single_pole_state(settles_ns):
    """A 55 ns state whose final-value window is its last 15 ns, so it starts 40 ns after the
    step, holding a single-pole step that enters the 1% band SETTLES_NS after it."""
    tau = settles_ns * 1e-9 / math.log(100)
    return exponential(tau, start=10e-9, stop=65e-9, points=6001)


def test_single_pole_step_inside_the_row():
    time, value = single_pole_state(39.0)
    found = settle.settling_time(time, value, 10e-9, 65e-9, band=0.01, tail=15 / 55)
    assert found == pytest.approx(39e-9, abs=0.3e-9)


def test_single_pole_step_beyond_the_row():
    # still outside the band once the final-value window has begun, so it cannot pass
    time, value = single_pole_state(41.0)
    with pytest.raises(settle.SettleError):
        settle.settling_time(time, value, 10e-9, 65e-9, band=0.01, tail=15 / 55)


def test_drifting_final_value_fails():
    time = np.linspace(0, 100e-9, 2001)
    value = 0.5 + 1e6 * time
    with pytest.raises(settle.SettleError):
        settle.final_value(time, value, 10e-9, 100e-9, band=0.01)
