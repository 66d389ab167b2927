"""Figures taken from transient records: tones, power, edges, skew and lock."""

import math

import numpy as np

from .waveform import check_signal, check_time, check_window, window


def wrap(x, period):
    """Wrap x into (-period/2, period/2]."""
    return x - period * np.ceil(x / period - 0.5)


def _finite(name, value):
    if value is None:
        raise ValueError(f"{name} is missing")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} is not finite ({value!r})")
    return value


def _positive(name, value):
    value = _finite(name, value)
    if value <= 0:
        raise ValueError(f"{name} must be positive, got {value!r}")
    return value


def _check_whole_periods(f, t0, t1):
    cycles = (t1 - t0) * f
    whole = round(cycles)
    if whole < 1 or abs(cycles - whole) > 1e-6 * whole:
        raise ValueError(f"window of {t1 - t0:.6g} s holds {cycles:.6f} periods of "
                         f"{f:.6g} Hz, not a whole number")


# Tones and power

def tone(t, v, f, t0, t1):
    """Complex Fourier coefficient of v at f over [t0, t1], as a peak amplitude.

    v is taken as piecewise linear between samples and integrated exactly, so
    non-uniform steps need no resampling. A cosine of amplitude A and phase p
    (radians, time origin at t = 0) gives A exp(jp). The window must hold a
    whole number of periods of f.
    """
    t = check_time(t)
    v = check_signal("v", v, t)
    f = _positive("f", f)
    t0, t1 = check_window(t, t0, t1)
    _check_whole_periods(f, t0, t1)

    tw, vw = window(t, v, t0, t1)
    step = np.diff(tw)
    span = tw[-1] - tw[0]

    # Take out the mean first so that a window a few ppm off whole periods
    # leaks no DC into the tone.
    vw = vw - np.sum(step * (vw[:-1] + vw[1:])) / (2 * span)

    # exact integral of each linear segment times exp(-j w t)
    x = -2j * np.pi * f
    phasor = np.exp(x * tw)
    rise = np.diff(phasor)
    slope = np.diff(vw) / step
    integral = np.sum(vw[:-1] * rise / x + slope * (step * phasor[1:] / x - rise / x**2))
    return complex(2 * integral / span)


def _check_above_rounding(amplitude, v, f):
    peak = np.max(np.abs(v))
    if amplitude <= 1e-12 * peak:
        raise ValueError(f"no signal at {f:.6g} Hz (amplitude {amplitude:.3g} against "
                         f"a record peak of {peak:.3g})")


def power_dbm(t, v, f, r_load, t0, t1):
    """Power of the tone at f delivered to r_load, in dBm."""
    r_load = _positive("r_load", r_load)
    amplitude = abs(tone(t, v, f, t0, t1))
    _check_above_rounding(amplitude, v, f)
    watts = amplitude**2 / (2 * r_load)
    return 10 * math.log10(watts / 1e-3)


def spur_dbc(t, v, f_spur, f_carrier, t0, t1):
    """Tone at f_spur relative to the tone at f_carrier, in dBc."""
    if f_spur == f_carrier:
        raise ValueError(f"spur and carrier are both at {f_spur:.6g} Hz")
    carrier = abs(tone(t, v, f_carrier, t0, t1))
    spur = abs(tone(t, v, f_spur, t0, t1))
    _check_above_rounding(carrier, v, f_carrier)
    if spur == 0:
        raise ValueError(f"spur at {f_spur:.6g} Hz is exactly zero, so it has no level in dBc")
    return 20 * math.log10(spur / carrier)


# Supply power and efficiency

