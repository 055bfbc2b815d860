import numpy as np
import pytest

from decal import detection, spice


def test_repeated_timepoints_are_dropped():
    waves = {"time": np.array([0.0, 1.0, 1.0, 2.0, 3.0, 3.0]), "vip": np.array([0, 1, 5, 2, 3, 7.0])}
    kept = detection.increasing(waves)
    assert list(kept["time"]) == [0.0, 1.0, 2.0, 3.0]
    assert list(kept["vip"]) == [0, 1, 2, 3]


def test_time_running_backwards_fails():
    waves = {"time": np.array([0.0, 2.0, 1.0, 3.0]), "vip": np.zeros(4)}
    with pytest.raises(spice.SimulationError):
        detection.increasing(waves)


# synthetic detection runs with known answers

from decal import readout, testbench  # noqa: E402

VDD = 1.2
STEP = 20e-12


def synthetic(rotation_deg=0.0, scale=1.0, tau=None, currents=None, swap=False):
    """TIA waveforms for the six detection states, built backwards from the true Gamma.

    Each state's I and Q step to their target with time constant TAU (none for a clean step),
    ROTATION_DEG and SCALE distort load_45's Gamma at the antenna only, and CURRENTS maps a state to its
    supply current. With SWAP the zero and CAL states trade places.
    """
    plan = testbench.Plan(start=40e-9)
    refnet = readout.load_refnet()
    truth = detection.true_gammas()
    v0, vcal = complex(0.031, -0.012), complex(0.22, 0.17)
    targets = {"zero": v0, "cal": vcal}
    for state, gamma in truth.items():
        if state == "load_45":
            gamma = gamma * scale * np.exp(1j * np.radians(rotation_deg))
        at_xa = readout.embed(gamma, refnet["s_ant"])
        targets[state] = v0 + (vcal - v0) * at_xa / refnet["gamma_cal"]
    if swap:
        targets["zero"], targets["cal"] = targets["cal"], targets["zero"]

    time = np.arange(0, plan.stop + 1e-9, STEP)
    value = np.full(time.size, targets["zero"])
    current = np.zeros(time.size)
    for index, state in enumerate(plan.states):
        begin = plan.begin(index)
        after = time >= begin
        previous = value[np.searchsorted(time, begin) - 1] if index else targets[state]
        if tau:
            value[after] = targets[state] + (previous - targets[state]) * np.exp(-(time[after] - begin) / tau)
        else:
            value[after] = targets[state]
        current[after] = -(currents or {}).get(state, 3e-3)
    i, q = value.real, -value.imag
    waves = {"time": time, "vip": VDD / 2 + i / 2, "vin": VDD / 2 - i / 2,
             "vqp": VDD / 2 + q / 2, "vqn": VDD / 2 - q / 2, "i(vdd)": current}
    return waves, plan


def test_measure_reads_the_true_gamma_back():
    waves, plan = synthetic()
    result = detection.measure(waves, plan, VDD)
    # the averaging window ends on the next state's switching edge, which costs a little
    assert result["phase_error_deg"] < 0.05
    assert result["mag_error"] < 5e-4
    # a clean step still spreads over the one-period average
    assert result["settle_ns"] == pytest.approx(0.5 * testbench.T_LO * 1e9, abs=0.05)


def test_measure_sees_a_known_phase_and_magnitude_error():
    waves, plan = synthetic(rotation_deg=5.0)
    assert detection.measure(waves, plan, VDD)["phase_error_deg"] == pytest.approx(5.0, abs=0.2)
    waves, plan = synthetic(scale=1.1)
    assert detection.measure(waves, plan, VDD)["mag_error"] == pytest.approx(0.05, abs=0.01)


def test_swapped_zero_and_cal_fail():
    waves, plan = synthetic(swap=True)
    result = detection.measure(waves, plan, VDD)
    assert result["phase_error_deg"] > 20 or result["mag_error"] > 0.1


def test_settling_is_timed_from_each_state_with_a_one_percent_band():
    tau = 5e-9
    waves, plan = synthetic(tau=tau)
    result = detection.measure(waves, plan, VDD)
    # the largest step between states, against 1% of the CAL reference
    phasors = result["phasors"]
    band = 0.01 * abs(phasors["cal"] - phasors["zero"])
    states = plan.states
    steps = [abs(phasors[b] - phasors[a]) for a, b in zip(states, states[1:])]
    expected = max(tau * np.log(max(step, band) / band) for step in steps)
    # I and Q are judged apart, so a step may settle a little sooner on one of them
    assert result["settle_ns"] <= expected * 1e9 + 0.3
    assert result["settle_ns"] >= 0.7 * expected * 1e9


def test_power_is_the_mean_over_the_load_states():
    currents = {"zero": 9e-3, "cal": 9e-3, "load_45": 2e-3, "load_135": 3e-3, "load_225": 3e-3,
                "load_315": 4e-3}
    waves, plan = synthetic(currents=currents)
    assert detection.measure(waves, plan, VDD)["analog_power_mw"] == pytest.approx(3e-3 * VDD * 1e3, rel=0.02)


def test_segment_too_short_for_the_settling_row_fails():
    waves, plan = synthetic()
    short = testbench.Plan(start=plan.start, segment=40e-9)
    with pytest.raises(ValueError):
        detection.measure(waves, short, VDD)
