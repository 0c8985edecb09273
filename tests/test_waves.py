import numpy as np
import pytest

from halic import waves


def test_crossings_of_a_sine():
    time = np.linspace(0.1e-6, 1.9e-6, 18001)
    found = waves.crossings(time, 0.6 + 0.5 * np.sin(2 * np.pi * 1e6 * time), 0.6)
    assert [edge for _, edge in found] == [-1, 1, -1]
    assert [where for where, _ in found] == pytest.approx([0.5e-6, 1e-6, 1.5e-6], abs=1e-10)


def test_touching_the_level_is_no_crossing():
    assert waves.crossings([0, 1, 2, 3], [0.0, 0.6, 0.6, 0.0], 0.6) == []
    assert waves.crossings([0, 1, 2, 3], [0.0, 0.6, 0.6, 1.2], 0.6) == [(pytest.approx(2.0), 1)]


def test_window_mean_of_a_ramp():
    time = np.linspace(0, 1, 11)
    assert waves.window_mean(time, 3 * time, 0.25, 0.75) == pytest.approx(1.5)
    assert waves.window_mean(time, np.where(time < 0.5, 1.0, 3.0), 0.0, 1.0) == pytest.approx(2.0, abs=0.11)


@pytest.mark.parametrize("start, stop", [(0.5, 0.5), (0.7, 0.2), (-0.1, 0.5), (0.5, 1.1)])
def test_bad_windows(start, stop):
    with pytest.raises(waves.WaveError):
        waves.window_mean(np.linspace(0, 1, 11), np.ones(11), start, stop)


def test_garbled_input():
    with pytest.raises(waves.WaveError, match="shape"):
        waves.crossings([0, 1, 2], [0, 1], 0.5)
    with pytest.raises(waves.WaveError, match="finite"):
        waves.crossings([0, 1, 2], [0, np.nan, 1], 0.5)
    with pytest.raises(waves.WaveError, match="fewer than two"):
        waves.crossings([0], [1], 0.5)
