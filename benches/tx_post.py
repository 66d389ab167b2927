"""Figures of the tx bench from the waveforms that its deck wrote."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from sultrio import measure
from sultrio.waveform import read_wrdata

F_IN = 305e6
R_LOAD = 50.0
CYCLES = 24

# Duty loops. Each loop's step response is read from its integrator's state, trim, in input-cycle
# means: overshoot is the largest excursion past the settled value, against the step from the
# release to the settled value (at least STEP_FLOOR_V), and settling is to within BAND_V. The
# phases themselves still move for tens of ns after the release as the ring settles, so their
# high times would charge the ring's start to the loop. At 0.5 to 0.6 ps/mV of trim, BAND_V is
# about 2 ps of high time.
BAND_V = 4e-3
STEP_FLOOR_V = 20e-3
# The integrator's rails: the trim levels where its output's slope falls to half, lowest over the
# four corners in the duty loop's open-loop bench (design note "Duty loops"): 0.104 V above ground
# and 0.52 V below the supply.
RAIL_LOW_V = 0.104
RAIL_HIGH_FROM_VDD_V = 0.52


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

    # each loop's release, step response, state and headroom
    valid = w["v(xtx.valid)"]
    rises = measure.crossings(t, valid, vdd / 2, "rise")
    if len(rises) != 1:
        raise ValueError(f"phases valid rose {len(rises)} times, once is expected")
    release = float(rises[0])
    print(f"loop_release_ns = {release * 1e9:.2f}")
    mid = float(np.mean(measure.cycle_means(t, w["v(xtx.mid)"], F_IN, t0, t1)[1]))
    period_ps = 1e12 / F_IN
    worst_overshoot, worst_settle, worst_headroom = 0.0, 0.0, None
    for phase in "abc":
        trim_wave = w[f"v(xtx.trim_{phase})"]
        r = measure.settling(t, trim_wave, release, F_IN, t0, t1, BAND_V, STEP_FLOOR_V)
        trim = r["final"]
        headroom = min(trim - RAIL_LOW_V, vdd - RAIL_HIGH_FROM_VDD_V - trim)
        _, high = measure.cycle_means(t, w[f"v(xtx.{phase})"], F_IN, release - 1 / F_IN, t1)
        print(f"loop_{phase}_high_at_release_ps = {(high[0] / vdd - 0.5) * period_ps:.2f}")
        print(f"loop_{phase}_step_mv = {r['step'] * 1e3:.1f}")
        print(f"loop_{phase}_overshoot_pct = {r['overshoot_pct']:.1f}")
        print(f"loop_{phase}_settle_ns = {r['settle_s'] * 1e9:.1f}")
        print(f"loop_{phase}_trim_mv = {(trim - mid) * 1e3:.1f}")
        print(f"loop_{phase}_headroom_mv = {headroom * 1e3:.1f}")
        worst_overshoot = max(worst_overshoot, r["overshoot_pct"])
        worst_settle = max(worst_settle, r["settle_s"])
        worst_headroom = headroom if worst_headroom is None else min(worst_headroom, headroom)
    # The loops move each phase's edges symmetrically, so the carrier phase should stand still
    # while they settle: its span over four-cycle windows from the release, and over the final window
    _, carrier = measure.carrier_phase_track_deg(t, out, 3 * F_IN, F_IN / 4, 0.0, release, t1)
    _, final_carrier = measure.carrier_phase_track_deg(t, out, 3 * F_IN, F_IN / 4, 0.0, t0, t1)
    print(f"carrier_move_after_release_deg = {np.ptp(carrier):.2f}")
    print(f"carrier_move_final_deg = {np.ptp(final_carrier):.2f}")
    print(f"loop_overshoot_pct = {worst_overshoot:.1f}")
    print(f"loop_settle_ns = {worst_settle * 1e9:.1f}")
    print(f"loop_headroom_mv = {worst_headroom * 1e3:.1f}")


if __name__ == "__main__":
    main()
