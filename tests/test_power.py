import math

import numpy as np
import pytest

from sultrio.measure import (efficiency_pct, mean_power_w, power_dbm, supply_power_w,
                             tone)

F_OUT = 915e6
F_IN = F_OUT / 3


def record(grid, amplitude, seed=11, offset=0.9, phase=0.0):
    t = grid(200e-9, 3e-12, seed)
    return t, offset + amplitude * np.cos(2 * np.pi * F_OUT * t + phase)


def input_cycles(start, count):
    return start, start + count / F_IN


def test_one_volt_peak_into_50_ohm_is_10_dbm(grid):
    t, v = record(grid, 1.0)
    assert power_dbm(t, v, F_OUT, 50.0, *input_cycles(40.3e-9, 40)) == pytest.approx(10.0, abs=0.005)


def test_half_volt_peak_is_6_db_lower(grid):
    t, v = record(grid, 0.5, seed=12)
    assert power_dbm(t, v, F_OUT, 50.0, *input_cycles(40.3e-9, 40)) == pytest.approx(3.979, abs=0.005)


def test_load_resistance_scales_power(grid):
    t, v = record(grid, 1.0)
    assert power_dbm(t, v, F_OUT, 25.0, *input_cycles(40e-9, 40)) == pytest.approx(13.010, abs=0.005)


@pytest.mark.parametrize("phase_deg", [-90.0, 30.0, 150.0])
def test_tone_phase_follows_cosine(grid, phase_deg):
    t, v = record(grid, 0.7, phase=math.radians(phase_deg))
    coefficient = tone(t, v, F_OUT, *input_cycles(30e-9, 30))
    assert abs(coefficient) == pytest.approx(0.7, rel=2e-4)
    assert math.degrees(math.atan2(coefficient.imag, coefficient.real)) == pytest.approx(phase_deg, abs=0.02)


def test_square_wave_fundamental_is_4a_over_pi(grid, square):
    period = 1 / F_OUT
    rises = np.arange(0, 200e-9, period)
    falls = rises + period / 2
    edges = np.concatenate((rises, falls))
    t = grid(200e-9, 5e-12, seed=5, breakpoints=np.concatenate((edges - 0.5e-12, edges + 0.5e-12)))
    amplitude = 0.6
    v = square(t, rises, falls, 1e-12, low=0.9 - amplitude, high=0.9 + amplitude)

    coefficient = tone(t, v, F_OUT, *input_cycles(50e-9, 30))

    assert abs(coefficient) == pytest.approx(4 * amplitude / math.pi, rel=1e-5)
    expected = 10 * math.log10((4 * amplitude / math.pi) ** 2 / 100 / 1e-3)
    assert power_dbm(t, v, F_OUT, 50.0, *input_cycles(50e-9, 30)) == pytest.approx(expected, abs=1e-3)


def test_window_not_whole_periods_raises(grid):
    t, v = record(grid, 1.0)
    with pytest.raises(ValueError, match="not a whole number"):
        power_dbm(t, v, F_OUT, 50.0, 40e-9, 40e-9 + 40.5 / F_IN)
    with pytest.raises(ValueError, match="not a whole number"):
        power_dbm(t, v, F_OUT, 50.0, 40e-9, 40e-9 + 40 / F_IN * (1 + 1e-5))


@pytest.mark.parametrize("change, message", [
    (lambda a: a.update(r_load=0.0), "r_load must be positive"),
    (lambda a: a.update(f=-F_OUT), "f must be positive"),
    (lambda a: a.update(t1=250e-9), "outside the record"),
    (lambda a: a.update(v=np.full_like(a["t"], 0.9)), "no signal"),
    (lambda a: a.update(v=np.where(a["t"] > 100e-9, np.nan, a["v"])), "non-finite"),
    (lambda a: a.update(v=a["v"][:-1]), "shape"),
    (lambda a: a.update(t=a["t"][::-1]), "does not increase"),
])
def test_bad_power_input_raises(grid, change, message):
    t, v = record(grid, 1.0)
    arguments = {"t": t, "v": v, "f": F_OUT, "r_load": 50.0, "t0": 40e-9, "t1": 40e-9 + 40 / F_IN}
    change(arguments)
    with pytest.raises(ValueError, match=message):
        power_dbm(**arguments)


# Supply power and efficiency

def test_mean_power_of_dc_and_ripple(grid):
    t = grid(100e-9, 4e-12, seed=21)
    current = 10e-3 + 5e-3 * np.sin(2 * np.pi * F_OUT * t)
    assert mean_power_w(t, 1.8, current, 20e-9, 20e-9 + 20 / F_IN) == pytest.approx(18e-3, rel=1e-6)


def test_mean_power_counts_correlated_ripple(grid):
    t = grid(100e-9, 4e-12, seed=22)
    voltage = 1.8 + 0.2 * np.cos(2 * np.pi * F_IN * t)
    current = 20e-3 + 10e-3 * np.cos(2 * np.pi * F_IN * t)
    assert mean_power_w(t, voltage, current, 20e-9, 20e-9 + 20 / F_IN) == pytest.approx(
        1.8 * 20e-3 + 0.2 * 10e-3 / 2, rel=1e-5)


def test_supply_power_sums_supplies(grid):
    t = grid(100e-9, 4e-12, seed=23)
    pulse = 40e-3 * (1 + np.sin(2 * np.pi * F_IN * t))
    supplies = [(1.8, np.full_like(t, 3e-3)), (np.full_like(t, 1.8), pulse)]
    assert supply_power_w(t, supplies, 10e-9, 10e-9 + 25 / F_IN) == pytest.approx(1.8 * 43e-3, rel=1e-5)


def test_supply_current_with_ngspice_sign_raises(grid):
    t = grid(100e-9, 4e-12, seed=23)
    supplies = [(1.8, np.full_like(t, 3e-3)), (1.8, np.full_like(t, -40e-3))]
    with pytest.raises(ValueError, match="supply 1 delivers"):
        supply_power_w(t, supplies, 10e-9, 90e-9)


def test_supply_power_needs_supplies(grid):
    t = grid(100e-9, 4e-12, seed=23)
    with pytest.raises(ValueError, match="no supplies"):
        supply_power_w(t, [], 10e-9, 90e-9)
    with pytest.raises(ValueError, match="shape"):
        supply_power_w(t, [(1.8, np.ones(10))], 10e-9, 90e-9)


def test_efficiency_known_answer():
    assert efficiency_pct(10e-3, 40e-3) == pytest.approx(25.0, rel=1e-12)
    assert efficiency_pct(0.0, 40e-3) == 0.0


def test_efficiency_from_waveforms(grid):
    t, v = record(grid, 1.0)
    window = input_cycles(40e-9, 40)
    p_out = 10 ** (power_dbm(t, v, F_OUT, 50.0, *window) / 10) * 1e-3
    p_dc = supply_power_w(t, [(1.8, np.full_like(t, 25e-3))], *window)
    assert efficiency_pct(p_out, p_dc) == pytest.approx(100 * 10e-3 / 45e-3, rel=2e-4)


@pytest.mark.parametrize("p_out, p_dc, message", [
    (10e-3, 0.0, "p_dc_w must be positive"),
    (10e-3, -40e-3, "p_dc_w must be positive"),
    (-1e-3, 40e-3, "negative"),
    (10.0, 40e-3, "exceeds supply power"),
    (float("nan"), 40e-3, "not finite"),
])
def test_bad_efficiency_input_raises(p_out, p_dc, message):
    with pytest.raises(ValueError, match=message):
        efficiency_pct(p_out, p_dc)
