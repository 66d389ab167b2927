from pathlib import Path

import numpy as np
import pytest

from sultrio.stage import (STACKS, DeviceTable, conducting, stack_device, forced_state,
                           last_outside, mean, peak, shoot_through, stack_currents,
                           through_currents)

CORE = Path(__file__).resolve().parent.parent / "cells" / "sultrio_core.spice"
VDD = 1.8


def trilinear(gate, drain, source):
    return 0.01 + 0.2 * gate + 0.3 * drain + 0.4 * gate * drain + 0.05 * source + 0.1 * gate * source


def table(cases):
    return DeviceTable.read([cases / "table_source_1.txt", cases / "table_source_0.txt"])


# Device tables

def test_table_reads_grid_in_either_file_order(cases):
    result = table(cases)

    assert result.axes[0] == pytest.approx([0.0, 0.5, 1.0])
    assert result.axes[1] == pytest.approx([-0.1, 0.0, 0.1, 0.2])
    assert result.axes[2] == pytest.approx([0.0, 0.5])
    assert result.current(1.0, 0.2, 0.5) == pytest.approx(trilinear(1.0, 0.2, 0.5), rel=1e-9)


def test_table_interpolates_a_trilinear_current_exactly(cases):
    gate = np.array([0.0, 0.13, 0.5, 0.77, 1.0])
    drain = np.array([-0.1, 0.05, 0.17, -0.03, 0.2])
    source = np.array([0.5, 0.1, 0.0, 0.37, 0.25])
    assert table(cases).current(gate, drain, source) == pytest.approx(
        trilinear(gate, drain, source), rel=1e-9)


@pytest.mark.parametrize("point", [(1.2, 0.0, 0.0), (0.5, -0.2, 0.0), (0.5, 0.1, 0.6)])
def test_table_refuses_points_off_the_grid(cases, point):
    with pytest.raises(ValueError, match="the table"):
        table(cases).current(*point)


@pytest.mark.parametrize("names, message", [
    (["table_irregular.txt"], "not a regular grid"),
    (["table_short_grid.txt"], "do not fill a grid"),
    (["table_four_columns.txt"], "4 names"),
    (["table_nan.txt"], "non-finite"),
    (["table_source_moves.txt"], "source voltage changes"),
    (["table_source_0.txt", "table_other_grid.txt"], "do not share"),
    (["table_source_0.txt"], "source axis"),
    (["absent.txt"], "no such file"),
    (["wrdata_truncated.txt"], "names"),
    ([], "no table files"),
])
def test_garbled_table_raises(cases, names, message):
    with pytest.raises(ValueError, match=message):
        DeviceTable.read([cases / name for name in names])


# Stacks

def test_stack_devices_come_from_the_core():
    text = CORE.read_text()
    model, parameters = stack_device(text, "mid_pu1")
    assert model == "sky130_fd_pr__pfet_01v8"
    assert "w=1500" in parameters.split() and "nf=300" in parameters.split()
    model, parameters = stack_device(text, "mid_pd3")
    assert model == "sky130_fd_pr__nfet_01v8"
    assert "w=500" in parameters.split()
    with pytest.raises(ValueError, match="no drain-side device"):
        stack_device(text, "mid_pu4")
    with pytest.raises(ValueError, match="differ"):
        stack_device(text.replace("XM14 mid_pd1 bb vss vss sky130_fd_pr__nfet_01v8 w=500",
                                  "XM14 mid_pd1 bb vss vss sky130_fd_pr__nfet_01v8 w=400"), "mid_pd1")


def gate_table(scale, pull_up):
    """A device that passes scale amperes a volt of gate drive, whatever its drain and source."""
    gate = np.linspace(-0.2, 2.1, 24)
    drive = np.clip(VDD - gate if pull_up else gate, 0, None)
    other = np.linspace(-0.3, 2.1, 25)
    return DeviceTable(gate, other, other, scale * drive[:, None, None] * np.ones((1, 25, 25)))


def nets(ab, bb, cb, samples=1):
    levels = {"ab": ab, "bb": bb, "cb": cb, "drn": VDD / 2}
    levels.update({middle: VDD / 2 for _, _, _, middle in STACKS.values()})
    return {name: np.broadcast_to(np.asarray(value, dtype=float), (samples,)).copy()
            for name, value in levels.items()}


