import math

import numpy as np
import pytest

from sultrio import measure
from sultrio.evm import (bus_edges, bus_pwl, error_vector, first_order_phase, fit_first_order, prbs7,
                         symbol_timing, windowed_step,
                         symbol_values, window_tones)

F_IN = 305e6


# Symbols

def test_prbs7_repeats_every_127_with_64_ones():
    symbols = prbs7(254)
    assert np.array_equal(symbols[:127], symbols[127:])
    assert np.count_nonzero(symbols[:127] > 0) == 64
    assert not np.array_equal(symbols[:127], symbols[1:128])


def test_prbs7_starts_with_the_known_bits():
    # x^7 + x^6 + 1 from all ones; x^7 + x^3 + 1 starts 000111011000...
    bits = "000000100000110000101000111100"
    expected = [1.0 if bit == "1" else -1.0 for bit in bits]
    assert prbs7(len(bits)).tolist() == expected


def test_prbs7_needs_a_count():
    with pytest.raises(ValueError, match="at least 1"):
        prbs7(0)


# Ring phase response

def test_first_order_phase_after_one_and_two_steps():
    tau = 4e-9
    t = np.array([0.0, 10e-9, 10e-9 + tau, 50e-9, 60e-9 + tau])
    phase = first_order_phase(t, [10e-9, 50e-9], [60.0, -60.0], tau)
    assert phase[0] == 0 and phase[1] == 0
    assert phase[2] == pytest.approx(60 * (1 - math.exp(-1)), rel=1e-12)
    assert phase[4] == pytest.approx(60 * (1 - math.exp(-(50e-9 + tau) / tau)) - 60 * (1 - math.exp(-(10e-9 + tau) / tau)),
                                     rel=1e-9)


def test_first_order_phase_needs_positive_tau():
    with pytest.raises(ValueError, match="positive"):
        first_order_phase([0.0, 1e-9], [0.0], [60.0], 0.0)


def measured_track(grid, tau, delay, step, t_step=80e-9, initial=-80.0):
    """A 915 MHz carrier whose phase follows the step, read one output cycle a window."""
    f = 3 * F_IN
    t = grid(135e-9, 10e-12, 17)
    phase = initial + first_order_phase(t, [t_step + delay], [step], tau)
    v = 0.8 * np.cos(2 * np.pi * f * (t - 60e-9) - np.radians(phase))
    return measure.carrier_phase_track_deg(t, v, f, f, 60e-9, 60e-9, 130e-9)


@pytest.mark.parametrize("tau, delay, step", [(2.5e-9, 2.2e-9, 180.0), (5e-9, 2.2e-9, 180.0),
                                              (2.5e-9, 0.6e-9, -180.0), (1.2e-9, 1.0e-9, 120.0)])
def test_first_order_fit_recovers_a_measured_step(grid, tau, delay, step):
    times, phases = measured_track(grid, tau, delay, step)
    fit = fit_first_order(times, phases, 80e-9, 1 / (3 * F_IN), 3 * F_IN)
    assert fit["tau_s"] == pytest.approx(tau, rel=0.01)
    assert fit["delay_s"] == pytest.approx(delay, abs=0.02e-9)
    assert fit["step_deg"] == pytest.approx(step, abs=0.1)
    assert fit["initial_deg"] == pytest.approx(280.0, abs=0.01)
    assert fit["rms_deg"] < 0.1


def test_windowed_step_reads_as_the_carrier_track(grid):
    f = 3 * F_IN
    t = grid(105e-9, 5e-12, 23)
    phase = first_order_phase(t, [80.5e-9], [180.0], 2e-9)
    v = np.cos(2 * np.pi * f * (t - 70e-9) - np.radians(40 + phase))
    centres, track = measure.carrier_phase_track_deg(t, v, f, f, 70e-9, 70e-9, 100e-9)
    values = windowed_step(centres, 1 / f, 80e-9, 40.0, 180.0, 2e-9, 0.5e-9, f)
    assert values == pytest.approx(track, abs=0.02)
    assert values[0] == pytest.approx(40.0, abs=1e-9)
    assert values[-1] == pytest.approx(220.0, abs=0.05)

    # the image at -f moves the reading by degrees while the phase moves inside a window
    plain = windowed_step(centres, 1 / f, 80e-9, 130.0, 180.0, 2e-9, 0.5e-9, f) - 90
    assert np.max(np.abs(plain - values)) > 1


