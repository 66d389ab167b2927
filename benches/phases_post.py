"""Figures of the phases bench: each part's skew and duty, and the free-running frequency."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from sultrio import measure
from sultrio.waveform import read_wrdata, window

F_IN = 305e6
CYCLES = 20
FREE_WINDOW = 40e-9
NAMES = ("skew_b_ps", "skew_c_ps", "duty_a_ps", "duty_b_ps", "duty_c_ps")


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])

    free = read_wrdata(os.path.join(run, "phases_free.dat"))
    t = free["time"]
    f_free = measure.frequency(t, free["v(ap)"] - free["v(an)"], 0.0, t[-1] - FREE_WINDOW, t[-1])
    print(f"free_mhz = {f_free / 1e6:.3f}")
    print(f"free_error_pct = {measure.error_pct(f_free, F_IN):.3f}")

    w = read_wrdata(os.path.join(run, "phases_locked.dat"))
    t = w["time"]
    t1 = t[-1]
    t0 = t1 - CYCLES / F_IN

    # each level's timing: ring at its differential crossings, then the CMOS nodes at vdd/2
    ring = measure.skew_duty_ps(t, w["v(ap)"] - w["v(an)"], w["v(bp)"] - w["v(bn)"],
                                w["v(cp)"] - w["v(cn)"], 0.0, F_IN, t0, t1)
    buffer = measure.skew_duty_ps(t, w["v(pha)"], w["v(phb)"], w["v(phc)"], vdd / 2, F_IN, t0, t1)
    core = measure.skew_duty_ps(t, w["v(a)"], w["v(b)"], w["v(c)"], vdd / 2, F_IN, t0, t1)
    for name in NAMES:
        print(f"ring_{name} = {ring[name]:.2f}")
    for name in NAMES:
        print(f"buffer_{name} = {buffer[name] - ring[name]:.2f}")
    for name in NAMES:
        print(f"driver_{name} = {core[name] - buffer[name]:.2f}")
    for name in NAMES:
        print(f"core_{name} = {core[name]:.2f}")

    # ring swing, one side, and the vdda supply power
    _, ap = window(t, w["v(ap)"], t0, t1)
    print(f"ring_swing_v = {ap.max() - ap.min():.3f}")
    p_ring = measure.mean_power_w(t, vdd, -w["i(vda)"], t0, t1)
    print(f"pdc_vdda_mw = {p_ring * 1e3:.3f}")



if __name__ == "__main__":
    main()
