#!/usr/bin/env python3
"""EVM bench: 1 MS/s BPSK sent as 60 degree steps of the injection phase through the Verilog-A
output stage, with the ring's phase response fitted from a transistor lock run."""

import os
import sys
from pathlib import Path

import numpy as np

import model as model_bench

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO))

from sultrio import evm, measure  # noqa: E402
from sultrio.waveform import read_wrdata  # noqa: E402

F_IN = 305e6
T_EDGE = 100e-12
T_RUN = 40e-9
T_STEP = 80e-9
T_LOCK = 130e-9
STEP_DEG = 60.0
SETTLED_DEG = 2.0

SYMBOL_RATE = 1e6
LEAD_SYMBOLS = 1
SYMBOLS = 32
T_SAMPLE = 100e-12
T_MAX_STEP = 40e-12
MAX_DELAY_WINDOWS = 60


def pwl_text(times, levels):
    pairs = [f"{t:.7e} {v:.5g}" for t, v in zip(times, levels)]
    return "pwl(\n" + "\n".join("+ " + " ".join(pairs[k:k + 8]) for k in range(0, len(pairs), 8)) + ")"


def clock_edges(start, step_time, stop):
    """Rise and fall centres of the injection clock, delayed by STEP_DEG from step_time on."""
    period = 1 / F_IN
    centres = start + np.arange(0, (stop - start) * 2 * F_IN) * period / 2
    centres[centres >= step_time] += STEP_DEG / 360 * period
    return centres[centres < stop]


# Ring phase response from the transistors

def run_lock(work, vdd):
    times, levels = [0.0], [0.0]
    for k, centre in enumerate(clock_edges(T_RUN, T_STEP, T_LOCK)):
        low, high = (0.0, vdd) if k % 2 == 0 else (vdd, 0.0)
        times += [centre - T_EDGE / 2, centre + T_EDGE / 2]
        levels += [low, high]
    body = f"""
.include "{REPO / 'cells' / 'sultrio_ring.spice'}"
.include "{REPO / 'cells' / 'sultrio_tx.spice'}"
.include "{REPO / 'benches' / 'tx_fixture.spice'}"

ven en 0 pwl(0 0 1n 0 1.2n {vdd:.6g})
rten en ring_en 100
vvc vc 0 {{vctrl}}
vclk clk 0 {pwl_text(times, levels)}

{model_bench.load_record("lock", f".tran 10p {T_LOCK:g}")}"""
    model_bench.simulate(work, "lock", body)
    w = read_wrdata(work / "lock.dat")
    t, v = w["time"], w["v(load)"]

    # locked before the step: the carrier over whole input cycles, so skew does not count
    cycles, phases = measure.carrier_phase_track_deg(t, v, 3 * F_IN, F_IN, T_RUN, T_RUN, t[-1])
    before = (cycles > T_STEP - 10e-9) & (cycles < T_STEP)
    spread = np.ptp(phases[before])
    if spread > SETTLED_DEG:
        raise model_bench.SimulationError(f"the output phase moves by {spread:.2f} deg in the 10 ns before the step, "
                                    "so the ring is not locked")

    # The response takes two or three input cycles, so it is fitted on output cycles.
    track_times, track = measure.carrier_phase_track_deg(t, v, 3 * F_IN, 3 * F_IN, T_RUN, T_RUN, t[-1])
    fit = evm.fit_first_order(track_times, track, T_STEP, 1 / (3 * F_IN), 3 * F_IN)
    if abs(abs(fit["step_deg"]) - 3 * STEP_DEG) > 20:
        raise model_bench.SimulationError(f"the output phase stepped by {fit['step_deg']:.1f} deg, "
                                    f"not about {3 * STEP_DEG:.0f}")
    return fit, track_times, track


# The record on the model

def injection_phase(symbols, tau, delay):
    """Ring phase lag in degrees of fi: 0 for +1 and STEP_DEG for -1, through the fitted response."""
    period = 1 / SYMBOL_RATE
    changes = np.flatnonzero(np.diff(symbols)) + 1
    start = STEP_DEG if symbols[0] < 0 else 0.0
    steps = -np.diff(symbols)[changes - 1] / 2 * STEP_DEG

    def phase(t):
        return start + evm.first_order_phase(t, changes * period + delay, steps, tau)
    return phase