@pytest.mark.parametrize("periods", [1.5, 0.5, 2.001])
def test_windowed_step_of_a_part_period_window_raises(periods):
    # the image at -f only cancels over whole periods, so such a window has no meaning here
    f = 3 * F_IN
    with pytest.raises(ValueError, match="not a whole number of periods"):
        windowed_step(np.array([20e-9, 21e-9]), periods / f, 20e-9, 40.0, 180.0, 2e-9, 0.5e-9, f)


@pytest.mark.parametrize("change, message", [
    (lambda t, p: (t[t > 78.5e-9], p[t > 78.5e-9]), "at least 3 and 9"),
    (lambda t, p: (t, np.where(t > 90e-9, np.nan, p)), "non-finite"),
    (lambda t, p: (t[::-1], p), "does not increase"),
    (lambda t, p: (t, p[:-1]), "shape"),
    (lambda t, p: (t, np.full_like(p, 12.0)), "no step"),
])
def test_first_order_fit_of_garbled_track_raises(grid, change, message):
    times, phases = measured_track(grid, 2.5e-9, 1e-9, 180.0)
    with pytest.raises(ValueError, match=message):
        fit_first_order(*change(times, phases), 80e-9, 1 / (3 * F_IN), 3 * F_IN)


def test_first_order_fit_outside_its_range_raises(grid):
    times, phases = measured_track(grid, 2.5e-9, 1e-9, 180.0)
    with pytest.raises(ValueError, match="end of the search range"):
        fit_first_order(times, phases, 80e-9, 1 / (3 * F_IN), 3 * F_IN, tau_range=(0.1e-9, 0.5e-9))


# Gate waveforms

def test_bus_edges_follow_the_phase_lag():
    period = 1 / F_IN
    steady = bus_edges(lambda t: np.zeros_like(t), F_IN, 0.25, 20 * period)
    assert steady == pytest.approx((np.arange(steady.size) + 0.25) * period, rel=1e-12)
    late = bus_edges(lambda t: np.full_like(t, 90.0), F_IN, 0.25, 20 * period)
    assert late[:5] == pytest.approx(steady[:5] + period / 4, rel=1e-12)


def test_bus_edges_in_a_moving_phase_solve_their_own_time():
    period = 1 / F_IN

    def phase(t):
        return first_order_phase(t, [5 * period], [60.0], 2e-9)
    edges = bus_edges(phase, F_IN, 0.25, 30 * period)
    n = np.arange(edges.size)
    assert edges == pytest.approx((n + 0.25 + phase(edges) / 360) * period, rel=1e-9)


def test_bus_edges_out_of_order_raise():
    # the phase falls by one and a half cycles within a third of a cycle
    period = 1 / F_IN

    def phase(t):
        return first_order_phase(t, [10 * period], [-540.0], 0.3e-9)
    with pytest.raises(ValueError, match="not in order"):
        bus_edges(phase, F_IN, 0.25, 30 * period)


def test_bus_pwl_pieces_add_up_to_the_whole_waveform():
    period = 1 / F_IN
    falls = (np.arange(40) + 0.25) * period
    whole = bus_pwl(falls, 0.52 * period, 80e-12, 110e-12, 1.8, 1)[0]
    pieces = bus_pwl(falls, 0.52 * period, 80e-12, 110e-12, 1.8, 5)
    assert len(pieces) == 5
    assert all(levels[0] == 0 for _, levels in pieces[1:])
    assert all(levels[-1] == 0 for _, levels in pieces[:-1])
    t = np.linspace(0, falls[-1] + period, 20001)
    total = sum(np.interp(t, times, levels) for times, levels in pieces)
    assert total == pytest.approx(np.interp(t, *whole), abs=1e-12)

    # low for 0.52 of a period at 50%, edges 0 to 100% in the given times
    assert np.interp(falls[3], *whole) == pytest.approx(0.9)
    assert np.interp(falls[3] + 40e-12, *whole) == pytest.approx(0.0)
    assert np.interp(falls[3] + 0.52 * period - 55e-12, *whole) == pytest.approx(0.0)


