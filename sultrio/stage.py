"""Branch currents of the output stage from its gate and middle-node voltages."""

import math
from pathlib import Path

import numpy as np

from .netlist import logical_lines
from .waveform import check_signal, check_time, check_window, window

# Each stack: its rail, the gate of its rail-side device, the gate of its drain-side
# device and its middle node, as in cells/sultrio_core.spice and the drawn core.
STACKS = {
    "pu1": ("vddpa", "cb", "ab", "mid_pu1"),
    "pd1": ("vss", "bb", "cb", "mid_pd1"),
    "pu2": ("vddpa", "ab", "bb", "mid_pu2"),
    "pd2": ("vss", "cb", "ab", "mid_pd2"),
    "pu3": ("vddpa", "bb", "cb", "mid_pu3"),
    "pd3": ("vss", "ab", "bb", "mid_pd3"),
}

# The test-mode states by A B C at the drivers
STATES = {"101": 1, "100": 2, "110": 3, "010": 4, "011": 5, "001": 6}


def stack_device(cell_text, middle):
    """Model and parameters of the two devices of the stack with this middle node.

    cell_text is the core's schematic. The drain-side device sits between drn
    and the middle node, the rail-side one between the middle node and its
    rail, and both must be written alike. Returns (model, parameters).
    """
    found = {}
    for _, line in logical_lines(cell_text):
        fields = line.split("$")[0].split()
        if len(fields) < 6 or not fields[0].upper().startswith("X"):
            continue
        drain, _, source, bulk = fields[1:5]
        if drain == "drn" and source == middle:
            found["drain"] = (fields[5], " ".join(fields[6:]))
        elif drain == middle and source == bulk and source in ("vddpa", "vss"):
            found["rail"] = (fields[5], " ".join(fields[6:]))
    for side in ("drain", "rail"):
        if side not in found:
            raise ValueError(f"no {side}-side device on {middle} in the core's netlist")
    if found["drain"] != found["rail"]:
        raise ValueError(f"the two devices on {middle} differ: {found['drain']} and {found['rail']}")
    return found["drain"]


