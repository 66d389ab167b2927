import math

import numpy as np
import pytest

from sultrio import measure

FI = 305e6
FO = 3 * FI
T = 1 / FI


def majority(t, square, skew_b=0.0, skew_c=0.0, cycles=40):
    """Tripled output, +-1 V, from A, B and C at 0, 120 and 240 degrees."""
    k = np.arange(-1, cycles + 1)
    phases = []
    for offset, skew in ((0.0, 0.0), (T / 3, skew_b), (2 * T / 3, skew_c)):
        rises = k * T + offset + skew
        phases.append(square(t, rises, rises + T / 2, 40e-12))
    a, b, c = phases
    return np.clip(2 * (a + b + c - 1.5), -1.0, 1.0)


def test_known_delay_reads_positive(grid):
    t = grid(60e-9, 4e-12, 3)
    delay = 50e-12
    v = np.cos(2 * math.pi * FO * (t - 10e-9 - delay))
    _, phases = measure.carrier_phase_track_deg(t, v, FO, FI, 10e-9, 10e-9, 60e-9)
    assert phases == pytest.approx(360 * FO * delay, abs=0.01)


def test_phase_step_shows_in_the_windows_after_it(grid):
    t = grid(80e-9, 4e-12, 5)
    step_time = 10e-9 + 12 * T
    v = np.cos(2 * math.pi * FO * t + np.where(t >= step_time, -math.radians(40), 0.0))
    centres, phases = measure.carrier_phase_track_deg(t, v, FO, FI, 0.0, 10e-9, 70e-9)
    before = phases[centres + T / 2 <= step_time]
    after = phases[centres - T / 2 >= step_time]
    assert np.ptp(before) < 0.01 and np.ptp(after) < 0.01
    assert after[0] - before[0] == pytest.approx(40, abs=0.01)


def test_skew_pattern_leaves_the_carrier_phase_flat(grid, square):
    t = grid(40 * T, 3e-12, 7)
    v = majority(t, square, skew_b=60e-12)
    _, carrier = measure.carrier_phase_track_deg(t, v, FO, FI, 0.0, 2 * T, 38 * T)
    _, edges = measure.phase_track_deg(t, v, FO, 0.0, 0.0, 2 * T, 38 * T)
    assert np.ptp(carrier) < 0.05
    assert np.ptp(edges) > 10


def test_grouped_frequency_of_a_pattern(grid, square):
    t = grid(40 * T, 3e-12, 11)
    v = majority(t, square, skew_b=60e-12, skew_c=-25e-12)
    # window ends chosen so the first and last edges sit at different places in the pattern
    t0, t1 = 2 * T - 0.1e-9, 30 * T + T / 3 + 0.2e-9
    assert measure.frequency(t, v, 0.0, t0, t1, group=3) == pytest.approx(FO, rel=1e-6)
    assert abs(measure.frequency(t, v, 0.0, t0, t1) / FO - 1) > 1e-4


@pytest.mark.parametrize("group", [0, 1.5, -3])
def test_bad_group_raises(grid, group):
    t = grid(20e-9, 5e-12, 1)
    v = np.sin(2 * math.pi * FO * t)
    with pytest.raises(ValueError, match="group"):
        measure.frequency(t, v, 0.0, 1e-9, 19e-9, group=group)


def test_window_rate_not_dividing_the_carrier_raises(grid):
    t = grid(40e-9, 5e-12, 2)
    v = np.cos(2 * math.pi * FO * t)
    with pytest.raises(ValueError, match="whole multiple"):
        measure.carrier_phase_track_deg(t, v, FO, 2.5 * FI, 0.0, 1e-9, 39e-9)


def test_record_shorter_than_a_window_raises(grid):
    t = grid(40e-9, 5e-12, 2)
    v = np.cos(2 * math.pi * FO * t)
    with pytest.raises(ValueError, match="no whole window"):
        measure.carrier_phase_track_deg(t, v, FO, FI, 0.0, 30e-9, 32e-9)


def test_garbled_carrier_record_raises(grid):
    t = grid(40e-9, 5e-12, 2)
    v = np.cos(2 * math.pi * FO * t)
    v[100] = np.nan
    with pytest.raises(ValueError):
        measure.carrier_phase_track_deg(t, v, FO, FI, 0.0, 1e-9, 39e-9)
