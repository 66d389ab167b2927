"""Lock range of the ring: the largest tested offset either side of 305 MHz that locks."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from sultrio import measure
from sultrio.waveform import read_wrdata

F_CENTRE = 305e6
T_RUN = 40e-9
OFFSETS = (6, 8, 10)
TAIL = 30e-9
DRIFT_DEG = 3.0


def locked(path, fin, vdd):
    w = read_wrdata(path)
    t = w["time"]
    times, phases = measure.phase_track_deg(t, w["v(pha)"], fin, T_RUN, vdd / 2, T_RUN, t[-1])
    tail = phases[times >= t[-1] - TAIL]
    if len(tail) < 5:
        raise ValueError(f"{path}: too few edges in the last {TAIL * 1e9:.0f} ns")
    return float(np.ptp(tail)) < DRIFT_DEG


def side(run, sign, vdd):
    """Largest offset on one side such that it and every smaller offset lock."""
    reach = 0
    for offset in OFFSETS:
        fin = F_CENTRE * (1 + sign * offset / 100)
        if not locked(os.path.join(run, f"lock_range_{sign * offset}"), fin, vdd):
            break
        reach = offset
    return reach


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    low = side(run, -1, vdd)
    high = side(run, 1, vdd)
    print(f"lock_range_low_pct = {low}")
    print(f"lock_range_high_pct = {high}")
    print(f"lock_range_pct = {min(low, high)}")


if __name__ == "__main__":
    main()
