"""IQ phase from sampled LO waveforms."""

import numpy as np

SAMPLES_PER_PERIOD = 256


def fourier(time, signal, frequency, start, periods):
    """Complex amplitude of SIGNAL at FREQUENCY over PERIODS whole periods from START."""
    grid = start + np.arange(periods * SAMPLES_PER_PERIOD) / (SAMPLES_PER_PERIOD * frequency)
    values = np.interp(grid, time, signal)
    return 2 * np.mean(values * np.exp(-2j * np.pi * frequency * grid))


def iq_phase(time, loi, loq, frequency):
    """How far LOQ lags LOI, in degrees within (-180, 180], over the whole periods of the window.

    The angle is taken between the fundamentals, so rising and falling edges both count.
    Raises ValueError on a window shorter than one period or on a signal with no fundamental.
    """
    time, loi, loq = (np.asarray(array, dtype=float) for array in (time, loi, loq))
    if not (time.ndim == loi.ndim == loq.ndim == 1) or not (len(time) == len(loi) == len(loq)):
        raise ValueError("time, loi and loq must be one-dimensional and of equal length")
    if len(time) < 2 or not np.all(np.isfinite(time)) or not np.all(np.isfinite(loi)) \
            or not np.all(np.isfinite(loq)):
        raise ValueError("waveforms are empty or hold non-finite values")
    if not frequency > 0:
        raise ValueError(f"frequency {frequency} is not positive")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time is not strictly increasing")

    periods = int(np.floor((time[-1] - time[0]) * frequency * (1 + 1e-9)))
    if periods < 1:
        raise ValueError("window is shorter than one period")

    i = fourier(time, loi, frequency, time[0], periods)
    q = fourier(time, loq, frequency, time[0], periods)

    # a flat or aperiodic line has no fundamental to compare
    swing = max(np.ptp(loi), np.ptp(loq), 1e-12)
    if min(abs(i), abs(q)) < 0.05 * swing:
        raise ValueError("a waveform has no component at the LO frequency")

    lag = np.degrees(np.angle(i / q))
    return 180.0 if lag <= -180 else float(lag)


def phase_before(time, loi, loq, frequency, stop, periods=1):
    """How far LOQ lags LOI over PERIODS whole periods that end at STOP.

    The waveforms are interpolated onto the periods, so the window need not start or end on a
    simulator timepoint. Sparse timepoints at a fast corner would otherwise leave a slice cut
    from them just short of a whole period.
    """
    time = np.asarray(time, dtype=float)
    if not periods >= 1 or int(periods) != periods:
        raise ValueError(f"{periods} is not a whole number of periods")
    start = stop - periods / frequency
    if len(time) < 2 or start < time[0] or stop > time[-1]:
        raise ValueError(f"window {start:g} to {stop:g} s is not inside the waveforms")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    if np.any(np.diff(grid) <= 0):
        raise ValueError("time is not strictly increasing")
    values = [np.interp(grid, time, np.asarray(wave, dtype=float)) for wave in (loi, loq)]
    return iq_phase(grid, values[0], values[1], frequency)


def unwrap(phases):
    """Phases along a sweep, unwrapped in degrees."""
    return np.degrees(np.unwrap(np.radians(np.asarray(phases, dtype=float))))
