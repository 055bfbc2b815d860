import importlib.util
import pathlib

import numpy as np
import pytest

POST = pathlib.Path(__file__).resolve().parents[1] / "benches" / "dtc_post.py"
spec = importlib.util.spec_from_file_location("dtc_post", POST)
dtc_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(dtc_post)

FREQUENCY = 2.4e9
PERIOD = 1 / FREQUENCY
HOLD = 3 * PERIOD
VDD = 1.2


def sweep(phase_of_code, samples_per_period=64, settle=None):
    """LO pair and code bits for all 256 codes, LOQ lagging LOI by phase_of_code(code).

    With SETTLE (seconds), each code's phase approaches its value with that time constant.
    """
    time = np.arange(int(256 * HOLD / PERIOD * samples_per_period)) * PERIOD / samples_per_period
    code = np.minimum((time // HOLD).astype(int), 255)
    lag = np.array([phase_of_code(c) for c in range(256)])[code]
    if settle:
        previous = np.array([phase_of_code(max(c - 1, 0)) for c in range(256)])[code]
        lag = lag + (previous - lag) * np.exp(-(time - code * HOLD) / settle)
    # steep tanh edges keep the sampled fundamental exact
    loi = VDD / 2 * (1 + np.tanh(8 * np.sin(2 * np.pi * FREQUENCY * time)))
    loq = VDD / 2 * (1 + np.tanh(8 * np.sin(2 * np.pi * FREQUENCY * time - np.radians(lag))))
    data = {"time": time, "loi": loi, "loq": loq}
    for bit in range(8):
        data[f"c{bit}"] = VDD * ((code >> bit) & 1)
    return data


def test_linear_sweep_known_answer():
    phases, moved, _ = dtc_post.sweep_phases(sweep(lambda code: 0.8 * code))
    assert moved < 0.05
    assert phases[0] == pytest.approx(0, abs=0.3)
    assert phases[255] == pytest.approx(204, abs=0.5)
    result = dtc_post.figures(phases)
    assert result["range_margin_deg"] == pytest.approx(90, abs=0.5)
    assert result["step_max_deg"] == pytest.approx(0.8, abs=0.3)


def test_sweep_unwraps_past_180():
    phases, _, _ = dtc_post.sweep_phases(sweep(lambda code: 1.2 * code))
    assert phases[200] == pytest.approx(240, abs=0.5)
    assert dtc_post.figures(phases)["phase_msb_deg"] == pytest.approx(153.6, abs=0.5)


def test_unsettled_code_shows_as_disagreement():
    # code 128 settles with a period's time constant, so its last two periods differ
    def phase(code):
        return 0.8 * code + (3.0 if code >= 128 else 0.0)

    data = sweep(phase)
    slow = sweep(phase, settle=PERIOD)
    keep = (data["time"] < 128 * HOLD) | (data["time"] >= 129 * HOLD)
    for name in ("loi", "loq"):
        slow[name] = np.where(keep, data[name], slow[name])
    _, moved, code = dtc_post.sweep_phases(slow)
    assert code == 128
    assert moved > dtc_post.AGREEMENT_DEG


def test_sparse_timepoints_still_give_whole_periods():
    # 13 samples a period, so no slice of timepoints spans a whole period exactly
    phases, _, _ = dtc_post.sweep_phases(sweep(lambda code: 0.8 * code, samples_per_period=13))
    assert phases[100] == pytest.approx(80, abs=1.5)


def test_step_backwards_counts_by_size():
    phases = np.arange(256) * 0.5
    phases[128:] -= 3
    assert dtc_post.figures(phases)["step_max_deg"] == pytest.approx(2.5)
    assert dtc_post.figures(phases)["step_min_deg"] == pytest.approx(-2.5)


def test_largest_step_in_either_order():
    low_first = np.arange(256) * 0.5
    low_first[10:] += 1
    low_first[200:] += 2
    high_first = np.arange(256) * 0.5
    high_first[10:] += 2
    high_first[200:] += 1
    assert dtc_post.figures(low_first)["step_max_deg"] == pytest.approx(2.5)
    assert dtc_post.figures(high_first)["step_max_deg"] == pytest.approx(2.5)


def test_margin_takes_the_nearer_side():
    assert dtc_post.figures(np.linspace(10, 100, 256))["range_margin_deg"] == pytest.approx(10)
    assert dtc_post.figures(np.linspace(85, 200, 256))["range_margin_deg"] == pytest.approx(5)


def test_short_or_garbled_input_raises():
    with pytest.raises(ValueError):
        dtc_post.figures(np.zeros(255))
    with pytest.raises(ValueError):
        dtc_post.figures(np.full(256, np.nan))
    data = sweep(lambda code: 0.5 * code)
    data["c3"] = np.zeros_like(data["c3"])
    with pytest.raises(ValueError):
        dtc_post.sweep_phases(data)


def test_missing_sweep_file_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(Exception):
        dtc_post.main()
