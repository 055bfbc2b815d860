import pytest

from decal.iqcal import (centre_window, crossing, flips, ordered_decisions, plan, previous_trial, pwl,
                         schedule_of, search, settled_code, strobe_delay, visited_flips)


def test_previous_trial():
    assert previous_trial(128) is None
    assert previous_trial(64) == 128
    assert previous_trial(192) == 128
    assert previous_trial(96) == 64
    assert previous_trial(160) == 192
    assert previous_trial(161) == 162
    assert previous_trial(163) == 162
    assert previous_trial(1) == 2


def test_previous_trial_is_what_the_search_tests_before():
    for target in (5, 77, 100, 128, 200, 255):
        _, trials = search(lambda code: code <= target)
        for before, after in zip(trials, trials[1:]):
            assert previous_trial(after) == before


def test_previous_trial_rejects_codes_never_tried():
    for code in (0, 256, -3):
        with pytest.raises(ValueError):
            previous_trial(code)


def test_search_finds_last_code_below_90():
    assert search(lambda code: code <= 150)[0] == 150
    assert search(lambda code: False)[0] == 0
    assert search(lambda code: True)[0] == 255


def test_settled_code_from_decisions():
    assert settled_code({98: 1, 99: 1, 100: 1, 101: 0, 102: 0}) == 100
    assert settled_code({98: 1, 99: 0, 100: 0, 101: 0, 102: 0}) == 98
    assert settled_code({98: 1, 99: 1, 100: 1, 101: 1, 102: 1}) == 102
    assert settled_code({98: 0, 99: 0, 100: 0, 101: 0, 102: 0}) == 97


def test_settled_code_follows_the_search_not_the_majority():
    # a stray 1 above a 0 is still found when the search tests it on the way down
    assert settled_code({98: 1, 99: 0, 100: 1, 101: 0, 102: 0}) == 100
    assert settled_code({98: 1, 99: 1, 100: 0, 101: 1, 102: 0}) == 99


def test_settled_code_rejects_bad_input():
    with pytest.raises(ValueError):
        settled_code({})
    with pytest.raises(ValueError):
        settled_code({98: 1, 100: 0})
    with pytest.raises(ValueError):
        settled_code({98: 1, 99: 0.5})


def test_flips():
    assert flips([1, 1, 1, 0, 0]) == 1
    assert flips([0, 0, 1, 1, 1]) == 1
    assert flips([1, 0, 1, 0, 0]) == 3
    assert flips([1, 1, 1, 1, 1]) == 0
    with pytest.raises(ValueError):
        flips([1])


def test_jump_decision_sits_on_both_sides_of_its_twin():
    results = [{"code": 99, "kind": "search", "dec": 1}, {"code": 100, "kind": "jump", "dec": 1},
               {"code": 101, "kind": "search", "dec": 0}, {"code": 100, "kind": "search", "dec": 1}]
    assert ordered_decisions(results) == [1, 1, 1, 1, 0]
    assert flips(ordered_decisions(results)) == 1


def test_jump_without_twin_fails():
    results = [{"code": 99, "kind": "search", "dec": 1}, {"code": 103, "kind": "jump", "dec": 1}]
    with pytest.raises(ValueError):
        ordered_decisions(results)


def test_plan_enters_each_code_from_its_previous_trial():
    slots = plan(100)
    assert [code for _, code, _ in slots] == [98, 99, 100, 101, 102, 100]
    assert [entering for entering, _, _ in slots] == [100, 98, 104, 102, 100, 228]
    assert plan(200)[-1] == (72, 200, "jump")


def test_schedule_follows_the_search_timing():
    steps, reads, stop = schedule_of([(100, 98, "search"), (228, 100, "jump"), (128, 64, "search")])
    # entering code for a clock, then a two-clock bit with STROBE in its last half clock
    assert steps[:4] == [(0.0, 100, 0), (pytest.approx(15.625e-9), 100, 1),
                         (pytest.approx(31.25e-9), 98, 0), (pytest.approx(78.125e-9), 98, 1)]
    assert reads[0] == pytest.approx(93.75e-9)
    # the jump's entering code is held a whole long bit, and its code strobed on a long bit's time
    assert steps[4] == (pytest.approx(93.75e-9), 228, 0)
    assert steps[5] == (pytest.approx(171.875e-9), 228, 1)
    assert steps[6] == (pytest.approx(187.5e-9), 100, 0)
    assert steps[7] == (pytest.approx(265.625e-9), 100, 1)
    assert reads[1] == pytest.approx(281.25e-9)
    # bit 6 is a three-clock bit, like bits 7 to 4
    assert steps[9] == (pytest.approx(296.875e-9), 128, 1)
    assert steps[10] == (pytest.approx(312.5e-9), 64, 0)
    assert steps[11] == (pytest.approx(390.625e-9), 64, 1)
    assert stop == pytest.approx(406.25e-9)


