"""Figures of the tx bench from the waveforms that its deck wrote."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from sultrio import measure
from sultrio.waveform import read_wrdata

F_IN = 305e6
R_LOAD = 50.0
CYCLES = 24


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    w = read_wrdata(os.path.join(run, "tx.dat"))
    t = w["time"]

    # last whole input cycles of the record
    t1 = t[-1]
    t0 = t1 - CYCLES / F_IN
    out = w["v(load)"]

    pout_dbm = measure.power_dbm(t, out, 3 * F_IN, R_LOAD, t0, t1)
    pout_w = 1e-3 * 10 ** (pout_dbm / 10)
    supplies = [(vdd + 0 * t, -w[name]) for name in ("i(vpa)", "i(vdd)", "i(vda)")]
    pdc_w = measure.supply_power_w(t, supplies, t0, t1)
    print(f"pout_dbm = {pout_dbm:.3f}")
    print(f"pdc_mw = {pdc_w * 1e3:.3f}")
    for name, label in (("i(vpa)", "vddpa"), ("i(vdd)", "vddd"), ("i(vda)", "vdda")):
        p = measure.mean_power_w(t, vdd + 0 * t, -w[name], t0, t1)
        print(f"pdc_{label}_mw = {p * 1e3:.3f}")
    print(f"se_pct = {measure.efficiency_pct(pout_w, pdc_w):.3f}")
    print(f"fout_mhz = {measure.frequency(t, out, 0.0, t0, t1, group=3) / 1e6:.4f}")
    print(f"spur_fi_dbc = {measure.spur_dbc(t, out, F_IN, 3 * F_IN, t0, t1):.2f}")
    print(f"spur_2fi_dbc = {measure.spur_dbc(t, out, 2 * F_IN, 3 * F_IN, t0, t1):.2f}")

    timing = measure.skew_duty_ps(t, w["v(xtx.a)"], w["v(xtx.b)"], w["v(xtx.c)"],
                                  vdd / 2, F_IN, t0, t1)
    for name in ("skew_b_ps", "skew_c_ps", "duty_a_ps", "duty_b_ps", "duty_c_ps"):
        print(f"{name} = {timing[name]:.2f}")


if __name__ == "__main__":
    main()