def mean_power_w(t, v, i, t0, t1):
    """Time-weighted mean of v*i over [t0, t1] in W.

    v or i may be a constant (a DC supply). Both are taken as piecewise linear,
    and their product is integrated exactly.
    """
    t = check_time(t)
    t0, t1 = check_window(t, t0, t1)
    signals = []
    for name, signal in (("v", v), ("i", i)):
        if np.ndim(signal) == 0:
            signal = np.full(t.shape, _finite(name, signal))
        signals.append(check_signal(name, signal, t))

    tw, (vw, iw) = window(t, np.vstack(signals), t0, t1)
    step = np.diff(tw)
    energy = np.sum(step / 6 * (2 * vw[:-1] * iw[:-1] + vw[:-1] * iw[1:]
                                + vw[1:] * iw[:-1] + 2 * vw[1:] * iw[1:]))
    return float(energy / (tw[-1] - tw[0]))


def supply_power_w(t, supplies, t0, t1):
    """Total mean power drawn from a list of (v, i) supplies, in W.

    Each i is the current that flows out of the supply into the circuit.
    """
    supplies = list(supplies)
    if not supplies:
        raise ValueError("no supplies given")
    total = 0.0
    for index, pair in enumerate(supplies):
        if len(pair) != 2:
            raise ValueError(f"supply {index} is not a (v, i) pair")
        power = mean_power_w(t, pair[0], pair[1], t0, t1)

        # ngspice's i(Vsource) is negative for a source that delivers power, so
        # a negative mean nearly always means that the sign was not flipped.
        if power <= 0:
            raise ValueError(f"supply {index} delivers {power:.6g} W; pass the current "
                             "that flows out of the supply (minus ngspice's i(V))")
        total += power
    return total


def efficiency_pct(p_out_w, p_dc_w):
    """Output power over supply power, in percent."""
    p_out_w = _finite("p_out_w", p_out_w)
    p_dc_w = _positive("p_dc_w", p_dc_w)
    if p_out_w < 0:
        raise ValueError(f"output power is negative ({p_out_w!r} W)")
    if p_out_w > p_dc_w:
        raise ValueError(f"output power {p_out_w:.6g} W exceeds supply power "
                         f"{p_dc_w:.6g} W (mixed units or a missing supply?)")
    return 100 * p_out_w / p_dc_w


# Edges and frequency

def crossings(t, v, level, edge):
    """Interpolated times where v crosses level, edge 'rise' or 'fall'.

    A sample exactly at level counts as high.
    """
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', got {edge!r}")
    t = check_time(t)
    v = check_signal("v", v, t)
    level = _finite("level", level)

    high = v >= level
    if edge == "rise":
        index = np.flatnonzero(~high[:-1] & high[1:])
    else:
        index = np.flatnonzero(high[:-1] & ~high[1:])
    return t[index] + (level - v[index]) * (t[index + 1] - t[index]) / (v[index + 1] - v[index])


def _edges_in(t, v, level, edge, t0, t1, name, minimum):
    t = check_time(t)
    t0, t1 = check_window(t, t0, t1)
    times = crossings(t, v, level, edge)
    times = times[(times >= t0) & (times <= t1)]
    if times.size < minimum:
        raise ValueError(f"{name} has {times.size} {edge} edges through {level:.6g} in "
                         f"[{t0:.6g}, {t1:.6g}] s, at least {minimum} are needed")
    return times


def frequency(t, v, level, t0, t1, group=1):
    """Frequency in Hz from the rising crossings of level inside [t0, t1].

    With group = N the periods counted are a whole multiple of N. The tripled
    output repeats its edge pattern every three cycles, because each of the
    three cycles in an input cycle comes from another pair of phases, so it is
    measured with group = 3, from like edge to like edge.
    """
    if int(group) != group or group < 1:
        raise ValueError(f"group must be a whole number of at least 1, got {group!r}")
    group = int(group)
    rises = _edges_in(t, v, level, "rise", t0, t1, "v", group + 1)
    periods = (rises.size - 1) // group * group
    return float(periods / (rises[periods] - rises[0]))


