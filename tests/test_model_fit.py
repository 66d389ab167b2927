import math

import numpy as np
import pytest

from sultrio.model_fit import (branch_conductance, edge_figures, fit_gate_drive, series_capacitance,
                               shunt_capacitance, switched_capacitance)

VDD = 1.8
F_IN = 305e6


def sweeps(gons, vt=1.1, vs=0.17, points=181):
    """Each branch with one gate swept and the other at full drive, then the other way round."""
    swept = np.linspace(0, VDD, points)
    full = np.full(points, VDD)
    result = {}
    for name, gon in gons.items():
        drive1 = np.concatenate((swept, full))
        drive2 = np.concatenate((full, swept))
        result[name] = (drive1, drive2, branch_conductance(drive1, drive2, gon, vt, vs))
    return result


# Gate drive

def test_known_parameters_recovered():
    gons = {"pu1": 0.22, "pu2": 0.25, "pu3": 0.2}
    fit = fit_gate_drive(sweeps(gons))
    assert fit["vt"] == pytest.approx(1.1, abs=1e-4)
    assert fit["vs"] == pytest.approx(0.17, rel=1e-3)
    for name, gon in gons.items():
        assert fit["gon"][name] == pytest.approx(gon, rel=1e-4)
        full = branch_conductance(VDD, VDD, gon, 1.1, 0.17)
        assert fit["ron"][name] == pytest.approx(1 / full, rel=1e-9)
    assert fit["rms_pct"] < 0.01


def test_doubled_conductance_doubles_gon_only():
    single = fit_gate_drive(sweeps({"pd1": 0.3}, vt=0.9, vs=0.12))
    double = fit_gate_drive(sweeps({"pd1": 0.6}, vt=0.9, vs=0.12))
    assert double["gon"]["pd1"] == pytest.approx(2 * single["gon"]["pd1"], rel=1e-4)
    assert double["ron"]["pd1"] == pytest.approx(single["ron"]["pd1"] / 2, rel=1e-9)
    assert double["vt"] == pytest.approx(single["vt"], abs=1e-4)


def test_branch_order_does_not_matter():
    forward = fit_gate_drive(sweeps({"pd1": 0.3, "pd2": 0.36}))
    backward = fit_gate_drive(dict(reversed(list(sweeps({"pd1": 0.3, "pd2": 0.36}).items()))))
    assert forward["vt"] == pytest.approx(backward["vt"], abs=1e-6)
    assert forward["gon"]["pd2"] == pytest.approx(0.36, rel=1e-4)
    assert backward["gon"]["pd1"] == pytest.approx(0.3, rel=1e-4)


def test_logistic_data_off_the_model_fit_within_a_few_percent():
    # a triode-like conductance, linear above 0.5 V, is what the runs give
    swept = np.linspace(0, VDD, 181)
    full = np.full(swept.size, VDD)
    drive1 = np.concatenate((swept, full))
    drive2 = np.concatenate((full, swept))
    g = 0.2 * np.clip(drive1 - 0.5, 0, None) * np.clip(drive2 - 0.5, 0, None) / 1.3**2
    fit = fit_gate_drive({"pu1": (drive1, drive2, g)})
    assert fit["ron"]["pu1"] == pytest.approx(5.0, rel=1e-9)
    assert 0.5 < fit["vt"] < 1.3
    assert fit["rms_pct"] < 5


def test_drive_from_the_wrong_rail_raises():
    drive1, drive2, g = sweeps({"pu1": 0.22})["pu1"]
    with pytest.raises(ValueError, match="falls as the gate drive rises"):
        fit_gate_drive({"pu1": (VDD - drive1, VDD - drive2, g)})


def test_negative_current_raises():
    drive1, drive2, g = sweeps({"pd1": 0.3})["pd1"]
    with pytest.raises(ValueError, match="full gate drive"):
        fit_gate_drive({"pd1": (drive1, drive2, -g)})


@pytest.mark.parametrize("change, message", [
    (lambda d1, d2, g: (d1, d2, np.where(d1 > 1.0, np.nan, g)), "non-finite"),
    (lambda d1, d2, g: (d1, d2[:-1], g), "differ in length"),
    (lambda d1, d2, g: (d1[:5], d2[:5], g[:5]), "at least 8"),
    (lambda d1, d2, g: (d1, d2), "a sweep is"),
    (lambda d1, d2, g: (d1, d2, g.max() * (d1 + d2 > 3.0)), "between 10% and 90%"),
])
def test_garbled_sweep_raises(change, message):
    drive1, drive2, g = sweeps({"pd1": 0.3})["pd1"]
    with pytest.raises(ValueError, match=message):
        fit_gate_drive({"pd1": change(drive1, drive2, g)})