def _axis(name, values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise ValueError(f"{name} axis needs at least 2 points")
    steps = np.diff(values)
    if np.any(steps <= 0) or np.ptp(steps) > 1e-6 * np.mean(steps):
        raise ValueError(f"{name} axis is not an evenly rising grid")
    return values


class DeviceTable:
    """Current of one stack device on a regular grid of its gate, drain and source voltages.

    The voltages are node voltages, with the body on the stack's rail. The
    drain is the terminal towards drn. The current flows from source to drain
    in a pull-up and from drain to source in a pull-down, so it is positive
    when the stack conducts from its rail.
    """

    def __init__(self, gate, drain, source, current):
        self.axes = [_axis("gate", gate), _axis("drain", drain), _axis("source", source)]
        current = np.asarray(current, dtype=float)
        shape = tuple(axis.size for axis in self.axes)
        if current.shape != shape:
            raise ValueError(f"current has shape {current.shape}, the grid is {shape}")
        if not np.all(np.isfinite(current)):
            raise ValueError("current has non-finite points")
        self.grid = current

    @classmethod
    def read(cls, paths):
        """Read one nested DC sweep a source voltage, as ngspice wrdata wrote them.

        Each file has wr_singlescale and wr_vecnames set and the columns drain
        sweep, drain, gate and source voltage, and current, with the drain as
        the inner sweep and one source voltage throughout.
        """
        if not paths:
            raise ValueError("no table files given")
        planes = []
        for path in paths:
            planes.append(_read_plane(Path(path)))
        planes.sort(key=lambda plane: plane[2])
        gate, drain = planes[0][0], planes[0][1]
        for plane in planes[1:]:
            if plane[0].shape != gate.shape or plane[1].shape != drain.shape or \
                    np.ptp(plane[0] - gate) > 1e-9 or np.ptp(plane[1] - drain) > 1e-9:
                raise ValueError("the table files do not share one gate and drain grid")
        source = [plane[2] for plane in planes]
        current = np.stack([plane[3] for plane in planes], axis=-1)
        return cls(gate, drain, source, current)

    def current(self, gate, drain, source):
        """Trilinear interpolation of the current at each (gate, drain, source) point.

        A point off the grid raises, because the table would have to be
        extrapolated there.
        """
        corners = []
        for name, value, axis in zip(("gate", "drain", "source"), (gate, drain, source), self.axes):
            value = np.asarray(value, dtype=float)
            if not np.all(np.isfinite(value)):
                raise ValueError(f"{name} voltage has non-finite samples")
            if value.min() < axis[0] or value.max() > axis[-1]:
                raise ValueError(f"{name} voltage spans {value.min():.4g} to {value.max():.4g} V, "
                                 f"the table {axis[0]:.4g} to {axis[-1]:.4g} V")
            position = (value - axis[0]) / (axis[1] - axis[0])
            index = np.clip(np.floor(position).astype(int), 0, axis.size - 2)
            corners.append((index, position - index))
        (i, u), (j, v), (k, w) = corners
        result = 0.0
        for di, fu in ((0, 1 - u), (1, u)):
            for dj, fv in ((0, 1 - v), (1, v)):
                for dk, fw in ((0, 1 - w), (1, w)):
                    result = result + fu * fv * fw * self.grid[i + di, j + dj, k + dk]
        return result


def _read_plane(path):
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except FileNotFoundError:
        raise ValueError(f"{path}: no such file") from None
    if len(lines) < 5:
        raise ValueError(f"{path}: {max(len(lines) - 1, 0)} data rows, a grid needs at least 4")
    if len(lines[0]) != 5:
        raise ValueError(f"{path}:1: {len(lines[0])} names, expected the sweep, drain, gate "
                         "and source voltage, and current")
    try:
        rows = np.array([[float(field) for field in fields] for fields in lines[1:]])
    except ValueError:
        raise ValueError(f"{path}: non-numeric or truncated row") from None
    if rows.ndim != 2 or rows.shape[1] != 5 or not np.all(np.isfinite(rows)):
        raise ValueError(f"{path}: rows of unequal length or non-finite values")

    drain = rows[:, 1]
    falls = np.flatnonzero(np.diff(drain) < 0)
    count = int(falls[0]) + 1 if falls.size else drain.size
    if rows.shape[0] % count:
        raise ValueError(f"{path}: {rows.shape[0]} rows do not fill a grid of {count} drain points")
    drain = drain.reshape(-1, count)
    gate = rows[:, 2].reshape(-1, count)
    if np.ptp(drain, axis=0).max() > 1e-9 or np.ptp(gate, axis=1).max() > 1e-9:
        raise ValueError(f"{path}: the sweep is not a regular grid")
    if np.ptp(rows[:, 3]) > 1e-9:
        raise ValueError(f"{path}: the source voltage changes within one sweep")
    return gate[:, 0], drain[0], float(rows[0, 3]), rows[:, 4].reshape(-1, count)


def stack_currents(nets, supply, nmos, pmos):
    """Current of each stack's rail-side and drain-side device, from their node voltages.

    nets maps drn, ab, bb, cb and the six middle nodes to arrays, supply is
    VDDPA. Both devices of a stack have one size, so one table serves both.
    Returns two dicts, rail and drain, of arrays that are positive when the
    device conducts from the rail towards drn. They differ by the current that
    charges the middle node.
    """
    supply = float(supply)
    rail, drain = {}, {}
    for name, (rail_net, rail_gate, drain_gate, middle) in STACKS.items():
        for net in ("drn", rail_gate, drain_gate, middle):
            if net not in nets:
                raise ValueError(f"the {net} voltage is missing")
        table = pmos if rail_net == "vddpa" else nmos
        level = supply if rail_net == "vddpa" else 0.0
        mid = nets[middle]
        rail[name] = table.current(nets[rail_gate], mid, np.full(mid.shape, level))
        drain[name] = table.current(nets[drain_gate], nets["drn"], mid)
    return rail, drain


def _stack_arrays(name, currents, shape=None):
    if set(currents) != set(STACKS):
        raise ValueError(f"{name} currents are given for {sorted(currents)}, "
                         f"the stacks are {sorted(STACKS)}")
    result = {}
    for stack, values in currents.items():
        values = np.asarray(values, dtype=float)
        if values.size == 0 or (shape is not None and values.shape != shape):
            raise ValueError(f"{name} current of {stack} has shape {values.shape}, "
                             f"expected {shape if shape is not None else 'at least one sample'}")
        if not np.all(np.isfinite(values)):
            raise ValueError(f"{name} current of {stack} has non-finite samples")
        shape = values.shape
        result[stack] = values
    return result


def through_currents(rail, drain):
    """Current that passes through both devices of each stack, never below zero."""
    rail = _stack_arrays("rail", rail)
    drain = _stack_arrays("drain", drain, next(iter(rail.values())).shape)
    return {name: np.clip(np.minimum(rail[name], drain[name]), 0, None) for name in rail}


def shoot_through(currents):
    """Current that flows through a pull-up and a pull-down at once, at each sample.

    currents are the stacks' through currents. It is the smaller of their
    pull-up and their pull-down total, and never below zero.
    """
    currents = _stack_arrays("through", currents)
    up = sum(currents[name] for name in currents if name.startswith("pu"))
    down = sum(currents[name] for name in currents if name.startswith("pd"))
    return np.clip(np.minimum(up, down), 0, None)


def conducting(nets, supply, guard):
    """Stacks whose two gates are both more than guard past the off level, at each sample.

    A PMOS gate counts when it is below supply - guard, an NMOS gate when it
    is above guard. Returns a dict of boolean arrays.
    """
    supply = float(supply)
    guard = float(guard)
    if not 0 < guard < supply / 2:
        raise ValueError(f"guard {guard!r} V must lie between 0 and half the supply")
    result = {}
    for name, (rail, gate, other, _) in STACKS.items():
        if rail == "vddpa":
            result[name] = (nets[gate] < supply - guard) & (nets[other] < supply - guard)
        else:
            result[name] = (nets[gate] > guard) & (nets[other] > guard)
    return result


def forced_state(a, b, c, supply):
    """State number (1 to 6) of the levels A, B, C, or 0 when they are not a test state.

    A level within 20% of the supply of either rail reads as 0 or 1; one
    between reads as no state.
    """
    supply = float(supply)
    bits = ""
    for value in (a, b, c):
        value = float(value)
        if not math.isfinite(value):
            raise ValueError("a phase level is not finite")
        if value > 0.8 * supply:
            bits += "1"
        elif value < 0.2 * supply:
            bits += "0"
        else:
            return 0
    return STATES.get(bits, 0)


def peak(t, v, t0, t1):
    """Largest value of v over [t0, t1], with the ends interpolated, and its time."""
    t = check_time(t)
    v = check_signal("v", v, t)
    times, values = window(t, v, *check_window(t, t0, t1))
    index = int(np.argmax(values))
    return float(values[index]), float(times[index])


def mean(t, v, t0, t1):
    """Time-weighted mean of v over [t0, t1], v taken as piecewise linear."""
    t = check_time(t)
    v = check_signal("v", v, t)
    times, values = window(t, v, *check_window(t, t0, t1))
    return float(np.sum(np.diff(times) * (values[:-1] + values[1:]) / 2) / (times[-1] - times[0]))


def last_outside(t, v, low, high, t0, t1):
    """Last time in [t0, t1] at which v lies outside [low, high], or t0 if it never does."""
    low, high = float(low), float(high)
    if not (math.isfinite(low) and math.isfinite(high)) or low >= high:
        raise ValueError(f"band [{low!r}, {high!r}] is empty or not finite")
    t = check_time(t)
    v = check_signal("v", v, t)
    times, values = window(t, v, *check_window(t, t0, t1))
    outside = np.flatnonzero((values < low) | (values > high))
    return float(times[outside[-1]]) if outside.size else float(times[0])
