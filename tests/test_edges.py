import numpy as np
import pytest

from sultrio.measure import crossings, frequency, skew_duty_ps

F_IN = 305e6
PERIOD = 1 / F_IN
STOP = 100e-9
EDGE = 60e-12
WINDOW = (20e-9, 20e-9 + 20 * PERIOD)


def three_phases(grid, square, delay=(0.0, 0.0, 0.0), duty=(0.0, 0.0, 0.0), seed=51):
    """A, B and C from 0 to 1.8 V with 60 ps edges; duty moves the falling edge only."""
    t = grid(STOP, 3e-12, seed)
    cycles = np.arange(-1, STOP * F_IN + 1) * PERIOD
    waves = []
    for k in range(3):
        rises = cycles + k * PERIOD / 3 + delay[k]
        waves.append(square(t, rises, rises + PERIOD / 2 + duty[k], EDGE, high=1.8))
    return t, waves


# Crossings

def test_crossings_of_a_sine_rise_and_fall(grid):
    f = 915e6
    t = grid(20e-9, 2e-12, seed=52)
    v = 0.9 + 0.9 * np.sin(2 * np.pi * f * t)
    rises = crossings(t, v, 0.9, "rise")
    falls = crossings(t, v, 0.9, "fall")

    assert rises[0] > 0
    assert rises / (1 / f) == pytest.approx(np.arange(1, rises.size + 1), abs=1e-5)
    assert falls / (1 / f) == pytest.approx(np.arange(falls.size) + 0.5, abs=1e-5)


def test_crossings_keep_rise_and_fall_apart(grid, square):
    t = grid(10e-9, 3e-12, seed=53)
    v = square(t, [1e-9, 4e-9], [2e-9, 7e-9], EDGE, high=1.8)
    assert crossings(t, v, 0.9, "rise") == pytest.approx([1e-9, 4e-9], abs=1e-16)
    assert crossings(t, v, 0.9, "fall") == pytest.approx([2e-9, 7e-9], abs=1e-16)
    assert crossings(t, v, 0.9, "rise").size == 2


def test_sample_at_level_counts_once():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 0.9, 0.9, 1.8, 0.0])
    assert crossings(t, v, 0.9, "rise") == pytest.approx([1.0])
    assert crossings(t, v, 0.9, "fall") == pytest.approx([3.5])


def test_crossings_bad_edge_name_raises():
    with pytest.raises(ValueError, match="'rise' or 'fall'"):
        crossings([0.0, 1.0], [0.0, 1.0], 0.5, "rising")


# Frequency

@pytest.mark.parametrize("f", [305e6, 915e6])
def test_frequency_of_square_wave(grid, square, f):
    t = grid(STOP, 3e-12, seed=54)
    rises = np.arange(0.1e-9, STOP, 1 / f)
    v = square(t, rises, rises + 0.4 / f, EDGE, high=1.8)
    assert frequency(t, v, 0.9, *WINDOW) == pytest.approx(f, rel=1e-9)


def test_frequency_needs_two_rising_edges(grid, square):
    t = grid(STOP, 3e-12, seed=55)
    v = square(t, [10e-9], [12e-9], EDGE, high=1.8)
    with pytest.raises(ValueError, match="v has 1 rise edges"):
        frequency(t, v, 0.9, 5e-9, 50e-9)
    with pytest.raises(ValueError, match="v has 0 rise edges"):
        frequency(t, np.full_like(t, 1.8), 0.9, 5e-9, 50e-9)
    with pytest.raises(ValueError, match="outside the record"):
        frequency(t, v, 0.9, 5e-9, 150e-9)


# Skew and duty

def test_ideal_phases_have_no_skew_or_duty_error(grid, square):
    t, (a, b, c) = three_phases(grid, square)
    result = skew_duty_ps(t, a, b, c, 0.9, F_IN, *WINDOW)
    assert result == pytest.approx(dict.fromkeys(result, 0.0), abs=1e-3)
    assert set(result) == {"skew_b_ps", "skew_c_ps", "duty_a_ps", "duty_b_ps", "duty_c_ps"}


