#!/usr/bin/env python3
"""Centring search at one corner, run by signoff as the command of bench centring.

The ring, its replica bias and the three phase buffers with their driver-input loads run
free, with the injection pair on stage 1's own inputs, as the second pairs of the other stages
are, which is how a locked clock looks to that stage. A balanced ring can sit at its DC point,
so a 1 ns current pulse into ap at 40 ns, after the bias has started, kicks it into oscillation.
Prints vctrl, the frequency it gives and its error.
"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

REPO = Path(__file__).resolve().parent.parent
TARGET_HZ = 305e6
VCTRL_RANGE = (0.6, 1.0)
REACH_HZ = 350e6
STEPS = 8
TSTOP = 130e-9
SETTLE = 80e-9
KICK = 40e-9
TOLERANCE = 0.002


def deck(vctrl, data):
    loads = []
    for phase in "abc":
        loads += [
            f"XN{phase} vss {phase} vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
            f"XP{phase} vdd {phase} vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
            f"Cw{phase} {phase} vss 10f",
        ]
    loads = "\n".join(loads)
    return f"""ring centring vctrl={vctrl:.5f}
.include {os.environ["SIGNOFF_HEADER"]}
.include {REPO / "benches" / "vctrl.spice"}
.include {os.environ["SIGNOFF_NETLIST"]}
.include {REPO / "cells" / "sultrio_ring.spice"}

vvss vss 0 0
vvdd vdd vss {{vdd}}
vctrl vctrl vss {vctrl:.5f}
ven en vss pwl(0 0 1n 0 1.1n {{vdd}})
ikick vss ap pwl(0 0 {KICK:g} 0 {KICK + 0.1e-9:g} 50u {KICK + 1e-9:g} 50u {KICK + 1.1e-9:g} 0)

xring bn bp vctrl en ap an bp bn cp cn vbn vdd vss sultrio_ring
* the buffers' trim held at its zero, mid, as at power-up
xref ref mid vdd vss sultrio_duty_ref
xbuffer_a ap an vbn mid mid a vdd vss sultrio_phase_buffer
xbuffer_b bp bn vbn mid mid b vdd vss sultrio_phase_buffer
xbuffer_c cp cn vbn mid mid c vdd vss sultrio_phase_buffer
{loads}

.tran 10p {TSTOP:g} {SETTLE:g}
.control
run
wrdata {data} v(a)
.endc
.end
"""


def frequency(data, vdd):
    d = np.loadtxt(data)
    t, v = d[:, 0], d[:, 1]
    if v.max() - v.min() < 0.5 * vdd:
        return 0.0
    th = vdd / 2
    i = np.where((v[:-1] < th) & (v[1:] >= th))[0]
    rises = t[i] + (th - v[i]) / (v[i + 1] - v[i]) * (t[i + 1] - t[i])
    if len(rises) < 3:
        return 0.0
    return (len(rises) - 1) / (rises[-1] - rises[0])


def simulate(vctrl, work, vdd):
    stem = f"centring_{round(vctrl * 1e5):06d}"
    netlist, data = work / (stem + ".sp"), work / (stem + ".dat")
    netlist.write_text(deck(vctrl, data))
    run = subprocess.run(["ngspice", "-b", str(netlist)], cwd=work, capture_output=True, text=True)
    log = run.stdout + run.stderr
    if run.returncode != 0 or not data.is_file() or "simulation(s) aborted" in log:
        raise RuntimeError(f"vctrl={vctrl:.4f}: ngspice failed\n{log[-2000:]}")
    return frequency(data, vdd)


def centre(work, vdd):
    low, high = VCTRL_RANGE
    f_low, f_high = simulate(low, work, vdd), simulate(high, work, vdd)
    print(f"{f_low / 1e6:.1f} MHz at {low} V, {f_high / 1e6:.1f} MHz at {high} V", file=sys.stderr)
    if not f_low < TARGET_HZ < f_high:
        raise RuntimeError("305 MHz is outside the vctrl range")
    if f_high < REACH_HZ:
        raise RuntimeError(f"the ring reaches only {f_high / 1e6:.1f} MHz at {high} V")

    # Frequency rises with vctrl, a little faster than the tail current, so the search is
    # regula falsi on log frequency with the Illinois weighting, falling back to bisection
    # where the ring stopped. The step count is fixed, so every run gives the same value.
    def error(f):
        return np.log(f / TARGET_HZ) if f > 0 else -np.inf

    e_low, e_high = error(f_low), error(f_high)
    side = 0
    best = (np.inf, float("nan"), 0.0)
    for _ in range(STEPS):
        if np.isfinite(e_low) and np.isfinite(e_high):
            guess = high - e_high * (high - low) / (e_high - e_low)
        else:
            guess = 0.5 * (low + high)
        f = simulate(guess, work, vdd)
        e = error(f)
        print(f"{f / 1e6:.2f} MHz at {guess:.5f} V", file=sys.stderr)
        best = min(best, (abs(e), guess, f))
        if e > 0:
            high, e_high = guess, e
            if side == 1:
                e_low *= 0.5
            side = 1
        else:
            low, e_low = guess, e
            if side == -1:
                e_high *= 0.5
            side = -1
    if best[0] > TOLERANCE:
        raise RuntimeError(f"closest run is {100 * best[0]:.2f}% off 305 MHz")
    return best[1], best[2]


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vctrl, f = centre(work, vdd)
    print(f"vctrl = {vctrl:.4f}")
    print(f"free_mhz = {f / 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
