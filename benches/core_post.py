"""Figures of the core bench: output power and the skew between the gate buses."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from sultrio import measure
from sultrio.waveform import read_wrdata

F_IN = 305e6
R_LOAD = 50.0
CYCLES = 12


def bus_delays_ps(w, vdd):
    """Mean delay from each input's edges to its bus's opposite edges, both ways."""
    level = vdd / 2
    t = w["time"]
    delays = {}
    for phase in "abc":
        v_in = w[f"v({phase})"]
        v_bus = w[f"v(xcore.{phase}b)"]
        pairs = []
        for edge_in, edge_bus in (("rise", "fall"), ("fall", "rise")):
            t_in = measure.crossings(t, v_in, level, edge_in)
            t_bus = measure.crossings(t, v_bus, level, edge_bus)
            for start in t_in:
                after = t_bus[t_bus > start]
                if after.size == 0 or after[0] - start > 0.25 / F_IN:
                    raise ValueError(f"bus {phase}b has no {edge_bus} edge after input edge at {start:.4g} s")
                pairs.append(after[0] - start)
        if len(pairs) < 4:
            raise ValueError(f"bus {phase}b: only {len(pairs)} edges in the skew run")
        delays[phase] = float(np.mean(pairs)) * 1e12
    return delays


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])

    w = read_wrdata(os.path.join(run, "core.dat"))
    t = w["time"]
    t1 = t[-1]
    t0 = t1 - CYCLES / F_IN
    pout_dbm = measure.power_dbm(t, w["v(load)"], 3 * F_IN, R_LOAD, t0, t1)
    pout_w = 1e-3 * 10 ** (pout_dbm / 10)
    supplies = [(vdd + 0 * t, -w[name]) for name in ("i(vpa)", "i(vdd)")]
    pdc_w = measure.supply_power_w(t, supplies, t0, t1)
    print(f"pout_dbm = {pout_dbm:.3f}")
    print(f"pdc_mw = {pdc_w * 1e3:.3f}")
    print(f"de_pct = {measure.efficiency_pct(pout_w, pdc_w):.3f}")

    delays = bus_delays_ps(read_wrdata(os.path.join(run, "core_skew.dat")), vdd)
    for phase in "abc":
        print(f"bus_delay_{phase}_ps = {delays[phase]:.2f}")
    print(f"bus_skew_ps = {max(delays.values()) - min(delays.values()):.2f}")


if __name__ == "__main__":
    main()
