"""Supply power of each block group over the tx bench's window, and the output power."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from sultrio import measure
from sultrio.waveform import read_wrdata

F_IN = 305e6
CYCLES = 24
SUPPLIES = (("input_buffer", "i(vin)"), ("ring", "i(vring)"), ("phase_buffers", "i(vbuffers)"),
            ("duty_loops", "i(vloops)"), ("drivers", "i(vdrivers)"), ("final_inverters", "i(vcore)"),
            ("stacks", "i(vpa)"))


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    w = read_wrdata(os.path.join(run, "power.dat"))
    t = w["time"]
    t1 = t[-1]
    t0 = t1 - CYCLES / F_IN

    total = 0.0
    for label, name in SUPPLIES:
        power = measure.mean_power_w(t, vdd, -w[name], t0, t1)
        total += power
        print(f"{label}_mw = {power * 1e3:.3f}")
    print(f"total_mw = {total * 1e3:.3f}")
    pout_dbm = measure.power_dbm(t, w["v(load)"], 3 * F_IN, 50.0, t0, t1)
    print(f"pout_dbm = {pout_dbm:.3f}")
    print(f"se_pct = {measure.efficiency_pct(1e-3 * 10 ** (pout_dbm / 10), total):.3f}")


if __name__ == "__main__":
    main()