def test_bus_pwl_with_edges_longer_than_the_plateau_raises():
    period = 1 / F_IN
    falls = (np.arange(10) + 0.25) * period
    with pytest.raises(ValueError, match="shorter than the edges"):
        bus_pwl(falls, 0.95 * period, 100e-12, 100e-12, 1.8, 2)


# Demodulation and EVM

def test_window_tones_equal_measure_tone(grid):
    t = grid(40e-9, 7e-12, 21)
    v = 0.3 + 1.2 * np.cos(2 * np.pi * 3 * F_IN * t + 0.4) + 0.2 * np.cos(2 * np.pi * F_IN * t)
    edges = 2e-9 + np.arange(8) / F_IN
    tones = window_tones(t, v, 3 * F_IN, edges)
    for k in range(7):
        assert tones[k] == pytest.approx(measure.tone(t, v, 3 * F_IN, edges[k], edges[k + 1]), abs=1e-9)
    assert np.abs(tones) == pytest.approx(1.2, rel=5e-4)
    assert np.angle(tones) == pytest.approx(0.4, abs=5e-4)


@pytest.mark.parametrize("edges, message", [
    (2e-9 + np.arange(4) / F_IN * 1.1, "whole number"),
    (30e-9 + np.arange(40) / F_IN, "outside the record"),
    (np.array([5e-9]), "at least one window"),
])
def test_window_tones_bad_windows_raise(grid, edges, message):
    t = grid(40e-9, 7e-12, 21)
    v = np.cos(2 * np.pi * 3 * F_IN * t)
    with pytest.raises(ValueError, match=message):
        window_tones(t, v, 3 * F_IN, edges)


def test_symbol_values_average_their_windows():
    tones = np.repeat([1.0, -1.0, 2.0j], 4)
    assert symbol_values(tones, 4, 0, 3) == pytest.approx([1.0, -1.0, 2.0j])
    assert symbol_values(tones, 4, 2, 2) == pytest.approx([0.0, -0.5 + 1.0j])
    with pytest.raises(ValueError, match="the record has 12"):
        symbol_values(tones, 4, 1, 3)


def test_error_vector_of_known_error():
    # an error at right angles to every symbol, alternating, so no gain can take it up
    sent = prbs7(64)
    error = 0.1j * sent * np.where(np.arange(64) % 2, 1, -1)
    gain = 0.5 - 0.8j
    for size, expected in ((1, 10.0), (2, 20.0)):
        result = error_vector(gain * (sent + size * error), sent)
        assert result["evm_pct"] == pytest.approx(expected, rel=1e-9)
        assert result["gain"] == pytest.approx(gain, rel=1e-9)
    assert error_vector(gain * sent, sent)["evm_pct"] == pytest.approx(0.0, abs=1e-12)


def test_error_vector_of_inverted_symbols_is_still_zero():
    sent = prbs7(32)
    result = error_vector(-sent, sent)
    assert result["evm_pct"] == pytest.approx(0.0, abs=1e-12)
    assert result["gain"] == pytest.approx(-1.0)


@pytest.mark.parametrize("received, sent, message", [
    (np.ones(4), np.ones(5), "received for"),
    (np.array([1.0, np.nan, 1.0]), np.ones(3), "not finite"),
    (np.ones(3), np.zeros(3), "all zero"),
    (np.array([1.0, -1.0]), np.array([1.0, 1.0]), "do not correlate"),
])
def test_error_vector_bad_input_raises(received, sent, message):
    with pytest.raises(ValueError, match=message):
        error_vector(received, sent)


@pytest.mark.parametrize("true_delay", [3, 11])
def test_symbol_timing_finds_the_delay_of_the_record(true_delay):
    sent = prbs7(16)
    per_symbol = 8
    tones = np.concatenate((np.full(4 + true_delay, -1.0), np.repeat(sent, per_symbol), np.ones(20)))
    tones = tones * (0.3 + 0.4j)
    result, delay, received = symbol_timing(tones, sent, per_symbol, 4, range(16))
    assert delay == true_delay
    assert result["evm_pct"] == pytest.approx(0.0, abs=1e-12)
    assert received == pytest.approx(sent * (0.3 + 0.4j))


def test_symbol_timing_needs_delays():
    with pytest.raises(ValueError, match="no delays"):
        symbol_timing(np.ones(40), prbs7(4), 8, 0, [])
