"""Parameters of the Verilog-A output stage from DC, AC and transient runs of the transistors."""

import math

import numpy as np

from . import measure
from .waveform import check_signal, check_time, check_window

# Branches as (drain-side gate, rail-side gate), as in sultrio_core and model/sultrio_stage.va
BRANCHES = {
    "pu1": ("ab", "cb"),
    "pu2": ("bb", "ab"),
    "pu3": ("cb", "bb"),
    "pd1": ("cb", "bb"),
    "pd2": ("ab", "cb"),
    "pd3": ("bb", "ab"),
}


def logistic(x):
    return 0.5 * (1 + np.tanh(0.5 * np.asarray(x, dtype=float)))


def branch_conductance(drive1, drive2, gon, vt, vs):
    """Gon s((drive1 - vt)/vs) s((drive2 - vt)/vs), with each drive measured from the branch's rail."""
    return gon * logistic((np.asarray(drive1) - vt) / vs) * logistic((np.asarray(drive2) - vt) / vs)


def _sweep(name, sweep):
    if sweep is None or len(sweep) != 3:
        raise ValueError(f"{name}: a sweep is (drive1, drive2, conductance)")
    arrays = [np.asarray(part, dtype=float).ravel() for part in sweep]
    if any(a.size != arrays[0].size for a in arrays):
        raise ValueError(f"{name}: drive1, drive2 and conductance differ in length "
                         f"({', '.join(str(a.size) for a in arrays)})")
    if arrays[0].size < 8:
        raise ValueError(f"{name}: {arrays[0].size} points, at least 8 are needed")
    if not all(np.all(np.isfinite(a)) for a in arrays):
        raise ValueError(f"{name}: non-finite values in the sweep")
    return arrays


def _full_on(name, drive1, drive2, g):
    """The point of highest total drive, which both gates at the rail give."""
    index = int(np.argmax(drive1 + drive2))
    full = g[index]
    if full <= 0:
        raise ValueError(f"{name}: conductance at full gate drive is {full:.4g} S")

    # The conductance must rise with the drive. A PMOS drive taken from ground instead of
    # vddpa, or a current of the wrong sign, makes it fall.
    order = np.argsort(drive1 + drive2)
    low, high = g[order[: order.size // 4]].mean(), g[order[-(order.size // 4):]].mean()
    if high <= low:
        raise ValueError(f"{name}: conductance falls as the gate drive rises "
                         "(drive taken from the wrong rail, or a current sign)")
    transition = np.count_nonzero((g > 0.1 * full) & (g < 0.9 * full))
    if transition < 3:
        raise ValueError(f"{name}: {transition} points between 10% and 90% of the full conductance, "
                         "at least 3 are needed")
    return full, drive1[index], drive2[index]


def fit_gate_drive(sweeps, iterations=60):
    """Fit one threshold and slope to several branches of one device type.

    sweeps maps a branch name to (drive1, drive2, conductance), where each
    drive is a gate's voltage measured from the branch's rail (vss for NMOS,
    vddpa for PMOS) and the conductance is in S. Each branch gets the Gon that
    makes the model equal its measured conductance at full drive, so the
    on-resistance is exact and vt, vs set the shape of the turn-on. Returns
    {"vt", "vs", "gon": {branch: S}, "ron": {branch: ohm}, "rms_pct"}.
    """
    if not sweeps:
        raise ValueError("no sweeps to fit")
    data = {}
    for name, sweep in sweeps.items():
        drive1, drive2, g = _sweep(name, sweep)
        full, full1, full2 = _full_on(name, drive1, drive2, g)
        data[name] = (drive1, drive2, g, full, full1, full2)

    def gons(vt, vs):
        return {name: full / (logistic((full1 - vt) / vs) * logistic((full2 - vt) / vs))
                for name, (_, _, _, full, full1, full2) in data.items()}

    def residuals(p):
        vt, vs = p[0], math.exp(p[1])
        gon = gons(vt, vs)
        return np.concatenate([(branch_conductance(d1, d2, gon[name], vt, vs) - g) / full
                               for name, (d1, d2, g, full, _, _) in data.items()])

    # start from the half-conductance point and the 25 to 75% width of the first branch
    d1, d2, g, full, _, _ = next(iter(data.values()))
    drive = np.minimum(d1, d2)
    order = np.argsort(drive)
    share = np.maximum.accumulate(g[order] / full)
    quarter, half, three_quarters = np.interp([0.25, 0.5, 0.75], share, drive[order])
    p = np.array([half, math.log(max((three_quarters - quarter) / (2 * math.log(3)), 1e-3))])

    # Levenberg-Marquardt on (vt, ln vs)
    damping = 1e-3
    r = residuals(p)
    cost = r @ r
    for _ in range(iterations):
        jacobian = np.empty((r.size, 2))
        for k in range(2):
            step = np.zeros(2)
            step[k] = 1e-6
            jacobian[:, k] = (residuals(p + step) - r) / 1e-6
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ r
        while True:
            trial = p - np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), gradient)
            r_trial = residuals(trial)
            cost_trial = r_trial @ r_trial
            if np.isfinite(cost_trial) and cost_trial <= cost:
                p, r, cost = trial, r_trial, cost_trial
                damping = max(damping / 3, 1e-9)
                break
            damping *= 4
            if damping > 1e9:
                break
        if damping > 1e9 or np.max(np.abs(gradient)) < 1e-12:
            break

    vt, vs = float(p[0]), float(math.exp(p[1]))
    gon = gons(vt, vs)
    return {
        "vt": vt,
        "vs": vs,
        "gon": {name: float(value) for name, value in gon.items()},
        "ron": {name: float(1 / full) for name, (_, _, _, full, _, _) in data.items()},
        "rms_pct": float(100 * math.sqrt(cost / r.size)),
    }