def test_stack_currents_follow_each_device_gate():
    # ab low, bb half way, cb high
    rail, drain = stack_currents(nets(0.0, 0.9, VDD), VDD, gate_table(0.01, False),
                                 gate_table(0.02, True))

    # drain side: PU1 and PD1 fully on (gates ab, cb), PU2 and PD3 half on (gate bb)
    assert drain["pu1"][0] == pytest.approx(0.02 * VDD)
    assert drain["pd1"][0] == pytest.approx(0.01 * VDD)
    assert drain["pu2"][0] == pytest.approx(0.02 * 0.9)
    assert drain["pd3"][0] == pytest.approx(0.01 * 0.9)
    assert drain["pu3"][0] == pytest.approx(0.0)
    assert drain["pd2"][0] == pytest.approx(0.0)

    # rail side: PU2 and PD2 fully on (gates ab, cb), PU3 and PD1 half on (gate bb)
    assert rail["pu2"][0] == pytest.approx(0.02 * VDD)
    assert rail["pd2"][0] == pytest.approx(0.01 * VDD)
    assert rail["pu3"][0] == pytest.approx(0.02 * 0.9)
    assert rail["pd1"][0] == pytest.approx(0.01 * 0.9)
    assert rail["pu1"][0] == pytest.approx(0.0)

    # only PU2 and PD1 carry current through both devices
    through = through_currents(rail, drain)
    assert {name: round(float(value[0]), 6) for name, value in through.items()} == {
        "pu1": 0.0, "pd1": 0.009, "pu2": 0.018, "pd2": 0.0, "pu3": 0.0, "pd3": 0.0}
    assert shoot_through(through)[0] == pytest.approx(0.009)


def test_missing_middle_node_raises():
    levels = nets(0.0, 0.9, VDD)
    del levels["mid_pd2"]
    with pytest.raises(ValueError, match="mid_pd2"):
        stack_currents(levels, VDD, gate_table(0.01, False), gate_table(0.02, True))


def six_stacks(value, samples=3):
    return {name: np.full(samples, value) for name in STACKS}


@pytest.mark.parametrize("change, message", [
    (lambda rail, drain: ({}, drain), "currents are given for"),
    (lambda rail, drain: (rail, {name: drain[name] for name in drain if name != "pd3"}), "pd3"),
    (lambda rail, drain: (rail, {**drain, "pu2": drain["pu2"][:2]}), "shape"),
    (lambda rail, drain: ({**rail, "pd1": np.array([0.01, np.nan, 0.01])}, drain), "non-finite"),
    (lambda rail, drain: ({name: np.zeros(0) for name in rail}, {name: np.zeros(0) for name in drain}),
     "at least one sample"),
])
def test_through_currents_of_garbled_stacks_raise(change, message):
    with pytest.raises(ValueError, match=message):
        through_currents(*change(six_stacks(0.01), six_stacks(0.02)))


@pytest.mark.parametrize("change, message", [
    (lambda currents: {}, "currents are given for"),
    (lambda currents: {name: currents[name] for name in currents if name.startswith("pu")}, "pd1"),
    (lambda currents: {**currents, "pd2": np.ones(4)}, "shape"),
    (lambda currents: {**currents, "pu3": np.array([0.0, np.inf, 0.0])}, "non-finite"),
])
def test_shoot_through_of_garbled_stacks_raises(change, message):
    with pytest.raises(ValueError, match=message):
        shoot_through(change(six_stacks(0.01)))


@pytest.mark.parametrize("up, down", [(0.030, 0.010), (0.010, 0.030)])
def test_shoot_through_is_the_smaller_side(up, down):
    currents = {"pu1": np.array([up / 2, 0.0]), "pu2": np.array([up / 2, 0.02]),
                "pu3": np.zeros(2), "pd1": np.array([down, 0.0]),
                "pd2": np.zeros(2), "pd3": np.array([0.0, -0.001])}
    assert shoot_through(currents) == pytest.approx([0.010, 0.0])


