import math

import numpy as np
import pytest

from sultrio.measure import lock_figures, phase_track_deg

F_OUT = 915e6
T_INJ = 50e-9
TAU = 20e-9
STOP = 300e-9


def settling(times, start_deg, final_deg):
    after = np.clip(times - T_INJ, 0, None)
    return final_deg + (start_deg - final_deg) * np.exp(-after / TAU)


def figures(times, phases):
    return lock_figures(times, phases, T_INJ, 100e-9, 10.0, 20e-9)


# Phase error and settling

@pytest.mark.parametrize("start_deg", [90.0, -90.0])
def test_exponential_settling(start_deg):
    times = np.arange(0, STOP, 1e-9) + 0.3e-9
    times = np.union1d(times, [T_INJ + 100e-9])
    result = figures(times, settling(times, 40.0 + start_deg, 40.0))

    assert result["final_deg"] == pytest.approx(40.0, abs=1e-3)
    assert result["settle_ns"] == pytest.approx(TAU * math.log(9) * 1e9, abs=0.02)
    assert result["phase_error_deg"] == pytest.approx(90 * math.exp(-5), abs=1e-3)


@pytest.mark.parametrize("offset", [0.0, 720.0, -1080.0])
def test_final_phase_near_wrap_point(offset):
    times = np.arange(0, STOP, 1e-9)
    phases = settling(times, 358.0 - 45.0, 358.0) + offset
    phases[-10:] += np.tile([2.0, -2.0], 5)
    result = figures(times, phases)

    assert result["final_deg"] == pytest.approx(358.0, abs=1e-3)
    assert result["phase_error_deg"] == pytest.approx(2.0, abs=1e-3)
    assert result["settle_ns"] == pytest.approx(TAU * math.log(4.5) * 1e9, abs=0.05)


@pytest.mark.parametrize("bumps", [((160e-9, 5.0), (250e-9, 3.0)), ((160e-9, 3.0), (250e-9, -5.0))])
def test_worst_error_found_early_or_late(bumps):
    times = np.arange(0, STOP, 1e-9)
    phases = np.full_like(times, 200.0)
    phases[times < T_INJ + 8e-9] = 260.0
    for when, size in bumps:
        phases[np.argmin(abs(times - when))] += size
    result = figures(times, phases)

    assert result["phase_error_deg"] == pytest.approx(5.0, abs=1e-9)
    assert result["settle_ns"] == pytest.approx(7 + 50 / 60, abs=1e-6)


def test_unlocked_drift_never_settles():
    times = np.arange(0, STOP, 1e-9)
    result = figures(times, 3.6e9 * times)
    assert result["phase_error_deg"] > 30
    assert result["settle_ns"] == math.inf


def test_phase_inside_limit_from_injection_settles_at_once():
    times = np.arange(0, STOP, 1e-9)
    phases = np.where(times < T_INJ, 100.0, 0.0) + 3 * np.sin(times / 7e-9)
    result = figures(times, phases)
    assert result["settle_ns"] == 0.0
    assert result["phase_error_deg"] <= 6.0


@pytest.mark.parametrize("stop, step, message", [
    (165e-9, 1e-9, "must run past"),
    (STOP, 12e-9, "phase points in the final"),
])
def test_short_or_sparse_record_raises(stop, step, message):
    times = np.arange(0, stop, step)
    with pytest.raises(ValueError, match=message):
        figures(times, settling(times, 90.0, 0.0))


def test_garbled_track_raises():
    times = np.arange(0, STOP, 1e-9)
    phases = settling(times, 90.0, 0.0)
    phases[100] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        figures(times, phases)
    with pytest.raises(ValueError, match="shape"):
        figures(times, phases[:-1])
    with pytest.raises(ValueError, match="limit_deg must be positive"):
        lock_figures(times, settling(times, 90.0, 0.0), T_INJ, 100e-9, 0.0, 20e-9)


# Phase track from a waveform

def output(grid, phase_deg, seed=61, f=F_OUT):
    t = grid(STOP, 2e-12, seed)
    return t, np.sin(2 * np.pi * f * t - np.radians(phase_deg(t)))


@pytest.mark.parametrize("delay, expected", [(50e-12, 16.47), (-50e-12, 343.53)])
def test_late_edge_reads_positive_phase(grid, delay, expected):
    t, v = output(grid, lambda t: np.full_like(t, 360 * F_OUT * delay))
    times, phases = phase_track_deg(t, v, F_OUT, 0.0, 0.0, 10e-9, 290e-9)
    assert phases == pytest.approx(np.full_like(phases, expected), abs=0.01)
    assert np.diff(times) == pytest.approx(np.full(times.size - 1, 1 / F_OUT), rel=1e-6)


def test_track_unwraps_a_frequency_offset(grid):
    f_actual = F_OUT * 1.01
    t, v = output(grid, lambda t: np.zeros_like(t), f=f_actual)
    _, phases = phase_track_deg(t, v, F_OUT, 0.0, 0.0, 10e-9, 290e-9)
    assert np.diff(phases) == pytest.approx(np.full(phases.size - 1, -360 * (1 - F_OUT / f_actual)),
                                            abs=1e-3)
    assert phases[-1] - phases[0] < -900


def test_lock_from_waveform(grid):
    t, v = output(grid, lambda t: settling(t, 300.0, 20.0))
    times, phases = phase_track_deg(t, v, F_OUT, 0.0, 0.0, 5e-9, STOP)
    assert phases[-1] % 360 == pytest.approx(20.0, abs=0.01)

    result = figures(times, phases)
    assert result["final_deg"] == pytest.approx(20.0, abs=0.01)
    assert result["settle_ns"] == pytest.approx(TAU * math.log(28) * 1e9, abs=0.05)
    assert result["phase_error_deg"] == pytest.approx(280 * math.exp(-5), abs=0.1)


def test_track_without_edges_raises(grid):
    t = grid(STOP, 2e-12, seed=62)
    with pytest.raises(ValueError, match="v has 0 rise edges"):
        phase_track_deg(t, np.zeros_like(t), F_OUT, 0.0, 0.5, 10e-9, 290e-9)
    with pytest.raises(ValueError, match="f must be positive"):
        phase_track_deg(t, np.sin(t), 0.0, 0.0, 0.5, 10e-9, 290e-9)
