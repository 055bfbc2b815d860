"""Antenna reflection coefficient from the TIA outputs of DECAL."""

import json
import math
import pathlib

import numpy as np

DATA = pathlib.Path(__file__).resolve().parent / "data"
REFNET = DATA / "refnet_tt.json"


class ReadoutError(ValueError):
    pass


def _waveform(name, values, length=None):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < 2:
        raise ReadoutError(f"{name} is not a sampled waveform")
    if length is not None and array.size != length:
        raise ReadoutError(f"{name} has {array.size} samples, {length} expected")
    if not np.all(np.isfinite(array)):
        raise ReadoutError(f"{name} holds a value that is not finite")
    return array


def window_mean(time, value, window):
    """Time-weighted mean of VALUE over WINDOW = (start, stop), for unevenly spaced samples."""
    time = _waveform("time", time)
    value = _waveform("value", value, time.size)
    if np.any(np.diff(time) <= 0):
        raise ReadoutError("time does not increase")
    start, stop = (float(edge) for edge in window)
    if not start < stop or start < time[0] or stop > time[-1]:
        raise ReadoutError(f"window {start:g} to {stop:g} s is not inside {time[0]:g} to {time[-1]:g} s")
    inside = (time > start) & (time < stop)
    if not np.any(inside):
        raise ReadoutError("window holds no sample")
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (stop - start))


def iq(time, vip, vin, vqp, vqn, window):
    """Mean I = VIP - VIN and Q = VQP - VQN over a window."""
    time = _waveform("time", time)
    signals = {name: _waveform(name, values, time.size)
               for name, values in (("vip", vip), ("vin", vin), ("vqp", vqp), ("vqn", vqn))}
    i = window_mean(time, signals["vip"] - signals["vin"], window)
    q = window_mean(time, signals["vqp"] - signals["vqn"], window)
    return i, q


def phasor(i, q):
    """The detected phasor. Q lags I, so we take I - jQ; I + jQ would mirror every phase."""
    return complex(i, -q)


def gamma_from_z(z, z0=50.0):
    return (z - z0) / (z + z0)


def z_from_gamma(gamma, z0=50.0):
    return z0 * (1 + gamma) / (1 - gamma)


def _complex(pair, name):
    if not isinstance(pair, (list, tuple)) or len(pair) != 2:
        raise ReadoutError(f"{name} is not a [re, im] pair")
    try:
        value = complex(float(pair[0]), float(pair[1]))
    except (TypeError, ValueError):
        raise ReadoutError(f"{name} is not numeric") from None
    if not (math.isfinite(value.real) and math.isfinite(value.imag)):
        raise ReadoutError(f"{name} is not finite")
    return value


