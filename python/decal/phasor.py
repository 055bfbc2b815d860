"""Per-corner vector budget of the detected Gamma error, from a phasor model of the bench network."""

import argparse
import itertools
import math
from dataclasses import dataclass, replace

import numpy as np

from decal import loads, readout

FREQ_HZ = 2.4e9
OMEGA = 2 * math.pi * FREQ_HZ

# bench network, as in the hybrid and PA subcircuits of the benches
L_A, R_A = 2.6073e-9, 4.892
L_O, R_O = 0.066746e-9, 0.7828
L_S, R_S = 2.9e-9, 4.287
K_AO, K_AS, K_OS = 0.99, 0.85, 0.85
R_PA = 30.0
C_TUNE = 2.5e-12
AMPLITUDE = 0.49
R_OPT = 8.0
R_CAL = 150.0
TAP_FF = 100.0

# refnet at tt, estimated until its AC bench gives the corner values
SWITCH_OHM = 2.3
SWITCH_XA_FF = 125.0
SWITCH_ANT_FF = 125.0
CAL_FF = 250.0


@dataclass(frozen=True)
class Corner:
    name: str
    res: float = 1.0
    cap: float = 1.0
    switch: float = 1.0
    tau_ns: float = 6.5


# Sheet resistance and cap_cmim at plus and minus 10% follow the locked res and cap corners.
# The switch resistance and TIA time constants are estimates until the block benches report them.
CORNERS = (
    Corner("tt"),
    Corner("ss_cold", res=1.1, cap=1.1, switch=1.35, tau_ns=9.0),
    Corner("ss_hot", res=1.1, cap=1.1, switch=1.5, tau_ns=9.5),
    Corner("ff_cold", res=0.9, cap=0.9, switch=0.75, tau_ns=5.0),
    Corner("ff_hot", res=0.9, cap=0.9, switch=0.85, tau_ns=5.5),
)


@dataclass(frozen=True)
class BlockErrors:
    iq_phase_deg: float = 3.9
    iq_gain: float = 0.03
    hd3_at_0p7: float = 0.01
    offset_fraction: float = 0.006
    settle_ns: float = 40.0
    window_ns: float = 20.0


NONE = BlockErrors(0.0, 0.0, 0.0, 0.0, 1e9, 20.0)


def tap_voltage(z_xa, r_opt=R_OPT, y_tap=1j * OMEGA * TAP_FF * 1e-15, amplitude=AMPLITUDE):
    """Tap voltage of the tapped hybrid with the PA on, by nodal analysis at 2.4 GHz."""
    nodes = ["xa", "na", "xt", "no", "xo", "sp", "ns", "sn"]
    index = {name: k for k, name in enumerate(nodes)}
    inductors = [("xa", "na", L_A), ("xt", "no", L_O), ("sp", "ns", L_S)]
    coupling = {(0, 1): K_AO, (0, 2): K_AS, (1, 2): K_OS}
    size = len(nodes) + len(inductors)
    matrix = np.zeros((size, size), dtype=complex)
    source = np.zeros(size, dtype=complex)

    def admittance(a, b, y):
        for p, q, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
            if p is not None and q is not None:
                matrix[index[p], index[q]] += sign * y

    admittance("na", "xt", 1 / R_A)
    admittance("no", "xo", 1 / R_O)
    admittance("ns", "sn", 1 / R_S)
    admittance("xa", None, 1 / z_xa)
    admittance("xo", None, 1 / r_opt)
    admittance("xt", None, y_tap)
    admittance("sp", None, 1 / R_PA)
    admittance("sn", None, 1 / R_PA)
    admittance("sp", "sn", 1j * OMEGA * C_TUNE)
    source[index["sp"]] = amplitude / 2 / R_PA
    source[index["sn"]] = -amplitude / 2 / R_PA

    for k, (a, b, inductance) in enumerate(inductors):
        row = len(nodes) + k
        matrix[index[a], row] += 1
        matrix[index[b], row] -= 1
        matrix[row, index[a]] += 1
        matrix[row, index[b]] -= 1
        for j, (_, _, other) in enumerate(inductors):
            k_value = 1.0 if j == k else coupling[tuple(sorted((j, k)))]
            matrix[row, len(nodes) + j] -= 1j * OMEGA * k_value * math.sqrt(inductance * other)
    return complex(np.linalg.solve(matrix, source)[index["xt"]])


