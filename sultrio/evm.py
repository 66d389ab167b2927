"""BPSK by injection-phase steps: symbols, the ring's phase response, gate waveforms and EVM."""

import math

import numpy as np

from .waveform import check_signal, check_time


def prbs7(count):
    """The first count symbols (+1 or -1) of the PRBS7 sequence x^7 + x^6 + 1 from all ones."""
    count = int(count)
    if count < 1:
        raise ValueError(f"symbol count must be at least 1, got {count}")
    state = 0x7F
    symbols = np.empty(count)
    for k in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        symbols[k] = 1.0 if bit else -1.0
    return symbols


# Ring phase response

def first_order_phase(t, step_times, steps_deg, tau):
    """Phase of a first-order loop after steps of its input, in degrees, zero before the first."""
    t = np.asarray(t, dtype=float)
    if not tau > 0:
        raise ValueError(f"time constant must be positive, got {tau!r}")
    phase = np.zeros_like(t)
    for start, step in zip(step_times, steps_deg):
        late = t > start
        phase[late] += step * -np.expm1(-(t[late] - start) / tau)
    return phase


def windowed_step(centres, window, t_step, initial_deg, step_deg, tau, delay, f, points=64):
    """A carrier at f whose phase takes a first-order step after a dead time, read per window.

    Each value is the phase of the tone at f over its window, as
    measure.carrier_phase_track_deg reads it with its reference on a window
    start, including what a phase that moves inside the window adds through the
    image at -f. Windows hold a whole number of periods. Degrees, from
    initial_deg before the step to initial_deg + step_deg.
    """
    cycles = window * f
    if abs(cycles - round(cycles)) > 1e-9 * cycles or round(cycles) < 1:
        raise ValueError(f"a window of {window:.6g} s is not a whole number of periods of {f:.6g} Hz")
    u = (np.arange(points * round(cycles)) + 0.5) / (points * round(cycles)) * window
    t = np.asarray(centres, dtype=float)[:, None] - window / 2 + u[None, :]
    moved = first_order_phase(t.ravel(), [t_step + delay], [step_deg], tau).reshape(t.shape)
    phase = np.radians(initial_deg + moved)
    carrier = 2 * np.cos(2 * np.pi * f * u[None, :] - phase) * np.exp(-2j * np.pi * f * u[None, :])
    middle = np.exp(1j * np.radians(initial_deg + step_deg / 2))
    return -np.degrees(np.angle(carrier.mean(axis=1) * middle)) + initial_deg + step_deg / 2


def fit_first_order(times, phases, t_step, window, f, tau_range=(0.1e-9, 100e-9), delay_range=(0.0, 5e-9)):
    """Fit a first-order step response with a dead time to a windowed phase track.

    times are the window centres, phases the unwrapped track of the carrier at f
    in degrees and window the window length. The phase before the step and the final phase are
    the means of the last three whole windows before t_step and of the last
    three of the record, and their difference is the step. tau and the delay
    come from a grid search on the track from t_step on, refined twice around
    the best point. Returns {"tau_s", "delay_s", "step_deg", "initial_deg", "rms_deg"}.
    """
    times = check_time(times)
    phases = check_signal("phases", phases, times)
    window = float(window)
    if not window > 0:
        raise ValueError(f"window must be positive, got {window!r}")
    before = np.flatnonzero(times + window / 2 <= t_step)
    after = times + window / 2 > t_step
    if before.size < 3 or np.count_nonzero(after) < 9:
        raise ValueError(f"{before.size} whole windows before the step and {np.count_nonzero(after)} "
                         "after it, at least 3 and 9 are needed")
    initial = float(np.mean(phases[before[-3:]]))
    step = float(np.mean(phases[-3:])) - initial
    if abs(step) < 1:
        raise ValueError(f"the phase moves by {step:.3g} deg, so there is no step to fit")
    centres = times[after]
    measured = phases[after]

    def cost(tau, delay):
        error = windowed_step(centres, window, t_step, initial, step, tau, delay, f) - measured
        return float(error @ error)

    log_tau = np.linspace(math.log(tau_range[0]), math.log(tau_range[1]), 41)
    delays = np.linspace(delay_range[0], delay_range[1], 41)
    for _ in range(3):
        costs = np.array([[cost(math.exp(a), d) for d in delays] for a in log_tau])
        i, j = np.unravel_index(np.argmin(costs), costs.shape)
        best = (log_tau[i], delays[j])
        span_tau, span_delay = 2 * (log_tau[1] - log_tau[0]), 2 * (delays[1] - delays[0])
        log_tau = np.linspace(best[0] - span_tau, best[0] + span_tau, 21)
        delays = np.linspace(max(best[1] - span_delay, delay_range[0]), best[1] + span_delay, 21)

    tau, delay = math.exp(best[0]), float(best[1])
    if tau < 1.02 * tau_range[0] or tau > 0.98 * tau_range[1]:
        raise ValueError(f"time constant {tau:.4g} s sits at the end of the search range {tau_range}")
    return {"tau_s": tau, "delay_s": delay, "step_deg": step, "initial_deg": initial,
            "rms_deg": math.sqrt(cost(tau, delay) / centres.size)}


