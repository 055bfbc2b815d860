import math

import numpy as np
import pytest

from decal import loads


def test_45_degree_load_by_hand():
    load = loads.bench_loads()[0]
    assert load.r == pytest.approx(69.07, abs=0.02)
    assert load.l == pytest.approx(65.12 / (2 * math.pi * 2.4e9), rel=1e-3)
    assert load.c == 0.0


def test_sides_of_the_smith_chart():
    kinds = [(load.l > 0, load.c > 0) for load in loads.bench_loads()]
    assert kinds == [(True, False), (True, False), (False, True), (False, True)]


def test_true_gamma_from_element_values():
    for load, phase in zip(loads.bench_loads(), (45, 135, 225, 315)):
        gamma = loads.true_gamma(load)
        assert abs(gamma) == pytest.approx(0.5, abs=1e-9)
        assert math.degrees(np.angle(gamma)) % 360 == pytest.approx(phase, abs=1e-6)
        assert gamma == pytest.approx(load.target, abs=1e-9)


def test_true_gamma_moves_off_frequency():
    load = loads.bench_loads()[0]
    assert abs(loads.true_gamma(load, 2.5e9) - load.target) > 0.01


def test_cal_reference():
    cal = loads.cal_reference()
    assert cal.r == 150.0
    assert loads.true_gamma(cal) == pytest.approx(0.5, abs=1e-12)


def test_impossible_load_fails():
    with pytest.raises(ValueError):
        loads.load_for(1.2 + 0j, "bad")