def switch_sparameters(corner=CORNERS[0]):
    """S_ANT in the antenna state: port 1 at XA, port 2 at ANT."""
    r = SWITCH_OHM * corner.switch
    y_xa = 1j * OMEGA * SWITCH_XA_FF * 1e-15 * corner.cap
    y_ant = 1j * OMEGA * SWITCH_ANT_FF * 1e-15 * corner.cap
    abcd = np.array([[1, 0], [y_xa, 1]]) @ np.array([[1, r], [0, 1]]) @ np.array([[1, 0], [y_ant, 1]])
    (a, b), (c, d) = abcd
    z0 = loads.Z0
    denominator = a + b / z0 + c * z0 + d
    return np.array([[a + b / z0 - c * z0 - d, 2 * (a * d - b * c)],
                     [2.0, -a + b / z0 - c * z0 + d]]) / denominator


def cal_z(corner=CORNERS[0]):
    return 1 / (1 / (R_CAL * corner.res) + 1j * OMEGA * CAL_FF * 1e-15 * corner.cap)


def detector(taps, gain_phase, errors, a3):
    """Phasors I - jQ of square-LO mixers on the tap, with the gm's cubic and the IQ errors.

    A cubic puts a third harmonic on the tap, which the third harmonic of the square LO brings
    down to DC, so both products are kept. Higher LO harmonics meet no tap harmonic.
    """
    taps = np.asarray(taps, dtype=complex) * np.exp(1j * gain_phase)
    amplitude = np.abs(taps)
    phase = np.angle(taps)
    fundamental = amplitude + 0.75 * a3 * amplitude ** 3
    third = 0.25 * a3 * amplitude ** 3

    def mixed(lo_lag):
        return 2 / np.pi * (fundamental * np.cos(phase + lo_lag) - third / 3 * np.cos(3 * (phase + lo_lag)))

    i = mixed(0.0)
    q = mixed(np.pi / 2 + math.radians(errors.iq_phase_deg)) * (1 + errors.iq_gain)
    return i - 1j * q


def settled(values, corner, errors):
    """Each capture keeps a share of the one before it, as the TIAs settle exponentially."""
    tau = corner.tau_ns
    start, width = errors.settle_ns, errors.window_ns
    share = tau / width * (math.exp(-start / tau) - math.exp(-(start + width) / tau))
    result = np.array(values, dtype=complex)
    for k in range(1, len(result)):
        result[k] = values[k] + share * (values[k - 1] - values[k])
    return result


def captures(corner, errors, phases=(45, 135, 225, 315), magnitude=0.5, tap=None, network=None):
    """Tap phasors of the zero, CAL and antenna states at one corner, and the true Gamma at ANT."""
    y_tap = 1j * OMEGA * TAP_FF * 1e-15 * corner.cap if tap is None else tap
    if network is None:
        def network(z_xa):
            return tap_voltage(z_xa, R_OPT * corner.res, y_tap)
    s_corner = switch_sparameters(corner)
    s_tt = switch_sparameters(CORNERS[0])
    true = [load.target for load in loads.bench_loads(magnitude, phases)]
    z_states = [cal_z(corner)] + [readout.z_from_gamma(readout.embed(g, s_corner)) for g in true]
    taps = np.array([0.0] + [network(z) for z in z_states])
    reference = abs(network(readout.z_from_gamma(readout.embed(0.7, s_tt))))
    a3 = -4 * errors.hd3_at_0p7 / reference ** 2 if reference > 0 else 0.0
    return taps, true, a3


def detected(taps, a3, corner, errors, gain_phase=0.0, offset_angle=0.0):
    """Detected Gamma at ANT for each antenna capture, read out with the refnet values at tt."""
    refnet_tt = {"gamma_cal": readout.gamma_from_z(cal_z(CORNERS[0])), "s_ant": switch_sparameters(CORNERS[0])}
    values = settled(detector(taps, gain_phase, errors, a3), corner, errors)
    drift = errors.offset_fraction * abs(values[1] - values[0]) * np.exp(1j * offset_angle)
    values[1:] += drift
    return [readout.detect(v, values[0], values[1], refnet_tt) for v in values[2:]]


