import importlib.util
import pathlib
import re

import numpy as np
import pytest

from decal import spice

BENCH = pathlib.Path(__file__).resolve().parents[1] / "benches" / "dtc.py"
spec = importlib.util.spec_from_file_location("dtc_bench", BENCH)
dtc = importlib.util.module_from_spec(spec)
spec.loader.exec_module(dtc)

FREQUENCY = 2.4e9
PERIOD = 1 / FREQUENCY
VDD = 1.2

# lower code of every pair, written out by hand: 0 to 31, then the carries into bits 5, 6 and 7
EXPECTED_LOWER = set(range(32)) | {95, 159, 223} | {63, 191} | {127}


def run(plan, phase_of_code, samples_per_period=64, settle=None, slow_code=None):
    """Code bits and an LO pair over PLAN, LOQ lagging LOI by phase_of_code(code).

    With SETTLE (seconds), SLOW_CODE approaches its phase from the previous code's with that
    time constant; every other code steps at once.
    """
    stop = plan[-1][1] + 0.1 * PERIOD
    time = np.arange(int(stop / PERIOD * samples_per_period) + 1) * PERIOD / samples_per_period
    ends = np.array([end for _, end in plan])
    index = np.minimum(np.searchsorted(ends, time, side="left"), len(plan) - 1)
    codes = np.array([code for code, _ in plan])[index]
    lag = np.array([phase_of_code(code) for code, _ in plan])[index]
    if settle:
        entry = [position for position, (code, _) in enumerate(plan) if code == slow_code][0]
        begin = plan[entry - 1][1]
        previous = phase_of_code(plan[entry - 1][0])
        here = index == entry
        lag[here] += (previous - lag[here]) * np.exp(-(time[here] - begin) / settle)
    # steep tanh edges keep the sampled fundamental exact
    loi = VDD / 2 * (1 + np.tanh(8 * np.sin(2 * np.pi * FREQUENCY * time)))
    loq = VDD / 2 * (1 + np.tanh(8 * np.sin(2 * np.pi * FREQUENCY * time - np.radians(lag))))
    data = {"time": time, "loi": loi, "loq": loq}
    for bit in range(8):
        data[f"c{bit}"] = VDD * ((codes >> bit) & 1)
    return data


def measured(plan, phase_of_code, **options):
    return dtc.code_phases(run(plan, phase_of_code, **options), plan)


def linear(code):
    return 20 + 0.8 * code


# code plan

def test_pairs_are_the_low_bits_and_the_carries():
    pairs = dtc.step_pairs()
    assert len(pairs) == len(set(pairs)) == 38
    assert {low for low, _ in pairs} == EXPECTED_LOWER
    assert all(high == low + 1 for low, high in pairs)


def test_bit_5_carries_at_four_base_codes_across_the_range():
    into_bit_5 = [low for low, _ in dtc.step_pairs() if low % 64 == 31]
    assert into_bit_5 == [31, 95, 159, 223]


def test_plan_holds_every_pair_and_the_range_once():
    codes = dtc.code_list()
    assert codes == sorted(set(codes))
    assert codes[0] == 0 and codes[-1] == 255
    for low, high in dtc.step_pairs():
        assert low in codes and high in codes
    assert len(codes) == 46


def test_full_plan_is_every_code_in_order():
    assert dtc.code_list(full=True) == list(range(256))


def test_codes_parameter_selects_the_full_sweep():
    assert dtc.requested_codes("") == dtc.code_list()
    assert dtc.requested_codes("256.0") == list(range(256))
    with pytest.raises(ValueError):
        dtc.requested_codes("128")
    with pytest.raises(ValueError):
        dtc.requested_codes("all")


def test_hold_grows_with_the_weight_that_switches():
    # switched weights 1, 33, 1, 94 and 255
    plan = dtc.schedule([0, 1, 32, 33, 127, 128])
    holds = np.diff([0.0] + [stop for _, stop in plan]) / PERIOD - dtc.WINDOWS
    assert holds == pytest.approx([dtc.START, dtc.SETTLE, dtc.SETTLE + 3, dtc.SETTLE,
                                   dtc.SETTLE + 4, dtc.SETTLE + 4])


def test_carries_into_bits_6_and_7_are_held_longest_in_the_plan():
    plan = dtc.schedule(dtc.code_list())
    holds = np.diff([stop for _, stop in plan])
    longest = [code for (code, _), hold in zip(plan[1:], holds) if hold > holds.max() - PERIOD / 2]
    assert longest == [64, 128, 192]


def test_plan_rejects_a_repeated_or_impossible_code():
    with pytest.raises(ValueError):
        dtc.schedule([0, 1, 1, 2])
    with pytest.raises(ValueError):
        dtc.schedule([0, 256])
    with pytest.raises(ValueError):
        dtc.schedule([])


def pwl_value(line, time):
    numbers = [float(word) for word in re.search(r"pwl\(([^)]*)\)", line).group(1).split()]
    return np.interp(time, numbers[0::2], numbers[1::2])


