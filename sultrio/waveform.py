"""Reading ngspice wrdata records and cutting time windows from them."""

from pathlib import Path

import numpy as np


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_wrdata(path):
    """Read a file that ngspice wrdata wrote with wr_singlescale and wr_vecnames set.

    Returns a dict of name -> float array, with every name as written and also
    lower-cased (i(V1) is also i(v1)). The first column is the scale, which
    must rise strictly.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ValueError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"{path}: cannot be read ({error})") from None

    lines = [(number, line.split())
             for number, line in enumerate(text.splitlines(), start=1)
             if line.strip()]
    if not lines:
        raise ValueError(f"{path}: file is empty")

    # header
    header_number, names = lines[0]
    if any(_is_number(name) for name in names):
        raise ValueError(f"{path}:{header_number}: no header of vector names "
                         "(wrdata needs 'set wr_vecnames')")
    lowered = [name.lower() for name in names]
    repeated = sorted({name for name in lowered if lowered.count(name) > 1})
    if repeated:
        raise ValueError(f"{path}:{header_number}: repeated names {repeated}")

    # rows
    rows = lines[1:]
    if len(rows) < 2:
        raise ValueError(f"{path}: {len(rows)} data rows, at least 2 are needed")
    values = np.empty((len(rows), len(names)))
    for index, (number, fields) in enumerate(rows):
        if len(fields) != len(names):
            raise ValueError(f"{path}:{number}: {len(fields)} values for "
                             f"{len(names)} names (truncated row, or complex data "
                             "or several scales written)")
        try:
            values[index] = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: non-numeric value in "
                             f"{' '.join(fields)!r}") from None
        if not np.all(np.isfinite(values[index])):
            raise ValueError(f"{path}:{number}: non-finite value in "
                             f"{' '.join(fields)!r}")

    # scale
    steps = np.diff(values[:, 0])
    if np.any(steps <= 0):
        index = int(np.argmax(steps <= 0))
        raise ValueError(f"{path}:{rows[index + 1][0]}: {names[0]} does not increase "
                         f"({values[index, 0]!r} then {values[index + 1, 0]!r})")

    record = {}
    for column, name in enumerate(names):
        record[name] = record[name.lower()] = np.ascontiguousarray(values[:, column])
    return record


def check_time(t):
    """Return t as a float array after checking that it is a usable time axis."""
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2:
        raise ValueError(f"time needs at least 2 samples in one dimension, got shape {t.shape}")
    if not np.all(np.isfinite(t)):
        raise ValueError("time has non-finite samples")
    if np.any(np.diff(t) <= 0):
        index = int(np.argmax(np.diff(t) <= 0))
        raise ValueError(f"time does not increase at sample {index + 1} "
                         f"({t[index]!r} then {t[index + 1]!r})")
    return t


def check_signal(name, v, t):
    """Return v as a float array of the length of t, finite, or raise."""
    v = np.asarray(v, dtype=float)
    if v.shape != t.shape:
        raise ValueError(f"{name} has shape {v.shape}, time has {t.shape}")
    if not np.all(np.isfinite(v)):
        raise ValueError(f"{name} has non-finite samples")
    return v


def value_at(t, v, when):
    """Linear interpolation of v (last axis on t) at one time inside the record."""
    index = int(np.clip(np.searchsorted(t, when, side="right") - 1, 0, t.size - 2))
    fraction = (when - t[index]) / (t[index + 1] - t[index])
    return v[..., index] + fraction * (v[..., index + 1] - v[..., index])


def check_window(t, t0, t1):
    """Return the window ends, pulled onto the record when they are a rounding error outside it.

    Callers build the ends from cycle counts, so 1e-9 of the record span is
    allowed beyond either end. Anything further out raises.
    """
    t0 = float(t0)
    t1 = float(t1)
    if not (np.isfinite(t0) and np.isfinite(t1)) or t1 <= t0:
        raise ValueError(f"window [{t0!r}, {t1!r}] is empty or not finite")
    slack = 1e-9 * (t[-1] - t[0])
    if t0 < t[0] - slack or t1 > t[-1] + slack:
        raise ValueError(f"window [{t0:.6g}, {t1:.6g}] s is outside the record "
                         f"[{t[0]:.6g}, {t[-1]:.6g}] s")
    return max(t0, t[0]), min(t1, t[-1])


def window(t, v, t0, t1):
    """Cut [t0, t1] from a record, with both ends interpolated onto the grid.

    v may hold several signals on its first axis (shape (m, n)). Returns
    (tw, vw).
    """
    t = check_time(t)
    v = np.asarray(v, dtype=float)
    if v.ndim not in (1, 2) or v.shape[-1] != t.size:
        raise ValueError(f"signal shape {v.shape} does not fit time of {t.size} samples")
    if not np.all(np.isfinite(v)):
        raise ValueError("signal has non-finite samples")
    t0, t1 = check_window(t, t0, t1)

    inside = (t > t0) & (t < t1)
    tw = np.concatenate(([t0], t[inside], [t1]))
    vw = np.concatenate((value_at(t, v, t0)[..., None], v[..., inside],
                         value_at(t, v, t1)[..., None]), axis=-1)
    return tw, vw