# Gate waveforms

def bus_edges(phase_fn, f, offset, stop, iterations=6):
    """Falling-edge centres of a gate bus whose phase lags by phase_fn(t) degrees of f.

    The n-th edge is at (n + offset + phase(t)/360)/f, solved for t by fixed-point
    iteration, which converges while the phase moves by less than a cycle per cycle.
    """
    f = float(f)
    count = int(math.floor(stop * f - offset)) + 1
    nominal = (np.arange(count) + offset) / f
    times = nominal.copy()
    for _ in range(iterations):
        times = nominal + phase_fn(times) / 360 / f
    times = times[(times > 0) & (times < stop)]
    if times.size < 2 or np.any(np.diff(times) <= 0):
        raise ValueError("the gate bus edges are not in order; the phase moves too fast")
    return times


def bus_pwl(falls, low_time, fall_time, rise_time, vdd, pieces):
    """Gate bus as PWL points, high at t = 0, split into pieces that are zero outside their span.

    Each piece ends in the middle of a low plateau, so the pieces can be put in series
    with no step between them. Edge times are full 0 to 100% ramps centred on the
    50% point. Returns a list of (times, levels) arrays.
    """
    falls = np.asarray(falls, dtype=float)
    if not 0 < low_time:
        raise ValueError(f"low time must be positive, got {low_time!r}")
    gaps = np.diff(falls)
    if np.any(gaps - low_time < (fall_time + rise_time)):
        raise ValueError("the high time between edges is shorter than the edges")
    rises = falls + low_time
    times, levels = [0.0], [vdd]
    for fall, rise in zip(falls, rises):
        times += [fall - fall_time / 2, fall + fall_time / 2, rise - rise_time / 2, rise + rise_time / 2]
        levels += [vdd, 0.0, 0.0, vdd]
    times = np.array(times)
    levels = np.array(levels)
    if np.any(np.diff(times) <= 0):
        raise ValueError("PWL times do not increase; an edge is longer than its plateau")

    pieces = int(pieces)
    if pieces < 1 or pieces > falls.size:
        raise ValueError(f"{pieces} pieces for {falls.size} edges")
    middles = falls + low_time / 2
    bounds = [middles[int(round(k * falls.size / pieces))] for k in range(1, pieces)]
    result = []
    start = None
    for end in bounds + [None]:
        inside = np.ones(times.size, dtype=bool)
        if start is not None:
            inside &= times > start
        if end is not None:
            inside &= times < end
        t_piece = times[inside]
        v_piece = levels[inside]
        if start is not None:
            t_piece, v_piece = np.concatenate(([start], t_piece)), np.concatenate(([0.0], v_piece))
        if end is not None:
            t_piece, v_piece = np.concatenate((t_piece, [end])), np.concatenate((v_piece, [0.0]))
        result.append((t_piece, v_piece))
        start = end
    return result