def skew_duty_ps(t, va, vb, vc, level, f_in, t0, t1):
    """Skew and duty error of three phases meant to sit at 0, 120 and 240 degrees.

    Returns skew_b_ps and skew_c_ps (mean rising-edge delay after A, less T/3
    and 2T/3, positive when late) and duty_a_ps, duty_b_ps and duty_c_ps (mean
    high time less T/2), with T = 1/f_in. Edges are taken inside [t0, t1].
    """
    t = check_time(t)
    f_in = _positive("f_in", f_in)
    period = 1 / f_in
    result = {}
    rises = {}
    for name, v in (("a", va), ("b", vb), ("c", vc)):
        v = check_signal(name.upper(), v, t)
        rises[name] = _edges_in(t, v, level, "rise", t0, t1, name.upper(), 2)
        falls = _edges_in(t, v, level, "fall", t0, t1, name.upper(), 1)

        spacing = np.mean(np.diff(rises[name]))
        if abs(spacing * f_in - 1) > 0.1:
            raise ValueError(f"{name.upper()} rises every {spacing:.6g} s, not near "
                             f"the period {period:.6g} s of f_in")

        # high pulses whose rise and fall both lie in the window
        following = np.searchsorted(falls, rises[name], side="right")
        complete = following < falls.size
        if not np.any(complete):
            raise ValueError(f"{name.upper()} has no complete high pulse in the window")
        high = falls[following[complete]] - rises[name][complete]
        result[f"duty_{name}_ps"] = (np.mean(high) - period / 2) * 1e12

    # Pair each B or C edge with the nearest A edge over the whole record,
    # because the A edge that belongs to an early B edge can lie before t0.
    a_rises = crossings(t, check_signal("A", va, t), level, "rise")
    for name, lag in (("b", period / 3), ("c", 2 * period / 3)):
        target = rises[name] - lag
        index = np.clip(np.searchsorted(a_rises, target), 1, a_rises.size - 1)
        before = a_rises[index - 1]
        after = a_rises[index]
        nearest = np.where(target - before <= after - target, before, after)
        result[f"skew_{name}_ps"] = float(np.mean(wrap(target - nearest, period)) * 1e12)

    return {key: float(result[key]) for key in
            ("skew_b_ps", "skew_c_ps", "duty_a_ps", "duty_b_ps", "duty_c_ps")}


# Injection lock

def phase_track_deg(t, v, f, t_ref, level, t0, t1):
    """Phase of each rising crossing of v against an ideal grid at f from t_ref.

    Returns (times, phases) with phases in degrees, unwrapped along the record.
    A late edge reads as a positive phase.
    """
    f = _positive("f", f)
    t_ref = _finite("t_ref", t_ref)
    rises = _edges_in(t, v, level, "rise", t0, t1, "v", 2)
    phases = np.mod(360 * f * (rises - t_ref), 360)
    return rises, np.unwrap(phases, period=360)


def _whole_windows(t0, t1, rate, name):
    """How many whole windows of 1/rate fit in [t0, t1], at least one."""
    count = int(math.floor((t1 - t0) * rate * (1 + 1e-12)))
    if count < 1:
        raise ValueError(f"[{t0:.6g}, {t1:.6g}] s holds no whole {name} of {1 / rate:.6g} s")
    return count


def carrier_phase_track_deg(t, v, f, f_window, t_ref, t0, t1):
    """Phase of the tone at f over consecutive windows of 1/f_window from t0.

    f must be a whole multiple of f_window. Each window gives one point at its
    centre, in degrees against a cosine at f that starts at t_ref, unwrapped
    along the record; a late waveform reads as a positive phase. Taken over
    whole input cycles, the carrier's phase does not see the edge pattern that
    skew between the phases puts on single output cycles.
    """
    f = _positive("f", f)
    f_window = _positive("f_window", f_window)
    t_ref = _finite("t_ref", t_ref)
    ratio = f / f_window
    if abs(ratio - round(ratio)) > 1e-9 * ratio or round(ratio) < 1:
        raise ValueError(f"f = {f:.6g} Hz is not a whole multiple of the window rate {f_window:.6g} Hz")
    t = check_time(t)
    t0, t1 = check_window(t, t0, t1)
    count = _whole_windows(t0, t1, f_window, "window")

    centres = np.empty(count)
    phases = np.empty(count)
    for k in range(count):
        start = t0 + k / f_window
        coefficient = tone(t, v, f, start, start + 1 / f_window)
        centres[k] = start + 0.5 / f_window
        phases[k] = np.mod(-np.degrees(np.angle(coefficient)) - 360 * f * t_ref, 360)
    return centres, np.unwrap(phases, period=360)


