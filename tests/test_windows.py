import numpy as np
import pytest

from sultrio.measure import state_windows


def waveforms(grid, square, test_rise, tck_rises, stop=140e-9):
    t = grid(stop, 50e-12, seed=3)
    test = square(t, [test_rise], [], 0.5e-9, high=1.8)
    tck = square(t, tck_rises, [r + 10e-9 for r in tck_rises], 0.5e-9, high=1.8)
    return t, test, tck


def test_windows_follow_test_and_the_clock(grid, square):
    t, test, tck = waveforms(grid, square, 10e-9, [30e-9, 50e-9, 70e-9, 90e-9, 110e-9, 130e-9])
    windows = state_windows(t, test, tck, 0.9, 6)
    expected = [(10e-9, 30e-9), (30e-9, 50e-9), (50e-9, 70e-9), (70e-9, 90e-9),
                (90e-9, 110e-9), (110e-9, 130e-9)]
    assert np.allclose(windows, expected, atol=5e-12)


def test_an_edge_before_test_does_not_count(grid, square):
    # a clock edge 7 ns before TEST and uneven states of 12 and 25 ns
    t, test, tck = waveforms(grid, square, 10e-9, [3e-9, 22e-9, 47e-9])
    windows = state_windows(t, test, tck, 0.9, 2)
    assert np.allclose(windows, [(10e-9, 22e-9), (22e-9, 47e-9)], atol=5e-12)


def test_too_few_edges_fail(grid, square):
    t, test, tck = waveforms(grid, square, 10e-9, [30e-9, 50e-9, 70e-9, 90e-9, 110e-9])
    with pytest.raises(ValueError, match="5 rising TCK edges after TEST rises, 6 are needed"):
        state_windows(t, test, tck, 0.9, 6)


def test_test_must_rise_once(grid, square):
    t = grid(140e-9, 50e-12, seed=3)
    tck = square(t, [30e-9], [40e-9], 0.5e-9, high=1.8)
    never = np.zeros_like(t)
    twice = square(t, [10e-9, 60e-9], [50e-9], 0.5e-9, high=1.8)
    with pytest.raises(ValueError, match="TEST rises 0 times"):
        state_windows(t, never, tck, 0.9, 1)
    with pytest.raises(ValueError, match="TEST rises 2 times"):
        state_windows(t, twice, tck, 0.9, 1)


def test_garbled_waveform_fails(grid, square):
    t, test, tck = waveforms(grid, square, 10e-9, [30e-9, 50e-9])
    with pytest.raises(ValueError, match="count"):
        state_windows(t, test, tck, 0.9, 0)
    tck[100] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        state_windows(t, test, tck, 0.9, 2)
