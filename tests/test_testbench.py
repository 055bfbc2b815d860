import re

import pytest

from decal import testbench


def deck_stop(plan):
    """The stop time of the detection deck's transient, read back as ngspice would."""
    loads = {state: (69.07, 4.3e-9, None) for state in plan.states if state.startswith("load_")}
    context = {"header": "header.spice", "netlist": "cells.spice", "vdd": 1.2}
    deck, _ = testbench.detection_deck(context, plan, loads, "stop time", code=150)
    words = re.search(r"(?m)^tran (\S+) (\S+) 0 (\S+)$", deck)
    assert words, "the deck has no transient"
    scale = {"p": 1e-12, "n": 1e-9}
    text = words[2]
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


@pytest.mark.parametrize("periods", [36, round(testbench.WINDOW / testbench.T_LO)])
@pytest.mark.parametrize("count", [6, 8, 13])
def test_deck_runs_past_the_last_window(count, periods):
    states = ["zero", "cal"] + [f"load_{index}" for index in range(count - 2)]
    plan = testbench.Plan(start=40e-9, states=states, averaging=periods * testbench.T_LO)
    stop = deck_stop(plan)
    assert stop >= plan.window(count - 1)[1]
    assert stop - plan.stop < 5e-12


def test_six_digit_stop_time_rounds_short():
    # the case that broke runs of eight states before the stop time was rounded up
    plan = testbench.Plan(start=40e-9, states=["zero", "cal"] + [f"load_{index}" for index in range(6)],
                          averaging=36 * testbench.T_LO)
    assert float(f"{plan.stop:.6e}") < plan.window(7)[1]


def test_plan_windows_follow_the_averaging_length():
    plan = testbench.Plan(start=40e-9, averaging=12 * testbench.T_LO)
    assert plan.segment == pytest.approx(testbench.SETTLE + 12 * testbench.T_LO)
    begin, end = plan.window(2)
    assert end - begin == pytest.approx(12 * testbench.T_LO)
    assert end == pytest.approx(plan.begin(3))
    assert testbench.Plan(start=40e-9).segment == pytest.approx(testbench.SETTLE + testbench.WINDOW)


def test_window_is_whole_lo_periods():
    periods = testbench.WINDOW / testbench.T_LO
    assert periods == pytest.approx(round(periods), abs=1e-9)
    assert testbench.SETTLE / testbench.T_LO == pytest.approx(96, abs=1e-9)