def worst(corner, errors, tap=None, network=None, phases=(45, 135, 225, 315)):
    """Worst phase and magnitude error for each phase, over the path phase and the error signs."""
    taps, true, a3 = captures(corner, errors, phases, tap=tap, network=network)
    phase_worst = np.zeros(len(phases))
    magnitude_worst = np.zeros(len(phases))
    gain_phases = np.radians(np.arange(0, 360, 15))
    offset_angles = np.radians(np.arange(0, 360, 45)) if errors.offset_fraction else [0.0]
    iq_signs = [1, -1] if errors.iq_phase_deg else [1]
    gain_signs = [1, -1] if errors.iq_gain else [1]
    for gain_phase, offset_angle, iq_sign, gain_sign in itertools.product(
            gain_phases, offset_angles, iq_signs, gain_signs):
        drawn = replace(errors, iq_phase_deg=iq_sign * errors.iq_phase_deg, iq_gain=gain_sign * errors.iq_gain)
        gammas = detected(taps, a3, corner, drawn, gain_phase, offset_angle)
        for k, (g, t) in enumerate(zip(gammas, true)):
            phase_worst[k] = max(phase_worst[k], readout.phase_error_deg(g, t))
            magnitude_worst[k] = max(magnitude_worst[k], readout.magnitude_error(g, t))
    return phase_worst, magnitude_worst


def balanced(z_xa):
    """A perfectly balanced bridge: the tap is exactly proportional to Gamma at XA (22 mV at 0.5)."""
    return 0.044 * readout.gamma_from_z(z_xa)


# Each block term is shown alone on the balanced bridge; the network rows include its nominal residual.
TERMS = {
    "network, nominal": lambda corner: (replace(corner, res=1.0, cap=1.0, switch=1.0), NONE, None),
    "network, rppd (R_OPT and R_CAL track)": lambda corner: (replace(corner, cap=1.0, switch=1.0), NONE, None),
    "network, S_ANT, Gamma_cal and tap load": lambda corner: (replace(corner, res=1.0), NONE, None),
    "IQ phase error": lambda corner: (
        CORNERS[0], replace(NONE, iq_phase_deg=BlockErrors.iq_phase_deg), balanced),
    "I/Q gain imbalance": lambda corner: (CORNERS[0], replace(NONE, iq_gain=BlockErrors.iq_gain), balanced),
    "TIA settling": lambda corner: (
        replace(CORNERS[0], tau_ns=corner.tau_ns), replace(NONE, settle_ns=BlockErrors.settle_ns), balanced),
    "gm third order": lambda corner: (
        CORNERS[0], replace(NONE, hd3_at_0p7=BlockErrors.hd3_at_0p7), balanced),
    "residual offset": lambda corner: (
        CORNERS[0], replace(NONE, offset_fraction=BlockErrors.offset_fraction), balanced),
}


def main():
    parser = argparse.ArgumentParser(description="Detected Gamma error budget per corner")
    parser.add_argument("--tap-ff", type=float, default=TAP_FF, help="gm input capacitance at tt")
    parser.add_argument("--tap-kohm", type=float, default=0.0, help="gm input resistance, 0 for none")
    arguments = parser.parse_args()

    def tap(corner):
        y = 1j * OMEGA * arguments.tap_ff * 1e-15 * corner.cap
        return y + (1 / (arguments.tap_kohm * 1e3) if arguments.tap_kohm else 0)

    print(f"tap at |Gamma| 0.5 and 45 degrees, PA {AMPLITUDE} V: "
          f"{abs(tap_voltage(loads.gamma_to_z(0.5 * np.exp(1j * math.pi / 4)))) * 1e3:.1f} mV")
    print()
    print("| Term | " + " | ".join(corner.name for corner in CORNERS) + " |")
    print("|---|" + "---|" * len(CORNERS))
    for name, term in TERMS.items():
        cells = []
        for corner in CORNERS:
            term_corner, errors, network = term(corner)
            phase, magnitude = worst(term_corner, errors, tap=tap(term_corner), network=network)
            cells.append(f"{phase.max():.2f} deg, {magnitude.max():.4f}")
        print(f"| {name} | " + " | ".join(cells) + " |")
    print()

    print("| Corner | 45 | 135 | 225 | 315 | worst phase (deg) | worst magnitude |")
    print("|---|---|---|---|---|---|---|")
    overall = (0.0, 0.0, "")
    for corner in CORNERS:
        phase, magnitude = worst(corner, BlockErrors(), tap=tap(corner))
        cells = [f"{p:.2f} deg, {m:.4f}" for p, m in zip(phase, magnitude)]
        print(f"| {corner.name} | " + " | ".join(cells) + f" | {phase.max():.2f} | {magnitude.max():.4f} |")
        if phase.max() > overall[0]:
            overall = (phase.max(), overall[1], corner.name)
        overall = (overall[0], max(overall[1], magnitude.max()), overall[2])
    print()
    print(f"worst_phase_deg = {overall[0]:.2f} ({overall[2]})")
    print(f"worst_mag = {overall[1]:.4f}")


if __name__ == "__main__":
    main()