def lock_figures(times, phases, t_inj, settle_window_s, limit_deg, final_span_s):
    """Phase error and settling time of a phase track after injection starts.

    The final phase is the circular mean over the last final_span_s of the
    record. Returns phase_error_deg (largest |error| from t_inj +
    settle_window_s on), settle_ns (time from t_inj after which |error| stays
    within limit_deg, 0 if it never leaves it, inf if it has not settled at the
    end of the record) and final_deg.
    """
    times = check_time(times)
    phases = check_signal("phases", phases, times)
    t_inj = _finite("t_inj", t_inj)
    settle_window_s = _finite("settle_window_s", settle_window_s)
    if settle_window_s < 0:
        raise ValueError(f"settle_window_s is negative ({settle_window_s!r})")
    limit_deg = _positive("limit_deg", limit_deg)
    final_span_s = _positive("final_span_s", final_span_s)

    end = times[-1]
    needed = t_inj + settle_window_s + final_span_s
    if end <= needed:
        raise ValueError(f"record ends at {end:.6g} s, it must run past {needed:.6g} s")
    final = times >= end - final_span_s
    if np.count_nonzero(final) < 3:
        raise ValueError(f"{np.count_nonzero(final)} phase points in the final "
                         f"{final_span_s:.6g} s, at least 3 are needed")

    # final phase
    resultant = np.mean(np.exp(1j * np.radians(phases[final])))
    if abs(resultant) < 1e-9:
        raise ValueError("phases in the final span have no circular mean")
    final_deg = float(np.mod(np.degrees(np.angle(resultant)), 360))
    error = np.abs(wrap(phases - final_deg, 360))

    # error after the settle window
    late = times >= t_inj + settle_window_s
    phase_error = float(np.max(error[late]))

    # settling, interpolated on |error| between the last point outside the limit and the next
    outside = np.flatnonzero((times >= t_inj) & (error > limit_deg))
    if outside.size == 0:
        settle = 0.0
    elif outside[-1] == times.size - 1:
        settle = math.inf
    else:
        k = outside[-1]
        fraction = (error[k] - limit_deg) / (error[k] - error[k + 1])
        settle = (times[k] + fraction * (times[k + 1] - times[k]) - t_inj) * 1e9

    return {"phase_error_deg": phase_error, "settle_ns": float(settle), "final_deg": final_deg}


# Sense path

def state_windows(t, test, tck, level, count):
    """(start, end) of each of count test states, from the tester's own waveforms.

    The first state runs from TEST's rise to the next rising TCK, and each
    later state from one rising TCK to the next. TEST must rise exactly once.
    """
    if int(count) != count or count < 1:
        raise ValueError(f"count must be a whole number of at least 1, got {count!r}")
    entries = crossings(t, test, level, "rise")
    if entries.size != 1:
        raise ValueError(f"TEST rises {entries.size} times through {level:.6g}, once expected")
    edges = crossings(t, tck, level, "rise")
    edges = edges[edges > entries[0]]
    if edges.size < count:
        raise ValueError(f"{edges.size} rising TCK edges after TEST rises, "
                         f"{int(count)} are needed to close {int(count)} states")
    bounds = np.concatenate(([entries[0]], edges[:int(count)]))
    return [(float(start), float(end)) for start, end in zip(bounds[:-1], bounds[1:])]


