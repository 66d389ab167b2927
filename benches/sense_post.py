"""Figures of the sense bench: branch on-resistance through the sense path and directly."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from sultrio import measure
from sultrio.waveform import read_wrdata

# share of each state's window at which it is read
SAMPLE = 0.9

# state, A B C, branch, pull-up, gates of the branch (the core's inverted phases)
STATES = [
    ((1, 0, 1), "pu1", True, ("ab", "cb")),
    ((1, 0, 0), "pd1", False, ("bb", "cb")),
    ((1, 1, 0), "pu2", True, ("ab", "bb")),
    ((0, 1, 0), "pd2", False, ("ab", "cb")),
    ((0, 1, 1), "pu3", True, ("bb", "cb")),
    ((0, 0, 1), "pd3", False, ("ab", "bb")),
]


def branches_on(gates, vdd):
    """Branches whose two gates are both on, from the gate voltages."""
    on = set()
    for _, branch, pull_up, pair in STATES:
        levels = [gates[name] for name in pair]
        if pull_up and all(v < vdd / 2 for v in levels):
            on.add(branch)
        if not pull_up and all(v > vdd / 2 for v in levels):
            on.add(branch)
    return on


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    w = read_wrdata(os.path.join(run, "sense.dat"))
    t = w["time"]

    def at(name, time):
        return float(np.interp(time, t, w[name]))

    windows = measure.state_windows(t, w["v(test)"], w["v(tck)"], vdd / 2, len(STATES))

    errors = {}
    wrong = 0
    for (start, end), (_, branch, pull_up, _) in zip(windows, STATES):
        ts = start + SAMPLE * (end - start)
        current = abs(at("i(vammeter)", ts))
        rail = at("v(vddpa)", ts) if pull_up else 0.0
        mid = at(f"v(xtop.xtx.xcore.mid_{branch})", ts)
        drn = at("v(xtop.xtx.drn)", ts)
        sns_mid = at("v(sns_mid)", ts)
        sns_drn = at("v(sns_drn)", ts)
        gates = {name: at(f"v(xtop.xtx.xcore.{name})", ts) for name in ("ab", "bb", "cb")}

        # a state that turns on another branch has no on-resistance of its own to read
        if branches_on(gates, vdd) != {branch}:
            wrong += 1
            continue

        # device at the rail, device at the drain, and the whole branch
        direct = {
            "rail": measure.on_resistance(rail, mid, current) if pull_up else measure.on_resistance(mid, rail, current),
            "drain": measure.on_resistance(mid, drn, current) if pull_up else measure.on_resistance(drn, mid, current),
            "branch": measure.on_resistance(rail, drn, current) if pull_up else measure.on_resistance(drn, rail, current),
        }
        # sensed readings may tap the wrong node, so they are taken signed
        sensed = {
            "rail": measure.on_resistance(rail, sns_mid, current, signed=True) if pull_up
            else measure.on_resistance(sns_mid, rail, current, signed=True),
            "drain": measure.on_resistance(sns_mid, sns_drn, current, signed=True) if pull_up
            else measure.on_resistance(sns_drn, sns_mid, current, signed=True),
            "branch": measure.on_resistance(rail, sns_drn, current, signed=True) if pull_up
            else measure.on_resistance(sns_drn, rail, current, signed=True),
        }
        print(f"ron_{branch}_sensed_ohm = {sensed['branch']:.4f}")
        print(f"ron_{branch}_direct_ohm = {direct['branch']:.4f}")
        for part in direct:
            errors[f"{branch}_{part}"] = measure.error_pct(sensed[part], direct[part])

    print(f"wrong_branch_states = {wrong}")
    if wrong == 0:
        _, worst = measure.worst_abs(errors)
        print(f"ron_error_pct = {abs(worst):.3f}")


if __name__ == "__main__":
    main()
