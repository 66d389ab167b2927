import math

import numpy as np
import pytest

VDD = 1.8
F_IN = 305e6
T = 1 / F_IN
STOP = 400e-9
CHANGE = 100e-9
RESTART = 150e-9
RING = 157e-9
RELEASE = 170e-9
EDGE = 50e-12
HOLD_HIGH = T / 2 + 12e-12
FINAL_HIGH = T / 2 + 2e-12
TRIMS = {"before": 0.020, "hold": 0.0215, "after": 0.014}


def pulses(t, rises, falls):
    """0 to VDD with linear edges, for rises and falls that alternate from a rise."""
    corners = []
    for rise, fall in zip(rises, falls):
        corners += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, VDD),
                    (fall - EDGE / 2, VDD), (fall + EDGE / 2, 0.0)]
    times, levels = zip(*corners)
    return np.interp(t, times, levels, left=0.0, right=levels[-1])


def phase(t, offset, forced_high, valid_falls, held_high):
    """A running phase that stops at CHANGE (high or low) and runs again from RING.

    Its high time is held_high until RELEASE and FINAL_HIGH after, or T/2 throughout
    when valid never falls.
    """
    end = CHANGE - T if valid_falls else STOP
    rises = [offset + k * T for k in range(200) if offset + k * T < end]
    falls = [rise + T / 2 for rise in rises]
    if not valid_falls:
        return pulses(t, rises, falls)
    if forced_high:
        rises.append(CHANGE + 1e-9)
        falls.append(RING + offset)
        start = RING + offset + T / 2
    else:
        start = RING + offset
    for k in range(200):
        rise = start + k * T
        if rise > STOP:
            break
        rises.append(rise)
        falls.append(rise + (held_high if rise < RELEASE else FINAL_HIGH))
    return pulses(t, rises, falls)


def record(modes_post, valid_falls=True, valid_returns=True):
    t = np.arange(0, STOP + 1e-15, 2e-12)
    w = {"time": t}
    valid_rises, valid_falls_at = [20e-9], []
    if valid_falls:
        valid_falls_at = [CHANGE + 0.6e-9]
        if valid_returns:
            valid_rises.append(RELEASE)
    corners = [(0.0, 0.0)]
    for index, rise in enumerate(valid_rises):
        corners += [(rise, 0.0), (rise + 0.1e-9, VDD)]
        if index < len(valid_falls_at):
            corners += [(valid_falls_at[index], VDD), (valid_falls_at[index] + 0.1e-9, 0.0)]
    times, levels = zip(*corners)
    w["v(xtop.xtx.valid)"] = np.interp(t, times, levels, right=levels[-1])

    # only a starts its burst with a high-time error
    for name, offset, high in (("a", 0.0, True), ("b", T / 3, False), ("c", 2 * T / 3, False)):
        held_high = HOLD_HIGH if name == "a" else FINAL_HIGH
        w[f"v(xtop.xtx.{name})"] = phase(t, offset, high, valid_falls, held_high)
        trim = np.where(t < CHANGE, TRIMS["before"], np.where(t < RELEASE, TRIMS["hold"], TRIMS["after"]))
        ripple = 0.003 * np.sin(2 * np.pi * F_IN * t)
        w[f"v(xtop.xtx.trim_{name})"] = 0.9 + trim + ripple
    w["v(xtop.xtx.mid)"] = 0.9 + 0 * t
    w["v(xtop.xtx.ref)"] = 0.578 + 0 * t
    w["v(load)"] = (np.cos(2 * np.pi * 3 * F_IN * t) + 10 ** (-35 / 20) * np.cos(2 * np.pi * F_IN * t)
                    + 10 ** (-45 / 20) * np.cos(2 * np.pi * 2 * F_IN * t + 1.0))

    item = modes_post.Record.__new__(modes_post.Record)
    item.vdd, item.failures, item.w, item.t = VDD, [], w, t
    return item


def figures(capsys):
    lines = capsys.readouterr().out.splitlines()
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def test_hold_and_restart(modes_post, capsys):
    record(modes_post).loops("stop", "restart", CHANGE, RESTART)
    got = figures(capsys)

    for name in "abc":
        assert got[f"steady_loop_{name}_trim_mv"] == pytest.approx(1e3 * TRIMS["before"], abs=0.1)
        assert got[f"stop_loop_{name}_trim_mv"] == pytest.approx(1e3 * TRIMS["hold"], abs=0.1)
        assert got[f"stop_loop_{name}_extreme_mv"] == pytest.approx(1e3 * TRIMS["hold"], abs=0.1)
        assert got[f"restart_loop_{name}_trim_mv"] == pytest.approx(1e3 * TRIMS["after"], abs=0.1)
        assert 0 < got[f"restart_loop_{name}_settle_ns"] < 2 * T * 1e9
    assert got["restart_loop_headroom_mv"] == pytest.approx(
        1e3 * (VDD - 0.52 - 0.9 - TRIMS["after"]), abs=0.1)
    assert got["stop_loop_least_headroom_mv"] == pytest.approx(
        1e3 * (VDD - 0.52 - 0.9 - TRIMS["hold"]), abs=0.1)
    assert got["restart_loops_unsettled"] == 0
    assert got["restart_common_drift_ps"] == pytest.approx(0, abs=0.01)
    assert got["restart_ref_drift_mv"] == pytest.approx(0, abs=0.01)

    assert got["stop_valid_fall_ns"] == pytest.approx(0.65, abs=0.01)
    assert got["stop_valid_rises"] == 0
    assert got["restart_valid_rise_ns"] == pytest.approx(20.05, abs=0.01)
    assert got["restart_valid_edges_a"] == sum(
        1 for k in range(10) if RESTART < RING + T / 2 + k * T < RELEASE)
    assert got["restart_valid_edges_b"] == sum(
        1 for k in range(10) if RESTART < RING + T / 3 + k * T < RELEASE)

    for label in ("steady", "restart_early", "restart"):
        assert got[f"{label}_spur_fi_dbc"] == pytest.approx(-35.0, abs=0.01)
        assert got[f"{label}_spur_2fi_dbc"] == pytest.approx(-45.0, abs=0.01)


def test_loops_that_run_through_the_change(modes_post, capsys):
    record(modes_post, valid_falls=False).loops("free", "restart", CHANGE, RESTART)
    got = figures(capsys)
    assert got["free_valid_falls"] == 0
    assert "restart_valid_rise_ns" not in got
    assert math.isfinite(got["restart_loop_a_settle_ns"])


def test_valid_that_never_returns(modes_post, capsys):
    record(modes_post, valid_returns=False).loops("stop", "restart", CHANGE, RESTART)
    got = figures(capsys)
    assert got["restart_valid_rises"] == 0
    assert got["restart_loops_unsettled"] == 3
    assert "restart_loop_a_settle_ns" not in got
    assert got["stop_loop_a_extreme_mv"] == pytest.approx(1e3 * TRIMS["hold"], abs=0.1)
