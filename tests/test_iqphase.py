import numpy as np
import pytest

from decal.iqphase import iq_phase, phase_before, unwrap

FREQUENCY = 2.4e9
PERIOD = 1 / FREQUENCY


def square(time, lag_deg, duty=0.5, edge=50e-12):
    """Rail-to-rail clock with linear edges, delayed by LAG_DEG of a period."""
    phase = (time * FREQUENCY - lag_deg / 360) % 1
    ramp = edge * FREQUENCY
    high = np.clip(phase / ramp, 0, 1)
    low = np.clip((phase - duty) / ramp, 0, 1)
    return 1.2 * (high - low)


def waveforms(lag_deg, start=0.0, periods=4, points=4000):
    time = start + np.linspace(0, periods * PERIOD, points)
    return time, square(time, 0), square(time, lag_deg)


@pytest.mark.parametrize("lag", [10.0, 45.0, 90.0, 135.0])
def test_known_lag(lag):
    assert iq_phase(*waveforms(lag), FREQUENCY) == pytest.approx(lag, abs=0.05)


def test_lead_is_negative():
    assert iq_phase(*waveforms(-30.0), FREQUENCY) == pytest.approx(-30.0, abs=0.05)


def test_swapped_inputs_flip_sign():
    time, loi, loq = waveforms(60.0)
    assert iq_phase(time, loq, loi, FREQUENCY) == pytest.approx(-60.0, abs=0.05)


def test_both_edges_count():
    # a late falling edge alone moves the fundamental by half its delay
    time = np.linspace(0, 4 * PERIOD, 8000)
    loi = square(time, 0)
    loq = square(time, 0, duty=0.5 + 20 / 360)
    assert iq_phase(time, loi, loq, FREQUENCY) == pytest.approx(10.0, abs=0.1)


def test_crossing_180_wraps_and_unwraps():
    phases = [iq_phase(*waveforms(lag), FREQUENCY) for lag in (170.0, 190.0)]
    assert phases[0] == pytest.approx(170.0, abs=0.05)
    assert phases[1] == pytest.approx(-170.0, abs=0.05)
    assert unwrap(phases)[1] == pytest.approx(190.0, abs=0.05)


def test_unequal_windows():
    # a partial period at the end is dropped, so 3.6 periods reads as 3
    short = iq_phase(*waveforms(75.0, start=1e-9, periods=3.6, points=3000), FREQUENCY)
    long = iq_phase(*waveforms(75.0, start=0.3e-9, periods=7, points=9000), FREQUENCY)
    assert short == pytest.approx(75.0, abs=0.05)
    assert long == pytest.approx(75.0, abs=0.05)


def test_window_shorter_than_a_period_raises():
    with pytest.raises(ValueError):
        iq_phase(*waveforms(30.0, periods=0.8), FREQUENCY)


def test_missing_input_raises():
    time, loi, loq = waveforms(30.0)
    with pytest.raises(ValueError):
        iq_phase(time, loi, loq[:-10], FREQUENCY)
    with pytest.raises(ValueError):
        iq_phase([], [], [], FREQUENCY)


def test_garbled_input_raises():
    time, loi, loq = waveforms(30.0)
    loq = loq.copy()
    loq[100] = np.nan
    with pytest.raises(ValueError):
        iq_phase(time, loi, loq, FREQUENCY)
    with pytest.raises(ValueError):
        iq_phase(time[::-1], loi, loi, FREQUENCY)
    with pytest.raises(ValueError):
        iq_phase(time, loi, np.full_like(loi, 0.6), FREQUENCY)


def test_whole_periods_from_sparse_timepoints():
    # timepoints 23 ps apart never span a whole period exactly, so a slice cut from them
    # would be just short of one
    time = np.arange(0, 6 * PERIOD, 23e-12)
    loi, loq = square(time, 0), square(time, 60.0)
    stop = time[-1] - 0.3 * PERIOD
    assert phase_before(time, loi, loq, FREQUENCY, stop) == pytest.approx(60.0, abs=1.0)
    assert phase_before(time, loi, loq, FREQUENCY, stop, periods=3) == pytest.approx(60.0, abs=1.0)


def test_window_outside_the_waveforms_raises():
    time, loi, loq = waveforms(30.0, periods=2)
    with pytest.raises(ValueError):
        phase_before(time, loi, loq, FREQUENCY, time[-1], periods=3)
    with pytest.raises(ValueError):
        phase_before(time, loi, loq, FREQUENCY, time[-1], periods=1.5)