# Capacitances

def _admittance(name, y):
    if y is None:
        raise ValueError(f"{name} is missing")
    y = complex(y)
    if not (math.isfinite(y.real) and math.isfinite(y.imag)):
        raise ValueError(f"{name} is not finite ({y!r})")
    return y


def shunt_capacitance(y, f):
    """Capacitance Im(y)/(2 pi f) of an admittance y at f, in F."""
    y = _admittance("admittance", y)
    f = float(f)
    if not f > 0:
        raise ValueError(f"frequency must be positive, got {f!r}")
    c = y.imag / (2 * math.pi * f)
    if c <= 0:
        raise ValueError(f"admittance {y:.4g} S is not capacitive at {f:.4g} Hz")
    return c


def series_capacitance(y, y_open, f):
    """Capacitance reached through a series resistance: y is the admittance with the path
    closed and y_open the same port with it open, both at f. Returns F."""
    y = _admittance("admittance", y)
    y_open = _admittance("open admittance", y_open)
    f = float(f)
    if not f > 0:
        raise ValueError(f"frequency must be positive, got {f!r}")
    branch = y - y_open
    if abs(branch) == 0:
        raise ValueError("the path adds no admittance")
    reactance = (1 / branch).imag
    if reactance >= 0:
        raise ValueError(f"the path adds {branch:.4g} S, which is not capacitive")
    return -1 / (2 * math.pi * f * reactance)


# Edges

def edge_figures(t, v, low, high, f, t0, t1):
    """Mean 10-90% rise and fall times of v and its mean low time at 50%, over [t0, t1].

    low and high are the settled levels. Returns {"rise_s", "fall_s", "low_s"}.
    """
    t = check_time(t)
    v = check_signal("v", v, t)
    t0, t1 = check_window(t, t0, t1)
    swing = float(high) - float(low)
    if not swing > 0:
        raise ValueError(f"high level {high!r} is not above low level {low!r}")
    if np.max(v) < low + 0.9 * swing or np.min(v) > low + 0.1 * swing:
        raise ValueError("the signal does not cross 10% and 90% of its swing")
    period = 1 / float(f)

    def between(start_level, end_level, edge):
        starts = measure.crossings(t, v, low + start_level * swing, edge)
        ends = measure.crossings(t, v, low + end_level * swing, edge)
        times = []
        for start in starts[(starts >= t0) & (starts <= t1)]:
            after = ends[ends > start]
            if after.size and after[0] - start < period / 2:
                times.append(after[0] - start)
        if len(times) < 2:
            raise ValueError(f"{len(times)} whole {edge} edges in the window, at least 2 are needed")
        return float(np.mean(times))

    rise = between(0.1, 0.9, "rise")
    fall = between(0.9, 0.1, "fall")

    middle = low + 0.5 * swing
    falls = measure.crossings(t, v, middle, "fall")
    rises = measure.crossings(t, v, middle, "rise")
    lows = []
    for start in falls[(falls >= t0) & (falls <= t1)]:
        after = rises[rises > start]
        if after.size and after[0] <= t1:
            lows.append(after[0] - start)
    if len(lows) < 2:
        raise ValueError(f"{len(lows)} whole low pulses in the window, at least 2 are needed")
    low_time = float(np.mean(lows))
    if not 0.25 * period < low_time < 0.75 * period:
        raise ValueError(f"low time {low_time:.4g} s is far from half the period {period:.4g} s")
    return {"rise_s": rise, "fall_s": fall, "low_s": low_time}


def switched_capacitance(t, i, vdd, f, t0, t1):
    """Charge drawn from a supply per cycle of f, over vdd, in F.

    i is the current out of the supply. A gate that the model drives from an
    ideal source draws the same power through this capacitance.
    """
    power = measure.mean_power_w(t, vdd, i, t0, t1)
    if power <= 0:
        raise ValueError(f"the supply delivers {power:.4g} W; pass the current out of it")
    return power / (float(vdd) ** 2 * float(f))