def test_no_sweeps_raises():
    with pytest.raises(ValueError, match="no sweeps"):
        fit_gate_drive({})


# Capacitances

def test_shunt_capacitance_from_admittance():
    f = 100e6
    y = 0.2 + 2j * math.pi * f * 4e-12
    assert shunt_capacitance(y, f) == pytest.approx(4e-12, rel=1e-12)


def test_series_capacitance_through_resistance():
    f = 100e6
    omega = 2 * math.pi * f
    y_open = 1e-8 + 1j * omega * 20e-15
    y = y_open + 1 / (750 + 1 / (1j * omega * 1.9e-12))
    assert series_capacitance(y, y_open, f) == pytest.approx(1.9e-12, rel=1e-9)
    assert series_capacitance(y, y_open, f) != pytest.approx(series_capacitance(2 * y, 2 * y_open, f), rel=0.1)


def test_swapped_open_and_closed_raises():
    f = 100e6
    omega = 2 * math.pi * f
    y_open = 1j * omega * 20e-15
    y = y_open + 1 / (750 + 1 / (1j * omega * 1.9e-12))
    with pytest.raises(ValueError, match="not capacitive"):
        series_capacitance(y_open, y, f)


@pytest.mark.parametrize("y, message", [
    (0.2 - 1e-3j, "not capacitive"),
    (complex(float("nan"), 1e-3), "not finite"),
    (None, "missing"),
])
def test_bad_admittance_raises(y, message):
    with pytest.raises(ValueError, match=message):
        shunt_capacitance(y, 100e6)


# Edges and gate charge

def gate_wave(grid, rise, fall, low_time, cycles=8):
    """A bus that falls at the start of each cycle and rises low_time later, linear edges."""
    period = 1 / F_IN
    falls = np.arange(cycles) * period + 0.5e-9
    rises = falls + low_time
    t = grid(cycles * period + 1e-9, 4e-12, 3,
             breakpoints=np.concatenate((falls - fall / 2, falls + fall / 2, rises - rise / 2, rises + rise / 2)))
    corners = [(x - fall / 2, VDD) for x in falls] + [(x + fall / 2, 0.0) for x in falls]
    corners += [(x - rise / 2, 0.0) for x in rises] + [(x + rise / 2, VDD) for x in rises]
    corners.sort()
    times, levels = zip(*corners)
    return t, np.interp(t, times, levels)


def test_edge_figures_of_linear_edges(grid):
    period = 1 / F_IN
    t, v = gate_wave(grid, rise=110e-12, fall=80e-12, low_time=0.52 * period)
    figures = edge_figures(t, v, 0.0, VDD, F_IN, 1e-9, t[-1])
    assert figures["rise_s"] == pytest.approx(0.8 * 110e-12, abs=0.05e-12)
    assert figures["fall_s"] == pytest.approx(0.8 * 80e-12, abs=0.05e-12)
    assert figures["low_s"] == pytest.approx(0.52 * period, abs=0.05e-12)


def test_edge_figures_keep_rise_and_fall_apart(grid):
    period = 1 / F_IN
    t, v = gate_wave(grid, rise=60e-12, fall=150e-12, low_time=0.5 * period)
    figures = edge_figures(t, v, 0.0, VDD, F_IN, 1e-9, t[-1])
    assert figures["rise_s"] == pytest.approx(48e-12, abs=0.05e-12)
    assert figures["fall_s"] == pytest.approx(120e-12, abs=0.05e-12)


def test_edge_figures_of_flat_signal_raise(grid):
    t = grid(20e-9, 5e-12, 4)
    with pytest.raises(ValueError, match="does not cross"):
        edge_figures(t, np.full(t.size, 0.9), 0.0, VDD, F_IN, 1e-9, t[-1])


def test_edge_figures_with_too_few_edges_raise(grid):
    period = 1 / F_IN
    t, v = gate_wave(grid, rise=100e-12, fall=100e-12, low_time=0.5 * period)
    with pytest.raises(ValueError, match="at least 2"):
        edge_figures(t, v, 0.0, VDD, F_IN, t[-1] - 0.6 * period, t[-1])


def test_switched_capacitance_from_charge_per_cycle(grid):
    period = 1 / F_IN
    cycles = 10
    t = grid(cycles * period, 2e-12, 8)
    width = 100e-12
    phase = np.mod(t, period)
    current = np.where(phase < width, 7e-12 * VDD / width, 0.0)
    c = switched_capacitance(t, current, VDD, F_IN, 0.0, cycles * period)
    assert c == pytest.approx(7e-12, rel=0.01)
    with pytest.raises(ValueError, match="current out of it"):
        switched_capacitance(t, -current, VDD, F_IN, 0.0, cycles * period)
