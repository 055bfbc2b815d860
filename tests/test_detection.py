import sys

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


def synthetic(rotation_deg=0.0, scale=1.0, tau=None, currents=None, swap=False, plan=None, step=STEP,
              ripple=None):
    """TIA waveforms for the six detection states, built backwards from the true Gamma.

    Each state's I and Q step to their target with time constant TAU (none for a clean step),
    ROTATION_DEG and SCALE distort load_45's Gamma at the antenna only, and CURRENTS maps a state to its
    supply current. With SWAP the zero and CAL states trade places. RIPPLE maps a state to a
    complex amplitude (A, B): I then carries A cos(wt) and Q B cos(wt) in that state, with phase
    0 at every whole LO period and the complex argument as a phase lead.
    """
    plan = plan or testbench.Plan(start=40e-9)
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

    time = np.arange(0, plan.stop + 1e-9, step)
    value = np.full(time.size, targets["zero"])
    current = np.zeros(time.size)
    wiggle_i, wiggle_q = np.zeros(time.size), np.zeros(time.size)
    for index, state in enumerate(plan.states):
        inside = (time >= plan.begin(index)) & ((time < plan.end(index)) | (state == plan.states[-1]))
        amplitude_i, amplitude_q = (ripple or {}).get(state, (0, 0))
        carrier = np.exp(2j * np.pi * testbench.F_LO * time[inside])
        wiggle_i[inside] = (amplitude_i * carrier).real
        wiggle_q[inside] = (amplitude_q * carrier).real
        begin = plan.begin(index)
        after = time >= begin
        previous = value[np.searchsorted(time, begin) - 1] if index else targets[state]
        if tau:
            value[after] = targets[state] + (previous - targets[state]) * np.exp(-(time[after] - begin) / tau)
        else:
            value[after] = targets[state]
        current[after] = -(currents or {}).get(state, 3e-3)
    i, q = value.real + wiggle_i, -value.imag + wiggle_q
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


# the report table

def test_report_puts_each_load_error_beside_its_gamma(tmp_path, capsys):
    true = 0.5 * np.exp(1j * np.radians(45))
    result = {"phase_error_deg": 2.5, "mag_error": 0.0224, "settle_ns": 22.0, "analog_power_mw": 3.8,
              "detected": {"load_45": 0.48 * np.exp(1j * np.radians(47.5)), "load_50": complex(0.01, 0.02)},
              "truth": {"load_45": true, "load_50": 0j}}
    detection.report(result, tmp_path)
    assert "phase_error_deg = 2.5" in capsys.readouterr().out
    lines = (tmp_path / "detect_gamma.txt").read_text().splitlines()
    assert "scikit-rf" in lines[0] and "element values" in lines[0]
    assert "phase error deg" in lines[1] and "mag error" in lines[1]
    row = lines[2].split()
    assert row[0] == "load_45"
    assert [float(word) for word in row[1:]] == pytest.approx([0.5, 45.0, 0.48, 47.5, 2.5, 0.02], abs=1e-3)
    # a matched load has no phase to judge, only its magnitude
    row = lines[3].split()
    assert row[0] == "load_50" and row[2] == "-" and row[5] == "-"
    assert float(row[6]) == pytest.approx(abs(complex(0.01, 0.02)), abs=1e-4)


# captures sampled at one LO phase

FINE = 4e-12


def expected_one_phase(result, ripple, phases):
    """Worst errors of single samples, from the window means and the ripple's own formula."""
    refnet, truth, means = result["refnet"], result["truth"], result["phasors"]

    def sampled(state, k):
        amplitude_i, amplitude_q = ripple.get(state, (0, 0))
        turn = np.exp(2j * np.pi * k / phases)
        return means[state] + complex((amplitude_i * turn).real, -(amplitude_q * turn).real)

    loads = [state for state in means if state.startswith("load_")]
    same, mixed = [], []
    for k in range(phases):
        same.append(readout.worst_errors(
            [readout.detect(sampled(load, k), sampled("zero", k), sampled("cal", k), refnet) for load in loads],
            [truth[load] for load in loads]))
    for a in range(phases):
        for b in range(phases):
            for c in range(phases):
                mixed.append(readout.worst_errors(
                    [readout.detect(sampled(load, c), sampled("zero", a), sampled("cal", b), refnet)
                     for load in loads], [truth[load] for load in loads]))
    return (max(p for p, _ in same), max(m for _, m in same), max(p for p, _ in mixed), max(m for _, m in mixed))