def test_strobe_delay_by_bit():
    assert strobe_delay(128) == pytest.approx(78.125e-9)
    assert strobe_delay(192) == pytest.approx(78.125e-9)
    assert strobe_delay(64) == pytest.approx(78.125e-9)
    assert strobe_delay(16) == pytest.approx(78.125e-9)
    assert strobe_delay(48) == pytest.approx(78.125e-9)
    assert strobe_delay(8) == pytest.approx(46.875e-9)
    assert strobe_delay(33) == pytest.approx(46.875e-9)
    assert strobe_delay(150) == pytest.approx(46.875e-9)
    for code in (0, 256):
        with pytest.raises(ValueError):
            strobe_delay(code)


def test_jump_unlike_its_twin_adds_two_flips():
    # the twin at the edge of the flip, in both orders of the disagreement
    base = [{"code": 99, "kind": "search", "dec": 1}, {"code": 101, "kind": "search", "dec": 0}]
    for twin, jump in ((1, 0), (0, 1)):
        results = base + [{"code": 100, "kind": "search", "dec": twin},
                          {"code": 100, "kind": "jump", "dec": jump}]
        assert flips(ordered_decisions(results)) == 3


def test_pwl_ramps_only_at_changes():
    assert pwl([(0.0, 0), (1e-9, 0), (2e-9, 1)], 1.2) == "0 0.0 2.00000e-09 0.0 2.10000e-09 1.2"


def linear_comparator(cross, mv_per_code=6.0, flipped=()):
    """A decide_window stand-in: vxn - vx falls through zero at code CROSS, with DEC = 1 below.

    Codes in FLIPPED decide the other way, as a non-monotonic step would make them.
    """
    calls = []

    def decide_window(center, first):
        calls.append(center)
        results = []
        for entering, code, kind in plan(center, jump=first):
            value = 1e-3 * mv_per_code * (cross - code)
            dec = int(value > 0) ^ int(code in flipped)
            results.append({"code": code, "from": entering, "kind": kind, "dec": dec,
                            "vxn_minus_vx": value})
        return results

    return decide_window, calls


def test_window_moves_onto_a_crossing_outside_it():
    decide_window, calls = linear_comparator(cross=112.5)
    windows = centre_window(decide_window, 100)
    assert calls[0] == 100
    assert len(calls) == 2
    assert abs(calls[1] - 112.5) <= 1
    last = {r["code"]: r["dec"] for r in windows[-1] if r["kind"] == "search"}
    assert settled_code(last) == 112
    assert visited_flips(windows) == 1


def test_window_stays_when_the_crossing_is_inside():
    decide_window, calls = linear_comparator(cross=100.5)
    windows = centre_window(decide_window, 100)
    assert calls == [100]
    assert visited_flips(windows) == 1


def test_window_moves_at_most_twice():
    decide_window, calls = linear_comparator(cross=180.5, mv_per_code=0.0)
    windows = centre_window(decide_window, 100)
    assert len(calls) == 3
    assert visited_flips(windows) == 0


def test_crossing_from_a_window_below_it():
    decide_window, _ = linear_comparator(cross=90.0)
    assert crossing(decide_window(100, False)) == pytest.approx(90.0)


def test_small_backward_step_counts_three_flips():
    # decisions 1, 1, 0, 1, 0, 0 at codes 98 to 103: a moved window holding only 101 to 105
    # would see one change, but every code visited counts
    decide_window, _ = linear_comparator(cross=101.5, flipped={100})
    first = decide_window(100, False)
    second = decide_window(103, False)
    codes = {r["code"]: r["dec"] for r in first + second}
    assert [codes[c] for c in range(98, 104)] == [1, 1, 0, 1, 0, 0]
    assert visited_flips([first, second]) == 3


def test_short_window_of_three_codes():
    decide_window, calls = linear_comparator(cross=104.5)
    windows = centre_window(lambda center, first: [r for r in decide_window(center, first)
                                                   if abs(r["code"] - center) <= 1],
                            100, half_width=1)
    last = {r["code"]: r["dec"] for r in windows[-1] if r["kind"] == "search"}
    assert len(last) == 3
    assert settled_code(last) == 104
    assert plan(100, jump=False, half_width=1) == [(98, 99, "search"), (104, 100, "search"),
                                                   (102, 101, "search")]