def run_record(work, vdd, card, gate, phase):
    stop = (LEAD_SYMBOLS + SYMBOLS) / SYMBOL_RATE + (MAX_DELAY_WINDOWS + 2) / F_IN
    rise = gate["rise_s"] / 0.8
    fall = gate["fall_s"] / 0.8
    sources = []
    for k, bus in enumerate(("ab", "bb", "cb")):
        falls = evm.bus_edges(phase, F_IN, 0.25 + k / 3, stop - 1 / F_IN)
        pieces = evm.bus_pwl(falls, gate["low_s"], fall, rise, vdd, LEAD_SYMBOLS + SYMBOLS)

        # One PWL per symbol, in series: ngspice looks up a PWL from its first point at every
        # step, so one long PWL makes the run many times slower.
        nodes = [bus] + [f"{bus}_{j}" for j in range(1, len(pieces))] + ["0"]
        for j, (times, levels) in enumerate(pieces):
            sources.append(f"v{bus}_{j} {nodes[j]} {nodes[j + 1]} {pwl_text(times, levels)}")

    sources = "\n".join(sources)
    body = f"""
vpa vddpa 0 {vdd:.6g}
{sources}
nstage ab bb cb drn vddpa 0 stage
{card}
{model_bench.lmatch_load()}
.options interp
{model_bench.load_record("record", f".tran {T_SAMPLE:g} {stop:g} 0 {T_MAX_STEP:g}")}"""
    model_bench.simulate(work, "record", body)
    return read_wrdata(work / "record.dat")


def demodulate(w, sent):
    t = w["time"]
    per_symbol = round(F_IN / SYMBOL_RATE)
    count = int(np.floor((t[-1] - t[0]) * F_IN * (1 - 1e-9)))
    edges = t[0] + np.arange(count + 1) / F_IN
    tones = evm.window_tones(t, w["v(load)"], 3 * F_IN, edges)

    # Integrate and dump over each symbol, with the symbol clock at the delay that
    # gives the least error, as a receiver's timing loop would set it.
    best = evm.symbol_timing(tones, sent, per_symbol, LEAD_SYMBOLS * per_symbol, range(MAX_DELAY_WINDOWS + 1))
    return best, edges, tones


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    lock, track_times, track = run_lock(work, vdd)
    drive_n, drive_p = model_bench.run_dc(work, vdd)
    caps = model_bench.run_ac(work, vdd)
    _, gate, cgate = model_bench.run_driver(work, vdd)
    card = model_bench.model_card(drive_n, drive_p, caps, cgate)

    symbols = evm.prbs7(LEAD_SYMBOLS + SYMBOLS)
    phase = injection_phase(symbols, lock["tau_s"], lock["delay_s"])
    record = run_record(work, vdd, card, gate, phase)
    (result, delay, received), edges, tones = demodulate(record, symbols[LEAD_SYMBOLS:])

    # constellation and phase track for plots
    normalised = received / result["gain"]
    rows = [f"{k},{int(s)},{r.real:.6f},{r.imag:.6f}"
            for k, (s, r) in enumerate(zip(symbols[LEAD_SYMBOLS:], normalised))]
    (work / "evm_symbols.csv").write_text("symbol,sent,i,q\n" + "\n".join(rows) + "\n")
    centres = (edges[:-1] + edges[1:]) / 2
    angle = np.degrees(np.unwrap(np.angle(tones / result["gain"])))
    keep = slice(0, None, 4)
    (work / "evm_track.csv").write_text("time_ns,phase_deg\n" + "\n".join(
        f"{c * 1e9:.3f},{p:.3f}" for c, p in zip(centres[keep], angle[keep])) + "\n")
    np.savetxt(work / "lock_track.csv", np.column_stack((track_times * 1e9, track)), delimiter=",",
               header="time_ns,phase_deg", comments="", fmt="%.4f")

    print(f"lock_tau_ns = {lock['tau_s'] * 1e9:.3f}")
    print(f"lock_delay_ns = {lock['delay_s'] * 1e9:.3f}")
    print(f"lock_step_deg = {abs(lock['step_deg']):.2f}")
    print(f"lock_fit_rms_deg = {lock['rms_deg']:.3f}")
    print(f"record_symbols = {SYMBOLS}")
    print(f"record_changes = {np.count_nonzero(np.diff(symbols[LEAD_SYMBOLS - 1:]))}")
    print(f"evm_delay_ns = {delay / F_IN * 1e9:.2f}")
    print(f"evm_pct = {result['evm_pct']:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (model_bench.SimulationError, ValueError) as error:
        print(f"evm bench failed: {error}", file=sys.stderr)
        sys.exit(1)