def test_a_common_ripple_cancels_at_one_phase_but_not_across_phases():
    ripple = {state: (3e-3, 1.5e-3 * np.exp(0.7j)) for state in testbench.STATES}
    waves, plan = synthetic(step=FINE, ripple=ripple)
    result = detection.measure(waves, plan, VDD)
    found = detection.one_phase(result, phases=8)
    assert found["ripple_i_mv"] == pytest.approx(6.0, abs=0.02)
    assert found["ripple_q_mv"] == pytest.approx(3.0, abs=0.02)
    assert found["one_phase_phase_error_deg"] < 0.05
    assert found["one_phase_mag_error"] < 5e-4
    same_phase, same_mag, mixed_phase, mixed_mag = expected_one_phase(result, ripple, 8)
    assert mixed_phase > 1.0 and mixed_mag > 0.01
    assert found["mixed_phase_phase_error_deg"] == pytest.approx(mixed_phase, abs=0.02)
    assert found["mixed_phase_mag_error"] == pytest.approx(mixed_mag, abs=2e-4)


@pytest.mark.parametrize("amplitudes", [(2e-3, 5e-3), (5e-3, 2e-3)])
def test_ripple_on_two_loads_gives_the_worse_one(amplitudes):
    ripple = {"load_135": (amplitudes[0], 0), "load_315": (0, amplitudes[1] * 1j)}
    waves, plan = synthetic(step=FINE, ripple=ripple)
    result = detection.measure(waves, plan, VDD)
    found = detection.one_phase(result)
    same_phase, same_mag, mixed_phase, mixed_mag = expected_one_phase(result, ripple, detection.SAMPLED_PHASES)
    assert same_phase > 0.3
    assert found["one_phase_phase_error_deg"] == pytest.approx(same_phase, abs=0.02)
    assert found["one_phase_mag_error"] == pytest.approx(same_mag, abs=2e-4)
    # no ripple in the zero and CAL states, so mixing their phases changes nothing
    assert found["mixed_phase_phase_error_deg"] == pytest.approx(same_phase, abs=0.02)
    assert found["ripple_i_mv"] < 0.01 and found["ripple_q_mv"] < 0.01


def test_ripple_is_read_in_the_cal_state():
    ripple = {"cal": (0, 4e-3), "load_45": (9e-3, 9e-3)}
    waves, plan = synthetic(step=FINE, ripple=ripple)
    found = detection.one_phase(detection.measure(waves, plan, VDD))
    assert found["ripple_i_mv"] < 0.01
    assert found["ripple_q_mv"] == pytest.approx(8.0, abs=0.03)


def test_one_phase_needs_two_phases_and_whole_waveforms():
    waves, plan = synthetic()
    result = detection.measure(waves, plan, VDD)
    with pytest.raises(ValueError):
        detection.one_phase(result, phases=1)
    short = dict(result, waves={name: values[: values.size - 2000] for name, values in waves.items()})
    with pytest.raises(readout.ReadoutError):
        detection.one_phase(short)


# shorter averaging windows, cut from a longer run

RECORDED = testbench.Plan(start=40e-9, averaging=36 * testbench.T_LO)

def test_shortened_run_reads_as_a_short_run():
    ripple = {state: (3e-3, 2e-3) for state in testbench.STATES}
    waves, plan = synthetic(step=FINE, tau=4e-9, ripple=ripple, plan=RECORDED)
    cut, short = detection.shortened(waves, plan, 12 * testbench.T_LO)
    assert short.segment == pytest.approx(testbench.SETTLE + 12 * testbench.T_LO)
    assert np.all(np.diff(cut["time"]) > 0)
    result = detection.measure(cut, short, VDD)
    direct_waves, _ = synthetic(step=FINE, tau=4e-9, ripple=ripple, plan=short)
    direct = detection.measure(direct_waves, short, VDD)
    for state in plan.states:
        assert result["phasors"][state] == pytest.approx(direct["phasors"][state], abs=1e-8)
    assert result["settle_ns"] == pytest.approx(direct["settle_ns"], abs=0.05)
    assert detection.one_phase(result)["ripple_i_mv"] == pytest.approx(6.0, abs=0.02)