def test_conducting_needs_both_gates_past_the_guard():
    levels = nets([0.0, 0.0, 1.0], [VDD, 1.0, 1.0], [0.2, VDD, 1.6], samples=3)
    on = conducting(levels, VDD, 0.25)

    # state 1 at the core's gates (ab 0, bb 1, cb 0): PU1 only
    assert [name for name in on if on[name][0]] == ["pu1"]
    # bb half way from state 2 to state 3: PD1 going off, PU2 coming on
    assert sorted(name for name in on if on[name][1]) == ["pd1", "pu2"]
    # ab and bb half way, cb near the top: every pull-down and PU2
    assert sorted(name for name in on if on[name][2]) == ["pd1", "pd2", "pd3", "pu2"]
    with pytest.raises(ValueError, match="guard"):
        conducting(levels, VDD, 1.0)


@pytest.mark.parametrize("levels, state", [
    ((1.8, 0.0, 1.8), 1), ((1.7, 0.1, 0.0), 2), ((0.0, 1.8, 1.8), 5),
    ((0.0, 0.0, 1.8), 6), ((1.8, 1.8, 1.8), 0), ((1.8, 0.9, 0.0), 0),
])
def test_forced_state(levels, state):
    assert forced_state(*levels, VDD) == state


def test_forced_state_refuses_nan():
    with pytest.raises(ValueError, match="not finite"):
        forced_state(1.8, float("nan"), 0.0, VDD)


# Windows

@pytest.mark.parametrize("first, second", [(0.05, 0.03), (0.03, 0.05)])
def test_peak_found_early_or_late(grid, first, second):
    t = grid(100e-9, 10e-12, seed=4, breakpoints=[30e-9, 70e-9])
    v = first * np.exp(-((t - 30e-9) / 1e-9) ** 2) + second * np.exp(-((t - 70e-9) / 1e-9) ** 2)
    value, when = peak(t, v, 10e-9, 90e-9)
    assert value == pytest.approx(max(first, second), rel=1e-6)
    assert when == pytest.approx(30e-9 if first > second else 70e-9, abs=1e-12)


def test_peak_outside_record_raises(grid):
    t = grid(100e-9, 10e-12, seed=4)
    with pytest.raises(ValueError, match="outside the record"):
        peak(t, t, 50e-9, 120e-9)


def test_mean_of_a_ramp_and_last_excursion(grid):
    t = grid(100e-9, 10e-12, seed=6, breakpoints=[40e-9])
    ramp = 1e7 * t
    assert mean(t, ramp, 20e-9, 60e-9) == pytest.approx(0.4, rel=1e-9)

    settling = np.where(t < 40e-9, 1.0, 0.0)
    assert last_outside(t, settling, -1.0, 0.1, 10e-9, 90e-9) < 40e-9
    assert last_outside(t, settling, -1.0, 0.1, 10e-9, 90e-9) > 39.9e-9
    assert last_outside(t, settling, -1.0, 0.1, 50e-9, 90e-9) == pytest.approx(50e-9)


@pytest.mark.parametrize("change, message", [
    (lambda t, v: (t[:0], v[:0]), "at least 2 samples"),
    (lambda t, v: (t, v[:-1]), "shape"),
    (lambda t, v: (t, np.where(t > 50e-9, np.nan, v)), "non-finite"),
    (lambda t, v: (t[::-1], v), "does not increase"),
])
def test_mean_and_last_outside_of_garbled_records_raise(grid, change, message):
    t = grid(100e-9, 10e-12, seed=6)
    v = 1e7 * t
    with pytest.raises(ValueError, match=message):
        mean(*change(t, v), 20e-9, 60e-9)
    with pytest.raises(ValueError, match=message):
        last_outside(*change(t, v), -1.0, 0.1, 20e-9, 60e-9)


@pytest.mark.parametrize("low, high", [(0.1, -1.0), (float("nan"), 0.1), (-1.0, float("nan"))])
def test_last_outside_of_an_empty_band_raises(grid, low, high):
    t = grid(100e-9, 10e-12, seed=6)
    with pytest.raises(ValueError, match="band"):
        last_outside(t, 1e7 * t, low, high, 20e-9, 60e-9)


def test_mean_over_an_empty_window_raises(grid):
    t = grid(100e-9, 10e-12, seed=6)
    with pytest.raises(ValueError, match="empty"):
        mean(t, 1e7 * t, 60e-9, 60e-9)
