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