def test_deck_bits_hold_each_code_over_its_windows(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    context = {"vdd": VDD, "header": tmp_path / "header.spice", "netlist": netlist}
    plan = dtc.schedule(dtc.code_list())
    lines = dtc.deck(context, plan).splitlines()
    sources = {bit: next(line for line in lines if line.startswith(f"Vc{bit} c{bit} "))
               for bit in range(8)}
    for code, stop in plan:
        for time in (stop - 2 * PERIOD, stop - PERIOD / 2, stop):
            read = sum(int(pwl_value(sources[bit], time) > VDD / 2) << bit for bit in range(8))
            assert read == code


# figures from a synthetic run

def test_linear_bank_known_answer():
    plan = dtc.schedule(dtc.code_list())
    codes, phases, moved = measured(plan, linear)
    assert codes == dtc.code_list()
    assert np.max(moved) < 0.02
    assert phases == pytest.approx([linear(code) for code in codes], abs=0.05)
    result = dtc.settled_figures(codes, phases, moved)
    assert result["range_margin_deg"] == pytest.approx(70, abs=0.1)
    assert result["step_max_deg"] == pytest.approx(0.8, abs=0.05)
    assert result["steps_measured"] == 38


def test_lag_past_180_unwraps():
    plan = dtc.schedule(dtc.code_list())
    _, phases, _ = measured(plan, lambda code: 1.2 * code)
    assert phases[-1] == pytest.approx(306, abs=0.1)


@pytest.mark.parametrize("sizes", [(2.0, 3.5), (3.5, 2.0)])
def test_planted_carry_step_is_the_one_found(sizes):
    # two large carries of unequal size, in either order
    def phase(code):
        return linear(code) + sizes[0] * (code >= 64) + sizes[1] * (code >= 192)

    plan = dtc.schedule(dtc.code_list())
    codes, phases, moved = measured(plan, phase)
    result = dtc.settled_figures(codes, phases, moved)
    assert result["step_max_deg"] == pytest.approx(0.8 + max(sizes), abs=0.05)
    assert result["step_max_code"] == (63 if sizes[0] > sizes[1] else 191)


def test_backward_carry_counts_by_size():
    def phase(code):
        return linear(code) - 4.0 * (code >= 128)

    plan = dtc.schedule(dtc.code_list())
    result = dtc.figures(*measured(plan, phase)[:2])
    assert result["step_max_deg"] == pytest.approx(3.2, abs=0.05)
    assert result["step_max_code"] == 127
    assert result["step_min_deg"] == pytest.approx(-3.2, abs=0.05)


def test_margin_takes_the_nearer_side():
    codes = [0, 1, 255]
    assert dtc.figures(codes, [10, 11, 100])["range_margin_deg"] == pytest.approx(10)
    assert dtc.figures(codes, [85, 86, 200])["range_margin_deg"] == pytest.approx(5)


def test_sparse_timepoints_still_give_whole_periods():
    # 13 samples a period, so no slice of timepoints spans a whole period exactly
    plan = dtc.schedule(dtc.code_list())
    codes, phases, _ = measured(plan, linear, samples_per_period=13)
    assert phases[codes.index(96)] == pytest.approx(linear(96), abs=1.5)


# a code that moves between its windows

def test_unsettled_code_fails():
    # code 128 creeps onto a 3 degree carry with a time constant of six periods
    def phase(code):
        return linear(code) + 3.0 * (code >= 128)

    plan = dtc.schedule(dtc.code_list())
    codes, phases, moved = measured(plan, phase, settle=6 * PERIOD, slow_code=128)
    assert codes[int(np.argmax(moved))] == 128
    assert np.max(moved) > dtc.AGREEMENT_DEG
    with pytest.raises(ValueError, match="code 128"):
        dtc.settled_figures(codes, phases, moved)


def test_code_that_settles_within_its_hold_passes():
    plan = dtc.schedule(dtc.code_list())
    codes, phases, moved = measured(plan, linear, settle=0.2 * PERIOD, slow_code=128)
    assert np.max(moved) < dtc.AGREEMENT_DEG
    assert dtc.settled_figures(codes, phases, moved)["step_max_deg"] == pytest.approx(0.8, abs=0.05)


# missing or garbled input

def test_stuck_code_bit_fails():
    plan = dtc.schedule(dtc.code_list())
    data = run(plan, linear)
    data["c3"] = np.zeros_like(data["c3"])
    with pytest.raises(ValueError):
        dtc.code_phases(data, plan)


def test_run_cut_short_fails():
    plan = dtc.schedule(dtc.code_list())
    data = run(plan, linear)
    keep = data["time"] < plan[-2][1]
    with pytest.raises(ValueError):
        dtc.code_phases({name: values[keep] for name, values in data.items()}, plan)


def test_flat_lo_fails():
    plan = dtc.schedule(dtc.code_list())
    data = run(plan, linear)
    data["loq"] = np.full_like(data["loq"], VDD)
    with pytest.raises(ValueError):
        dtc.code_phases(data, plan)


def test_missing_or_short_file_fails(tmp_path):
    columns = ["loi", "loq"] + dtc.CODE_COLUMNS
    with pytest.raises(spice.SimulationError):
        spice.load_wrdata(tmp_path / "dtc_codes.txt", columns)
    (tmp_path / "dtc_codes.txt").write_text("0 0.1 0 0.2\n1e-12 0.1 1e-12 0.2\n")
    with pytest.raises(spice.SimulationError):
        spice.load_wrdata(tmp_path / "dtc_codes.txt", columns)


def test_figures_need_the_range_and_finite_phases():
    with pytest.raises(ValueError):
        dtc.figures([0, 1, 2], [1.0, 2.0, 3.0])
    with pytest.raises(ValueError):
        dtc.figures([0, 1, 255], [1.0, np.nan, 3.0])
    with pytest.raises(ValueError):
        dtc.figures([0, 1, 1, 255], [1.0, 2.0, 2.0, 3.0])
    with pytest.raises(ValueError):
        dtc.figures([0, 2, 255], [1.0, 2.0, 3.0])
    with pytest.raises(ValueError):
        dtc.settled_figures([0, 1, 255], [1.0, 2.0, 3.0], [0.0, np.nan, 0.0])


def test_bench_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(spice.SimulationError):
        dtc.main()
