import math

import numpy as np
import pytest

from sultrio.measure import spur_dbc

F_IN = 305e6
F_OUT = 3 * F_IN
PERIOD = 1 / F_IN
STOP = 200e-9
WINDOW = (50e-9, 50e-9 + 40 * PERIOD)


def carrier_with_spurs(grid, spurs, seed):
    t = grid(STOP, 2e-12, seed)
    v = 0.9 + np.cos(2 * np.pi * F_OUT * t + 0.4)
    for frequency, dbc, phase in spurs:
        v += 10 ** (dbc / 20) * np.cos(2 * np.pi * frequency * t + phase)
    return t, v


def test_spurs_at_fi_and_2fi_read_their_levels(grid):
    t, v = carrier_with_spurs(grid, [(F_IN, -30.0, 1.0), (2 * F_IN, -40.0, -2.0)], seed=31)
    assert spur_dbc(t, v, F_IN, F_OUT, *WINDOW) == pytest.approx(-30.0, abs=0.005)
    assert spur_dbc(t, v, 2 * F_IN, F_OUT, *WINDOW) == pytest.approx(-40.0, abs=0.005)


def test_spurs_in_the_other_order(grid):
    t, v = carrier_with_spurs(grid, [(F_IN, -40.0, 0.0), (2 * F_IN, -30.0, 0.5)], seed=32)
    assert spur_dbc(t, v, F_IN, F_OUT, *WINDOW) == pytest.approx(-40.0, abs=0.005)
    assert spur_dbc(t, v, 2 * F_IN, F_OUT, *WINDOW) == pytest.approx(-30.0, abs=0.005)


def phase_edges(delay, duty):
    rises = np.array([k * PERIOD / 3 + delay[k] for k in range(3)])
    falls = np.array([k * PERIOD / 3 + PERIOD / 2 + delay[k] + duty[k] for k in range(3)])
    return rises, falls


def majority(grid, square, delay=(0.0, 0.0, 0.0), duty=(0.0, 0.0, 0.0)):
    """Output of the tripling stage, 0 to 1 V, from phases at 0, 120 and 240 degrees.

    delay moves both edges of a phase, duty moves only its falling edge. Every
    rising phase edge raises the majority and every falling one drops it.
    """
    cycles = np.arange(-1, STOP * F_IN + 1) * PERIOD
    rises, falls = phase_edges(delay, duty)
    rises = np.add.outer(cycles, rises).ravel()
    falls = np.add.outer(cycles, falls).ravel()
    edges = np.concatenate((rises, falls))
    corners = np.clip(np.concatenate((edges - 0.5e-12, edges + 0.5e-12)), 0, STOP)
    t = grid(STOP, 4e-12, seed=41, breakpoints=corners)
    return t, square(t, rises, falls, 1e-12)


def exact_dbc(harmonic, delay=(0.0, 0.0, 0.0), duty=(0.0, 0.0, 0.0)):
    """Spur of the majority output from its edge times, in dBc.

    A 0/1 wave with rises r and falls f over one period has the coefficient
    (2/T) (sum exp(-jwr) - sum exp(-jwf)) / (jw) at each harmonic w.
    """
    rises, falls = phase_edges(delay, duty)

    def coefficient(n):
        w = 2 * np.pi * n * F_IN
        return (np.sum(np.exp(-1j * w * rises)) - np.sum(np.exp(-1j * w * falls))) / (1j * w)

    return 20 * math.log10(abs(coefficient(harmonic)) / abs(coefficient(3)))


def test_majority_has_no_spur_without_mismatch(grid, square):
    t, v = majority(grid, square)
    assert spur_dbc(t, v, F_IN, F_OUT, *WINDOW) < -100


def test_one_phase_late_gives_fi_spur(grid, square):
    # To first order a delay d on one phase gives 2 pi fi d relative to the carrier.
    t, v = majority(grid, square, delay=(10e-12, 0.0, 0.0))
    assert exact_dbc(1, delay=(10e-12, 0.0, 0.0)) == pytest.approx(
        20 * math.log10(2 * math.pi * F_IN * 10e-12), abs=0.005)
    assert spur_dbc(t, v, F_IN, F_OUT, *WINDOW) == pytest.approx(
        exact_dbc(1, delay=(10e-12, 0.0, 0.0)), abs=0.005)


@pytest.mark.parametrize("delay", [(10e-12, 10e-12, 0.0), (10e-12, -10e-12, 0.0),
                                   (0.0, -4e-12, 6e-12), (0.0, 6e-12, -4e-12)])
def test_delays_add_as_vectors(grid, square, delay):
    # A and B late together read as one phase late, A late and B early about 4.8 dB above it.
    t, v = majority(grid, square, delay=delay)
    assert spur_dbc(t, v, F_IN, F_OUT, *WINDOW) == pytest.approx(exact_dbc(1, delay=delay), abs=0.005)


def test_late_and_early_differ_by_sqrt_3(grid, square):
    same = exact_dbc(1, delay=(10e-12, 10e-12, 0.0))
    opposite = exact_dbc(1, delay=(10e-12, -10e-12, 0.0))
    assert same == pytest.approx(-34.35, abs=0.01)
    assert opposite - same == pytest.approx(20 * math.log10(math.sqrt(3)), abs=0.06)


def test_duty_error_gives_fi_and_2fi_spurs(grid, square):
    duty = (0.0, 10e-12, 0.0)
    t, v = majority(grid, square, duty=duty)
    first_order = 20 * math.log10(math.pi * F_IN * 10e-12)
    assert spur_dbc(t, v, F_IN, F_OUT, *WINDOW) == pytest.approx(exact_dbc(1, duty=duty), abs=0.005)
    assert spur_dbc(t, v, 2 * F_IN, F_OUT, *WINDOW) == pytest.approx(exact_dbc(2, duty=duty), abs=0.005)
    assert exact_dbc(1, duty=duty) == pytest.approx(first_order, abs=0.01)


def test_window_not_whole_input_cycles_raises(grid):
    t, v = carrier_with_spurs(grid, [(F_IN, -30.0, 0.0)], seed=33)
    with pytest.raises(ValueError, match="not a whole number"):
        spur_dbc(t, v, F_IN, F_OUT, 50e-9, 50e-9 + 40.25 * PERIOD)


def test_spur_at_carrier_or_missing_carrier_raises(grid):
    t, v = carrier_with_spurs(grid, [(F_IN, -30.0, 0.0)], seed=34)
    with pytest.raises(ValueError, match="both at"):
        spur_dbc(t, v, F_OUT, F_OUT, *WINDOW)
    with pytest.raises(ValueError, match="no signal"):
        spur_dbc(t, np.full_like(t, 0.9), F_IN, F_OUT, *WINDOW)


def test_garbled_record_raises(grid):
    t, v = carrier_with_spurs(grid, [(F_IN, -30.0, 0.0)], seed=35)
    v[1000] = np.inf
    with pytest.raises(ValueError, match="non-finite"):
        spur_dbc(t, v, F_IN, F_OUT, *WINDOW)
    with pytest.raises(ValueError, match="shape"):
        spur_dbc(t[:-5], v, F_IN, F_OUT, *WINDOW)