def load_refnet(path=REFNET):
    """Gamma_cal at XA and the two-port of S_ANT (port 1 at XA, port 2 at ANT) from a refnet AC run."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ReadoutError(f"{path} is missing")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ReadoutError(f"{path} is not JSON: {error}") from None
    for key in ("generated_by", "corner", "freq_hz", "gamma_cal", "s_ant"):
        if key not in data:
            raise ReadoutError(f"{path} has no {key}")
    rows = data["s_ant"]
    if not isinstance(rows, list) or len(rows) != 2 or any(not isinstance(row, list) or len(row) != 2 for row in rows):
        raise ReadoutError(f"{path}: s_ant is not 2 x 2")
    s = np.array([[_complex(rows[i][j], f"s_ant[{i}][{j}]") for j in range(2)] for i in range(2)])
    if abs(s[0, 1] * s[1, 0]) < 1e-6:
        raise ReadoutError(f"{path}: S_ANT passes no signal")
    gamma_cal = _complex(data["gamma_cal"], "gamma_cal")
    if not 0.05 < abs(gamma_cal) < 1:
        raise ReadoutError(f"{path}: |gamma_cal| = {abs(gamma_cal):.3f} is no usable reference")
    return {"corner": data["corner"], "freq_hz": float(data["freq_hz"]), "gamma_cal": gamma_cal, "s_ant": s}


def gamma_xa(v, v0, vcal, gamma_cal):
    """Single-point calibration: the zero capture V0 removes offsets, the CAL capture the complex gain."""
    span = vcal - v0
    if abs(span) < 1e-12 or abs(span) < 1e-3 * max(abs(vcal), abs(v0)):
        raise ReadoutError("the CAL capture does not differ from the zero capture")
    return (v - v0) / span * gamma_cal


def deembed(gamma_at_xa, s):
    """Gamma at ANT from Gamma at XA through S_ANT, with port 1 at XA and port 2 at ANT.

    This inverts equation (11) of the reference (Section II), whose port 1 faces the antenna.
    Note that the equation is printed there with a minus sign in front of s12 s21, which
    contradicts its own equation (12); we use the plus sign of the textbook form, and scikit-rf
    agrees with it in the tests.
    """
    s = np.asarray(s, dtype=complex)
    difference = gamma_at_xa - s[0, 0]
    return difference / (s[0, 1] * s[1, 0] + s[1, 1] * difference)


def embed(gamma_at_ant, s):
    """Gamma at XA seen through S_ANT with the antenna on port 2."""
    s = np.asarray(s, dtype=complex)
    return s[0, 0] + s[0, 1] * s[1, 0] * gamma_at_ant / (1 - s[1, 1] * gamma_at_ant)


def detect(v, v0, vcal, refnet):
    """Gamma at the antenna pin from the antenna, zero and CAL phasors."""
    return deembed(gamma_xa(v, v0, vcal, refnet["gamma_cal"]), refnet["s_ant"])


def phase_error_deg(measured, true):
    """Absolute phase difference, wrapped to at most 180 degrees."""
    if abs(measured) == 0 or abs(true) == 0:
        raise ReadoutError("a zero reflection coefficient has no phase")
    difference = math.degrees(np.angle(measured / true))
    return abs((difference + 180.0) % 360.0 - 180.0)


def magnitude_error(measured, true):
    return abs(abs(measured) - abs(true))


def errors(measured, true):
    """Phase and magnitude error of one load. A matched load (true Gamma 0) has no phase, so
    its phase error is None and only its magnitude error counts."""
    phase = None if true == 0 else phase_error_deg(measured, true)
    return phase, magnitude_error(measured, true)


def worst_errors(measured, true):
    """Worst phase and magnitude errors over matching lists of detected and true values.

    A matched load adds its magnitude error alone. With no load that has a phase, there is
    no phase figure to give, and that raises.
    """
    measured = list(measured)
    true = list(true)
    if not measured or len(measured) != len(true):
        raise ReadoutError("detected and true values do not pair up")
    pairs = [errors(m, t) for m, t in zip(measured, true)]
    phases = [phase for phase, _ in pairs if phase is not None]
    if not phases:
        raise ReadoutError("every true Gamma is zero, so no phase error can be judged")
    return max(phases), max(magnitude for _, magnitude in pairs)


def samples(time, vip, vin, vqp, vqn, at):
    """I = VIP - VIN and Q = VQP - VQN at the times AT, as a sampling ADC would take them."""
    time = _waveform("time", time)
    if np.any(np.diff(time) <= 0):
        raise ReadoutError("time does not increase")
    at = np.atleast_1d(np.asarray(at, dtype=float))
    if at.size == 0 or np.any(at < time[0]) or np.any(at > time[-1]):
        raise ReadoutError("a sampling time lies outside the waveform")
    signals = {name: _waveform(name, values, time.size)
               for name, values in (("vip", vip), ("vin", vin), ("vqp", vqp), ("vqn", vqn))}
    i = np.interp(at, time, signals["vip"] - signals["vin"])
    q = np.interp(at, time, signals["vqp"] - signals["vqn"])
    return i, q