def test_shortened_run_keeps_the_ripple_in_phase():
    # a ripple only in the load states cancels at one phase only if the cut keeps it in phase
    ripple = {state: (4e-3, 0) for state in testbench.STATES}
    waves, plan = synthetic(step=FINE, ripple=ripple, plan=RECORDED)
    cut, short = detection.shortened(waves, plan, 20 * testbench.T_LO)
    assert detection.one_phase(detection.measure(cut, short, VDD))["one_phase_phase_error_deg"] < 0.05


def test_shortening_by_part_of_a_period_or_lengthening_fails():
    waves, plan = synthetic(plan=RECORDED)
    with pytest.raises(ValueError):
        detection.shortened(waves, plan, 12.5 * testbench.T_LO)
    with pytest.raises(ValueError):
        detection.shortened(waves, plan, 40 * testbench.T_LO)


def test_saved_run_is_measured_again_at_each_window(tmp_path, monkeypatch, capsys):
    waves, plan = synthetic(step=FINE, tau=4e-9, plan=RECORDED)
    columns = ["vip", "vin", "vqp", "vqn", "i(vdd)"]
    np.savetxt(tmp_path / "detect.txt", np.column_stack([part for name in columns
                                                         for part in (waves["time"], waves[name])]))
    monkeypatch.setattr(sys, "argv", ["detection", str(tmp_path), "--periods", "36", "12"])
    assert detection.main() == 0
    rows = [line.split() for line in capsys.readouterr().out.splitlines()[1:]]
    assert [row[0] for row in rows] == ["36", "12"]
    for row in rows:
        assert float(row[1]) < 0.05 and row[4] == "0"
        assert float(row[5]) == pytest.approx(3e-3 * VDD * 1e3, rel=0.01)
    assert float(rows[0][8]) == 0.0 and float(rows[1][8]) < 0.01


def test_saved_run_that_is_missing_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sys, "argv", ["detection", str(tmp_path)])
    with pytest.raises(spice.SimulationError):
        detection.main()


def settles_ns(phasors, states, tau):
    """When a single-pole step of time constant TAU enters the band on I and on Q, worst state."""
    band = detection.SETTLE_BAND * abs(phasors["cal"] - phasors["zero"])
    parts = [abs(part) for a, b in zip(states, states[1:])
             for part in ((phasors[b] - phasors[a]).real, (phasors[b] - phasors[a]).imag)]
    return max(tau * np.log(max(part, band) / band) for part in parts) * 1e9


@pytest.mark.parametrize("periods", [36, round(testbench.WINDOW / testbench.T_LO)])
@pytest.mark.parametrize("tau_ns", [8.7, 9.0, 9.3, 9.35, 9.4, 9.45, 9.5, 10.0, 11.0, 13.0])
def test_state_that_settles_past_the_row_is_reported(periods, tau_ns):
    # A window of 16 periods reads the states near a 9.4 ns time constant (45 ns) as settled
    # in 37.5 ns, because its final-value parts are too short to see the decay.
    plan = testbench.Plan(start=40e-9, averaging=periods * testbench.T_LO)
    waves, plan = synthetic(tau=tau_ns * 1e-9, plan=plan, step=10e-12)
    result = detection.measure(waves, plan, VDD)
    assert settles_ns(result["phasors"], plan.states, tau_ns * 1e-9) > 40.5
    assert result["unsettled"]
    assert result["settle_ns"] == pytest.approx(plan.segment * 1e9)


@pytest.mark.parametrize("periods", [36, round(testbench.WINDOW / testbench.T_LO)])
def test_state_inside_the_row_is_timed(periods):
    plan = testbench.Plan(start=40e-9, averaging=periods * testbench.T_LO)
    waves, plan = synthetic(tau=8e-9, plan=plan, step=10e-12)
    result = detection.measure(waves, plan, VDD)
    expected = settles_ns(result["phasors"], plan.states, 8e-9)
    assert 37 < expected < 40
    assert not result["unsettled"]
    assert result["settle_ns"] == pytest.approx(expected, abs=0.1)