def on_resistance(v_high, v_low, current, min_current=1e-6, signed=False):
    """Branch resistance (v_high - v_low)/current in ohms.

    current flows from the v_high end to the v_low end and must exceed
    min_current in magnitude. A reading of zero or below raises, unless
    signed is set: a reading through a sense path that taps the wrong node
    can be zero or negative, and is then a result, not a garbled input.
    """
    v_high = _finite("v_high", v_high)
    v_low = _finite("v_low", v_low)
    current = _finite("current", current)
    if abs(current) < min_current:
        raise ValueError(f"current {current!r} A is below {min_current!r} A")
    resistance = (v_high - v_low) / current
    if resistance <= 0 and not signed:
        raise ValueError(f"resistance reads {resistance:.6g} ohm; check the current "
                         "direction and which node is the high end")
    return resistance


def error_pct(measured, reference):
    """Signed error of measured against reference, in percent."""
    measured = _finite("measured", measured)
    reference = _finite("reference", reference)
    if reference == 0:
        raise ValueError("reference is zero")
    return 100 * (measured - reference) / reference


def worst_abs(values):
    """The (key, value) pair of a dict with the largest |value|, first on a tie."""
    if not values:
        raise ValueError("no values to pick the worst from")
    worst = None
    for key, value in values.items():
        value = _finite(str(key), value)
        if worst is None or abs(value) > abs(worst[1]):
            worst = (key, value)
    return worst


# Loop settling

def cycle_means(t, v, f, t0, t1):
    """Mean of v over each whole period of 1/f from t0 on, up to t1.

    Returns (centres, means). v is taken as piecewise linear, so the means are
    exact trapezoid integrals, and a ripple at f or its harmonics drops out.
    """
    t = check_time(t)
    v = check_signal("v", v, t)
    f = _positive("f", f)
    t0, t1 = check_window(t, t0, t1)
    count = _whole_windows(t0, t1, f, "period")
    centres = np.empty(count)
    means = np.empty(count)
    for k in range(count):
        start = t0 + k / f
        tw, vw = window(t, v, start, start + 1 / f)
        means[k] = np.sum(np.diff(tw) * (vw[:-1] + vw[1:])) / 2 * f
        centres[k] = start + 0.5 / f
    return centres, means


def settling(t, v, t_release, f, t0_final, t1_final, band, step_floor):
    """Step response of a loop released at t_release, from its cycle means at f.

    The final value is the mean over [t0_final, t1_final], and the step runs
    to it from the mean over the cycle before t_release, while the loop still held. Returns final, step, overshoot_pct (the largest
    cycle mean beyond the final value in the step's direction, over the step
    but at least step_floor, because a step of a few mV has no meaningful
    ratio) and settle_s (from t_release to the end of the last cycle whose mean
    lies more than band from the final value; 0 if none does).
    """
    t = check_time(t)
    v = check_signal("v", v, t)
    band = _positive("band", band)
    step_floor = _positive("step_floor", step_floor)
    t_release = _finite("t_release", t_release)
    if not t_release < t0_final:
        raise ValueError(f"release at {t_release:.6g} s is not before the final window "
                         f"from {t0_final:.6g} s")
    _, final_means = cycle_means(t, v, f, t0_final, t1_final)
    final = float(np.mean(final_means))
    _, held = cycle_means(t, v, f, t_release - 1 / f, t_release)
    step = final - float(held[0])

    centres, means = cycle_means(t, v, f, t_release, t1_final)
    direction = 1.0 if step >= 0 else -1.0
    beyond = float(np.max(direction * (means - final)))
    overshoot = 100 * max(beyond, 0.0) / max(abs(step), step_floor)

    outside = np.flatnonzero(np.abs(means - final) > band)
    settle = 0.0 if outside.size == 0 else float(centres[outside[-1]] + 0.5 / f - t_release)
    return {"final": final, "step": step, "overshoot_pct": overshoot, "settle_s": settle}
