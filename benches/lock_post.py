"""Figures of the lock benches: output phase error 100 ns after injection starts.

With the argument "en" the run is lock_en's, where EN starts the ring and injection together, so
there is no free-running ring to read before it."""
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from sultrio import measure
from sultrio.waveform import read_wrdata

T_RUN = 40e-9
SETTLE = 100e-9
FINAL_SPAN = 20e-9
LIMIT_DEG = 10.0


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    fin = float(os.environ["SIGNOFF_FIN"])
    inj_phase = float(os.environ["SIGNOFF_INJ_PHASE"])
    en_start = sys.argv[1:] == ["en"]
    if sys.argv[1:] and not en_start:
        sys.exit(f"lock_post: unknown argument {sys.argv[1:]}")
    t_inj = T_RUN + inj_phase / 360 / fin

    w = read_wrdata(os.path.join(run, "lock.dat"))
    t = w["time"]
    out = w["v(load)"]

    # free-running carrier over the last 15 ns before injection
    if not en_start:
        free = measure.frequency(t, out, 0.0, t_inj - 15e-9, t_inj, group=3)
        print(f"free_mhz = {free / 3e6:.3f}")

    # carrier phase over each input cycle, so skew between the phases does not count
    times, phases = measure.carrier_phase_track_deg(t, out, 3 * fin, fin, t_inj, t_inj, t[-1])
    figures = measure.lock_figures(times, phases, t_inj, SETTLE, LIMIT_DEG, FINAL_SPAN)
    print(f"phase_error_deg = {figures['phase_error_deg']:.4g}")
    if math.isfinite(figures["settle_ns"]):
        print(f"settle_ns = {figures['settle_ns']:.2f}")
    else:
        print("unsettled = 1")


if __name__ == "__main__":
    main()