# Demodulation and EVM

def window_tones(t, v, f, edges):
    """Complex amplitude of the tone at f over each window [edges[k], edges[k+1]].

    As measure.tone, for many windows in one pass: v is piecewise linear between
    samples and integrated exactly against exp(-j 2 pi f t). Every window must
    hold a whole number of periods of f.
    """
    t = check_time(t)
    v = check_signal("v", v, t)
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2 or np.any(np.diff(edges) <= 0):
        raise ValueError("window edges must rise and give at least one window")
    if edges[0] < t[0] or edges[-1] > t[-1]:
        raise ValueError(f"windows [{edges[0]:.6g}, {edges[-1]:.6g}] s run outside the record "
                         f"[{t[0]:.6g}, {t[-1]:.6g}] s")
    cycles = np.diff(edges) * f
    if np.any(np.abs(cycles - np.round(cycles)) > 1e-6 * np.round(cycles)) or np.any(np.round(cycles) < 1):
        raise ValueError("a window does not hold a whole number of periods")

    x = -2j * np.pi * f

    def integral(a, va, slope, b):
        start, end = np.exp(x * a), np.exp(x * b)
        return va * (end - start) / x + slope * ((b - a) * end / x - (end - start) / x**2)

    slope = np.diff(v) / np.diff(t)
    whole = integral(t[:-1], v[:-1], slope, t[1:])
    running = np.concatenate(([0], np.cumsum(whole)))

    index = np.clip(np.searchsorted(t, edges, side="right") - 1, 0, t.size - 2)
    partial = integral(t[index], v[index], slope[index], edges)
    at_edges = running[index] + partial
    return 2 * np.diff(at_edges) / np.diff(edges)


def symbol_values(tones, per_symbol, offset, count):
    """Mean of per_symbol consecutive window tones for each of count symbols from offset."""
    tones = np.asarray(tones)
    end = offset + per_symbol * count
    if offset < 0 or end > tones.size:
        raise ValueError(f"symbols need windows {offset} to {end}, the record has {tones.size}")
    return tones[offset:end].reshape(count, per_symbol).mean(axis=1)


def error_vector(received, sent):
    """RMS error vector of received symbols against the sent ones after the best complex gain.

    Returns {"evm_pct", "gain"}, the error relative to the RMS of the scaled sent symbols.
    """
    received = np.asarray(received, dtype=complex)
    sent = np.asarray(sent, dtype=complex)
    if received.shape != sent.shape or received.size < 2:
        raise ValueError(f"{received.size} received for {sent.size} sent symbols")
    if not np.all(np.isfinite(received)):
        raise ValueError("received symbols are not finite")
    power = np.vdot(sent, sent).real
    if power == 0:
        raise ValueError("the sent symbols are all zero")
    gain = np.vdot(sent, received) / power
    if abs(gain) == 0:
        raise ValueError("the received symbols do not correlate with the sent ones")
    error = received - gain * sent
    reference = abs(gain) * math.sqrt(power / sent.size)
    return {"evm_pct": float(100 * math.sqrt(np.vdot(error, error).real / error.size) / reference),
            "gain": complex(gain)}


def symbol_timing(tones, sent, per_symbol, start, delays):
    """Symbols at the delay (in windows after start) that gives the least EVM.

    Returns (error_vector result, delay, received symbols).
    """
    best = None
    for delay in delays:
        received = symbol_values(tones, per_symbol, start + delay, len(sent))
        result = error_vector(received, sent)
        if best is None or result["evm_pct"] < best[0]["evm_pct"]:
            best = (result, delay, received)
    if best is None:
        raise ValueError("no delays to try")
    return best