@pytest.mark.parametrize("delay, skew_b, skew_c", [
    ((0.0, 7e-12, 0.0), 7.0, 0.0),
    ((0.0, -7e-12, 0.0), -7.0, 0.0),
    ((0.0, 0.0, 4e-12), 0.0, 4.0),
    ((0.0, 0.0, -4e-12), 0.0, -4.0),
    ((5e-12, 0.0, 0.0), -5.0, -5.0),
    ((0.0, 3e-12, -9e-12), 3.0, -9.0),
])
def test_skew_sign_and_reference(grid, square, delay, skew_b, skew_c):
    t, (a, b, c) = three_phases(grid, square, delay=delay)
    result = skew_duty_ps(t, a, b, c, 0.9, F_IN, *WINDOW)
    assert result["skew_b_ps"] == pytest.approx(skew_b, abs=1e-3)
    assert result["skew_c_ps"] == pytest.approx(skew_c, abs=1e-3)
    assert [result[f"duty_{name}_ps"] for name in "abc"] == pytest.approx([0, 0, 0], abs=1e-3)


def test_early_edge_pairs_with_a_edge_before_the_window(grid, square):
    t, (a, b, c) = three_phases(grid, square, delay=(0.0, -7e-12, 0.0))
    start = 10 * PERIOD + 1e-12
    result = skew_duty_ps(t, a, b, c, 0.9, F_IN, start, start + 15 * PERIOD)
    assert result["skew_b_ps"] == pytest.approx(-7.0, abs=1e-3)


@pytest.mark.parametrize("duty, expected", [
    ((3e-12, 0.0, 0.0), (3.0, 0.0, 0.0)),
    ((0.0, -6e-12, 2e-12), (0.0, -6.0, 2.0)),
    ((0.0, 2e-12, -6e-12), (0.0, 2.0, -6.0)),
])
def test_duty_follows_falling_edge(grid, square, duty, expected):
    t, (a, b, c) = three_phases(grid, square, duty=duty)
    result = skew_duty_ps(t, a, b, c, 0.9, F_IN, *WINDOW)
    assert [result[f"duty_{name}_ps"] for name in "abc"] == pytest.approx(expected, abs=1e-3)
    assert result["skew_b_ps"] == pytest.approx(0.0, abs=1e-3)


def test_late_rising_edge_is_skew_and_short_duty(grid, square):
    # B rises 5 ps late and falls on time: the skew uses rising edges only.
    t, (a, b, c) = three_phases(grid, square, delay=(0.0, 5e-12, 0.0), duty=(0.0, -5e-12, 0.0))
    result = skew_duty_ps(t, a, b, c, 0.9, F_IN, *WINDOW)
    assert result["skew_b_ps"] == pytest.approx(5.0, abs=1e-3)
    assert result["duty_b_ps"] == pytest.approx(-5.0, abs=1e-3)


def test_swapped_b_and_c_read_as_a_third_of_a_period(grid, square):
    t, (a, b, c) = three_phases(grid, square)
    result = skew_duty_ps(t, a, c, b, 0.9, F_IN, *WINDOW)
    assert result["skew_b_ps"] == pytest.approx(PERIOD / 3 * 1e12, abs=1e-3)
    assert result["skew_c_ps"] == pytest.approx(-PERIOD / 3 * 1e12, abs=1e-3)


def test_stuck_phase_raises(grid, square):
    t, (a, b, c) = three_phases(grid, square)
    with pytest.raises(ValueError, match="B has 0 rise edges"):
        skew_duty_ps(t, a, np.zeros_like(t), c, 0.9, F_IN, *WINDOW)
    with pytest.raises(ValueError, match="C has 0 rise edges"):
        skew_duty_ps(t, a, b, np.full_like(t, 1.8), 0.9, F_IN, *WINDOW)


def test_too_short_window_raises(grid, square):
    t, (a, b, c) = three_phases(grid, square)
    with pytest.raises(ValueError, match="A has 1 rise edges"):
        skew_duty_ps(t, a, b, c, 0.9, F_IN, 20 * PERIOD - 1e-12, 20.5 * PERIOD)


def test_phase_at_wrong_frequency_raises(grid, square):
    t, (a, b, c) = three_phases(grid, square)
    with pytest.raises(ValueError, match="not near the period"):
        skew_duty_ps(t, a, b, c, 0.9, 3 * F_IN, *WINDOW)
