"""Settling time of a sampled waveform after a step."""

import numpy as np


class SettleError(ValueError):
    pass


def _checked(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.size < 3 or value.shape != time.shape:
        raise SettleError("time and value are not matching sampled waveforms")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise SettleError("a sample is not finite")
    if np.any(np.diff(time) <= 0):
        raise SettleError("time does not increase")
    return time, value


def _mean(time, value, begin, stop):
    inside = (time > begin) & (time < stop)
    t = np.concatenate(([begin], time[inside], [stop]))
    v = np.concatenate(([np.interp(begin, time, value)], value[inside], [np.interp(stop, time, value)]))
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (stop - begin))


def final_value(time, value, start, stop, band, tail=0.2):
    """Final value from the last TAIL fraction of the window, extrapolated to the end of the decay.

    The tail is split into three equal parts. A single-pole decay moves each part's mean by a
    constant ratio, so the rest of the decay follows as a geometric series. The plain mean of a
    tail that starts just after the step would sit inside the band of a waveform that has not
    settled, and the settling time would read short. A tail whose means still move by a quarter
    band and do not shrink is drifting, and raises.
    """
    time, value = _checked(time, value)
    begin = stop - tail * (stop - start)
    if not np.any((time > begin) & (time < stop)):
        raise SettleError("the tail of the window holds no sample")
    width = (stop - begin) / 3
    means = [_mean(time, value, begin + k * width, begin + (k + 1) * width) for k in range(3)]
    first, second = means[1] - means[0], means[2] - means[1]
    if abs(second) <= 1e-3 * band:
        return means[2]
    ratio = second / first if first != 0 else np.inf
    if 0 < ratio < 0.8:
        return means[2] + second * ratio / (1 - ratio)
    if abs(second) > band / 4:
        raise SettleError("the final value is still drifting")
    return float(np.mean(means))


def settling_time(time, value, start, stop, band, tail=0.2):
    """Time from the step at START until VALUE stays within BAND of its final value.

    The final value comes from the last TAIL of the window up to STOP (see final_value). A
    waveform that is still outside the band in that tail has not settled, and raises.
    """
    time, value = _checked(time, value)
    if not band > 0:
        raise SettleError("the band must be positive")
    if not 0 < tail < 1:
        raise SettleError("the tail must be a fraction of the window")
    if not (time[0] <= start < stop <= time[-1]):
        raise SettleError(f"window {start:g} to {stop:g} is not inside the waveform")
    final = final_value(time, value, start, stop, band, tail)
    inside = (time >= start) & (time <= stop)
    t = time[inside]
    error = np.abs(value[inside] - final)
    if t.size < 3:
        raise SettleError("the window holds too few samples")
    outside = np.nonzero(error > band)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == t.size - 1 or t[last] >= stop - tail * (stop - start):
        raise SettleError("the waveform has not settled within the window")
    # interpolate the final crossing into the band
    fraction = (error[last] - band) / (error[last] - error[last + 1])
    return float(t[last] + fraction * (t[last + 1] - t[last]) - start)


def worst_settling(time, value, steps, band, tail=0.2):
    """Worst settling time over several steps, each a (start, stop) window, and its index."""
    steps = list(steps)
    if not steps:
        raise SettleError("no steps given")
    times = [settling_time(time, value, start, stop, band, tail) for start, stop in steps]
    index = int(np.argmax(times))
    return times[index], index


def period_average(time, value, period, step=None):
    """VALUE averaged over a sliding window of one PERIOD, on a uniform grid.

    The TIA outputs carry a ripple at the LO frequency that the readout averages away, so
    settling is judged on this average. Returns the grid (window centres) and the average.
    """
    time, value = _checked(time, value)
    if not period > 0 or time[-1] - time[0] < 2 * period:
        raise SettleError("the waveform is shorter than two periods")
    step = period / 64 if step is None else step
    grid = np.arange(time[0], time[-1], step)
    samples = np.interp(grid, time, value)
    width = int(round(period / step))
    cumulative = np.concatenate(([0.0], np.cumsum(samples)))
    average = (cumulative[width:] - cumulative[:-width]) / width
    centres = grid[:average.size] + (width - 1) * step / 2
    return centres, average
