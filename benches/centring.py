#!/usr/bin/env python3
"""Find the vctrl that centres the free-running ring on 305 MHz at each corner.

Each corner is searched on a transient of the ring, its replica bias and the three phase buffers
with their driver-input loads. Frequency rises with vctrl, which sets the tail current. The injection pair carries its tail current but no signal (both
gates at vdda, as the dummy pairs are), which is how a running clock looks to the ring on average.
An unbalanced injection pair during the first 40 ns, while the bias starts, only kicks the
ring into oscillation. The result is written to benches/vctrl.spice, which the benches include.
"""

import argparse
import os
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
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

CORNERS = {
    # name: (fet process, res/cap, vdd, temp)
    "tt": ("tt", "typical", 1.80, 27),
    "ss_hot": ("ss", "low", 1.62, 85),
    "ss_cold": ("ss", "high", 1.62, -40),
    "ff_cold": ("ff", "high", 1.98, -40),
}

CELLS = ["sultrio_delay_cell", "sultrio_replica_bias", "sultrio_phase_buffer", "sultrio_ring"]


def model_header(corner):
    process, rescap, vdd, temp = CORNERS[corner]
    lib = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
    files = [
        f"continuous/parameters_fet_{process}.spice",
        f"continuous/parameters_res_{'nom' if rescap == 'typical' else rescap}.spice",
        f"continuous/parameters_cap_{'nom' if rescap == 'typical' else rescap}.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        f"corners/{process}.spice",
        f"corners/{process}/specialized_cells.spice",
        f"rescap/res_{rescap}__cap_{rescap}.spice",
        f"rescap/res_{rescap}__cap_{rescap}__lin.spice",
    ]
    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    for name in files:
        path = lib / name
        if not path.is_file():
            raise FileNotFoundError(path)
        lines.append(f".include {path}")
    lines += [f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines)


def deck(corner, vctrl, data):
    cells = "\n".join(f".include {REPO / 'cells' / (c + '.spice')}" for c in CELLS)
    loads = []
    for phase in "abc":
        loads += [
            f"XN{phase} vss {phase} vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
            f"XP{phase} vdd {phase} vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
            f"Cw{phase} {phase} vss 10f",
        ]
    loads = "\n".join(loads)
    return f"""ring centring {corner} vctrl={vctrl:.5f}
{model_header(corner)}
{cells}

vvss vss 0 0
vvdd vdd vss {{vdd}}
vctrl vctrl vss {vctrl:.5f}
ven en vss pwl(0 0 1n 0 1.1n {{vdd}})
vinj inj vss {{vdd}}
vinj_b inj_b vss pwl(0 0 {KICK:g} 0 {KICK + 0.1e-9:g} {{vdd}})

xring inj inj_b vctrl en ap an bp bn cp cn vbn vdd vss sultrio_ring
xbuffer_a ap an vbn a vdd vss sultrio_phase_buffer
xbuffer_b bp bn vbn b vdd vss sultrio_phase_buffer
xbuffer_c cp cn vbn c vdd vss sultrio_phase_buffer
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


def simulate(corner, vctrl, work):
    vdd = CORNERS[corner][2]
    stem = f"{corner}_{round(vctrl * 1e5):06d}"
    netlist, data = work / (stem + ".sp"), work / (stem + ".dat")
    netlist.write_text(deck(corner, vctrl, data))
    run = subprocess.run(["ngspice", "-b", str(netlist)], cwd=work, capture_output=True, text=True)
    log = run.stdout + run.stderr
    if run.returncode != 0 or not data.is_file() or "simulation(s) aborted" in log:
        raise RuntimeError(f"{corner} vctrl={vctrl:.4f}: ngspice failed\n{log[-2000:]}")
    return frequency(data, vdd)


def centre(corner, work):
    low, high = VCTRL_RANGE
    f_low, f_high = simulate(corner, low, work), simulate(corner, high, work)
    print(f"{corner}: {f_low / 1e6:.1f} MHz at {low} V, {f_high / 1e6:.1f} MHz at {high} V", flush=True)
    if not f_low < TARGET_HZ < f_high:
        raise RuntimeError(f"{corner}: 305 MHz is outside the vctrl range")
    if f_high < REACH_HZ:
        raise RuntimeError(f"{corner}: the ring reaches only {f_high / 1e6:.1f} MHz at {high} V")

    # Frequency rises with vctrl, a little faster than the tail current, so the search is
    # regula falsi on log frequency with the Illinois weighting, falling back to bisection
    # where the ring stopped. The step count is fixed, so every run gives the same values.
    def error(f):
        return np.log(f / TARGET_HZ) if f > 0 else -np.inf

    e_low, e_high = error(f_low), error(f_high)
    side = 0
    best = (np.inf, float("nan"))
    for _ in range(STEPS):
        if np.isfinite(e_low) and np.isfinite(e_high):
            guess = high - e_high * (high - low) / (e_high - e_low)
        else:
            guess = 0.5 * (low + high)
        f = simulate(corner, guess, work)
        e = error(f)
        print(f"{corner}: {f / 1e6:.2f} MHz at {guess:.5f} V", flush=True)
        best = min(best, (abs(e), guess))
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
        raise RuntimeError(f"{corner}: closest run is {100 * best[0]:.2f}% off 305 MHz")
    return best[1]


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--jobs", type=int, default=2, help="parallel ngspice runs, at most 4")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    parser.add_argument("--output", type=Path, default=REPO / "benches" / "vctrl.spice")
    args = parser.parse_args()

    with tempfile.TemporaryDirectory(prefix="sultrio_centring_") as tmp:
        work = Path(tmp)
        # one thread for every ngspice run
        (work / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
        with ThreadPoolExecutor(max(1, min(args.jobs, 4))) as pool:
            futures = {c: pool.submit(centre, c, work) for c in args.corners}
            results, failed = {}, False
            for corner, future in futures.items():
                try:
                    results[corner] = future.result()
                except Exception as error:
                    print(f"error: {error}", file=sys.stderr)
                    failed = True
    if failed:
        return 1

    values = " ".join(f"vctrl_{c}={results[c]:.4f}" for c in args.corners)
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text("* generated by benches/centring.py, do not edit\n"
                           f".param {values}\n")
    print(values)
    return 0


if __name__ == "__main__":
    sys.exit(main())
