"""Mode-change figures: shoot-through, static current, forced states, relock and the duty loops."""
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from sultrio import measure, stage
from sultrio.waveform import read_wrdata
from tx_post import CYCLES, RAIL_HIGH_FROM_VDD_V, RAIL_LOW_V

# a phase's high time counts as settled within BAND_PS of its final value; steps below
# STEP_FLOOR_PS give no meaningful overshoot ratio
BAND_PS = 2.0
STEP_FLOOR_PS = 10.0
F_IN = 305e6
SETTLE = 100e-9
FINAL_SPAN = 20e-9
LIMIT_DEG = 10.0
STEADY_SPAN = 20e-9
STATIC_SPAN = 5e-9
GUARD = 0.25
CORE = "v(xtop.xtx.xcore.{})"
PHASE = "v(xtop.xtx.{})"
TRIM = "v(xtop.xtx.trim_{})"
VALID = "v(xtop.xtx.valid)"
MID = "v(xtop.xtx.mid)"
REF = "v(xtop.xtx.ref)"
STATE_CYCLES = 5
NETS = ["ab", "bb", "cb"] + [stack[3] for stack in stage.STACKS.values()]

# At tt the table check reads 0.65 to 0.87%. On the schematic core the shoot-through
# estimate stays within 0.45 mA of the device currents and the pull-up sum within 11.4 mA,
# on single samples of fast edges where a stack carries 110 mA. We allow about twice that,
# which a factor of 2 or a swapped sign (7 mA at the 3.6 mA restart peak) still exceeds.
BOUNDS = {"table_check_pct": 2.0, "difference_ma": 1.0, "pullup_difference_ma": 20.0}

TABLE_DECK = """* output-stage stack devices, current from the rail side against their node voltages
.lib {lib} {process}
.temp {temp}
vg_n gate_n 0 0
vd_n drain_n 0 0
vs_n source_n 0 0
xn drain_n gate_n source_n 0 {nmos}
vg_p gate_p 0 0
vd_p drain_p 0 0
vs_p source_p 0 0
vb_p body_p 0 {vdd}
xp drain_p gate_p source_p body_p {pmos}
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
{sweeps}
quit 0
.endc
.end
"""

SWEEP = """alter vs_{kind} dc = {source:.6f}
dc vd_{kind} {drain_low:.6f} {drain_high:.6f} {drain_step:.6f} vg_{kind} {gate_low:.6f} {gate_high:.6f} {gate_step:.6f}
let current = {sign}i(vd_{kind})
wrdata {kind}_{index:02d}.dat v(drain_{kind}) v(gate_{kind}) v(source_{kind}) current"""


def excess(name, value):
    """Why a judged figure fails its bound, or None when it passes."""
    bound = BOUNDS[name]
    if not math.isfinite(value) or abs(value) > bound:
        return f"{name} = {value:.2f} is beyond its bound of {bound:g}"
    return None


def device_tables(run, vdd):
    """DC tables of the core's stack devices at this run's process and temperature.

    Every grid holds 0 and vdd, so devices at a rail are read on a grid line.
    """
    core = Path("cells/sultrio_core.spice").read_text()
    devices = {"n": " ".join(stage.stack_device(core, "mid_pd1")),
               "p": " ".join(stage.stack_device(core, "mid_pu1"))}
    lib = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not lib.is_file():
        raise SystemExit(f"error: no model library at {lib}")

    step = vdd / 36
    grid = {"gate_low": -4 * step, "gate_high": 40.5 * step, "gate_step": step,
            "drain_low": -25 * step / 2.5, "drain_high": 115.5 * step / 2.5, "drain_step": step / 2.5}
    sweeps = [SWEEP.format(kind=kind, source=index * step, index=index + 10,
                           sign="-" if kind == "n" else "", **grid)
              for kind in devices for index in range(-10, 47)]

    folder = Path(run) / "stage_iv"
    folder.mkdir(exist_ok=True)
    for old in folder.glob("*.dat"):
        old.unlink()
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    (folder / "iv.sp").write_text(TABLE_DECK.format(
        lib=lib, process=os.environ["SIGNOFF_PROCESS"], temp=os.environ["SIGNOFF_TEMP"],
        nmos=devices["n"], pmos=devices["p"], vdd=vdd, sweeps="\n".join(sweeps)))
    done = subprocess.run(["ngspice", "-b", "iv.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "iv.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SystemExit(f"error: the device table run failed, see {folder / 'iv.log'}")
    return tuple(stage.DeviceTable.read(sorted(folder.glob(f"{kind}_*.dat"))) for kind in "np")


class Record:
    def __init__(self, run, vdd):
        self.vdd = vdd
        self.failures = []
        self.w = read_wrdata(os.path.join(run, "modes.dat"))
        self.t = self.w["time"]
        self.nets = {name: self.w[CORE.format(name)] for name in NETS}
        self.nets["drn"] = self.w["v(xtop.xtx.drn)"]
        nmos, pmos = device_tables(run, vdd)
        rail, drain = stage.stack_currents(self.nets, vdd, nmos, pmos)
        self.through = stage.shoot_through(stage.through_currents(rail, drain))
        self.pullup = sum(rail[name] for name in rail if name.startswith("pu"))
        self.supplies = {"vddpa": -self.w["i(vpa)"], "vddd": -self.w["i(vdd)"],
                         "vdda": -self.w["i(vda)"], "vccd": -self.w["i(vcc)"]}

    def judge(self, name, value):
        print(f"{name} = {value:.2f}")
        failure = excess(name, value)
        if failure:
            self.failures.append(failure)

    def edges(self, name, edge):
        return measure.crossings(self.t, self.w[name], self.vdd / 2, edge)

    def at(self, name, when):
        return float(np.interp(when, self.t, self.w[name]))

    def peak_ma(self, t0, t1):
        return stage.peak(self.t, self.through, t0, t1)[0] * 1e3

    def static(self, label, t1):
        """Figures of a static state over the STATIC_SPAN before t1."""
        t0 = t1 - STATIC_SPAN
        for supply, current in self.supplies.items():
            print(f"{label}_{supply}_ua = {stage.mean(self.t, current, t0, t1) * 1e6:.3f}")

        # With the drain still, VDDPA feeds the pull-ups, which feed the pull-downs and the
        # L-match, so the smaller of VDDPA and VDDPA less the L-match is the through current.
        # It leaves out the load's DC block, which charges for a few 5 ns time constants.
        vddpa = self.supplies["vddpa"]
        through = np.minimum(vddpa, vddpa - self.w["i(l.xtop.xtx.xlmatch.l1)"])
        print(f"{label}_through_ua = {stage.mean(self.t, through, t0, t1) * 1e6:.3f}")
        on = stage.conducting({name: np.array([float(np.interp(t1, self.t, self.nets[name]))])
                               for name in NETS}, self.vdd, GUARD)
        print(f"{label}_branches_on = {sum(int(flag[0]) for flag in on.values())}")
        state = stage.forced_state(*(self.at(f"v(xtop.xtx.{phase})", t1) for phase in "abc"),
                                   self.vdd)
        print(f"{label}_state = {state}")
        return state

    def steady(self, t1):
        """Shoot-through and supply current over the steady transmission before t1."""
        t0 = t1 - STEADY_SPAN
        steady_ma = self.peak_ma(t0, t1)
        print(f"steady_peak_ma = {steady_ma:.2f}")

        # The table's pull-up current must carry what VDDPA delivers, on average over whole cycles.
        t0 = t1 - math.floor(STEADY_SPAN * F_IN) / F_IN
        table = stage.mean(self.t, self.pullup, t0, t1)
        supply = stage.mean(self.t, self.supplies["vddpa"], t0, t1)
        print(f"steady_vddpa_ma = {supply * 1e3:.3f}")
        self.judge("table_check_pct", measure.error_pct(table, supply))
        return steady_ma

    def change(self, label, t0, t1, steady_ma):
        peak_ma = self.peak_ma(t0, t1)
        print(f"{label}_peak_ma = {peak_ma:.2f}")
        print(f"{label}_peak_ratio = {peak_ma / steady_ma:.3f}")

    def relock(self, label, t_start):
        """Lock after the ring restarts at t_start, judged as the lock row judges it."""
        out = self.w["v(load)"]
        times, phases = measure.carrier_phase_track_deg(self.t, out, 3 * F_IN, F_IN, 0.0,
                                                        t_start, self.t[-1])
        figures = measure.lock_figures(times, phases, t_start, SETTLE, LIMIT_DEG, FINAL_SPAN)
        print(f"{label}_phase_error_deg = {figures['phase_error_deg']:.4g}")
        if math.isfinite(figures["settle_ns"]):
            print(f"{label}_settle_ns = {figures['settle_ns']:.2f}")
        else:
            print(f"{label}_unsettled = 1")
        return figures["final_deg"]

    def carrier_phase_deg(self, t1):
        """Carrier phase over the steady span before t1, against the same grid as relock."""
        t0 = t1 - math.floor(STEADY_SPAN * F_IN) / F_IN
        return float(np.angle(measure.tone(self.t, self.w["v(load)"], 3 * F_IN, t0, t1), deg=True))

    def loop_states(self, label, t0, t1):
        """Each integrator's trim - mid over [t0, t1], and the least headroom to its rails."""
        mid = stage.mean(self.t, self.w[MID], t0, t1)
        headroom = math.inf
        for phase in "abc":
            trim = stage.mean(self.t, self.w[TRIM.format(phase)], t0, t1)
            print(f"{label}_loop_{phase}_trim_mv = {(trim - mid) * 1e3:.1f}")
            headroom = min(headroom, trim - RAIL_LOW_V, self.vdd - RAIL_HIGH_FROM_VDD_V - trim)
        print(f"{label}_loop_headroom_mv = {headroom * 1e3:.1f}")

    def loop_extremes(self, label, t0, t1):
        """Each trim - mid furthest from mid over the input cycles of [t0, t1], and the least headroom."""
        headroom = math.inf
        for phase in "abc":
            trim = self.w[TRIM.format(phase)]
            _, offsets = measure.cycle_means(self.t, trim - self.w[MID], F_IN, t0, t1)
            _, levels = measure.cycle_means(self.t, trim, F_IN, t0, t1)
            print(f"{label}_loop_{phase}_extreme_mv = {offsets[np.argmax(np.abs(offsets))] * 1e3:.1f}")
            headroom = min(headroom, np.min(levels) - RAIL_LOW_V,
                           self.vdd - RAIL_HIGH_FROM_VDD_V - np.max(levels))
        print(f"{label}_loop_least_headroom_mv = {headroom * 1e3:.1f}")

    def spurs(self, label, t0, t1):
        out = self.w["v(load)"]
        print(f"{label}_spur_fi_dbc = {measure.spur_dbc(self.t, out, F_IN, 3 * F_IN, t0, t1):.2f}")
        print(f"{label}_spur_2fi_dbc = {measure.spur_dbc(self.t, out, 2 * F_IN, 3 * F_IN, t0, t1):.2f}")

    def drift(self, v, t0, t1):
        """Mean of v over the last STATE_CYCLES input cycles of [t0, t1] less that over the first."""
        _, means = measure.cycle_means(self.t, v, F_IN, t0, t1)
        return float(np.mean(means[-STATE_CYCLES:]) - np.mean(means[:STATE_CYCLES]))

    def loops(self, label, restart, t_change, t_restart):
        """Duty loops and phases valid from before a mode change to the end of the record."""
        t_end = self.t[-1]
        span = STATE_CYCLES / F_IN
        steady = math.floor(STEADY_SPAN * F_IN) / F_IN
        self.loop_states("steady", t_change - span, t_change)
        self.spurs("steady", t_change - steady, t_change)

        # valid across the change, and the phases' edges before it rises again
        falls = self.edges(VALID, "fall")
        falls = falls[(falls > t_change) & (falls < t_restart)]
        rises = self.edges(VALID, "rise")
        release = t_restart
        if falls.size == 0:
            print(f"{label}_valid_falls = 0")
        else:
            print(f"{label}_valid_fall_ns = {(falls[0] - t_change) * 1e9:.2f}")
            print(f"{label}_valid_rises = {np.count_nonzero((rises > falls[0]) & (rises < t_restart))}")
            rises = rises[rises > t_restart]
            if rises.size == 0:
                release = None
                print(f"{restart}_valid_rises = 0")
            else:
                release = rises[0]
                print(f"{restart}_valid_rise_ns = {(release - t_restart) * 1e9:.2f}")
                for phase in "abc":
                    edges = self.edges(PHASE.format(phase), "rise")
                    count = np.count_nonzero((edges > t_restart) & (edges < release))
                    print(f"{restart}_valid_edges_{phase} = {count}")

        # held or free-running state, and the furthest excursion to the end
        self.loop_states(label, t_restart - span, t_restart)
        self.loop_extremes(label, t_change, t_end)

        # spurs where the lock row judges the phase, and over the tx bench's cycles at the end
        early = t_restart + SETTLE
        self.spurs(f"{restart}_early", early, early + steady)
        t0 = t_end - CYCLES / F_IN
        self.spurs(restart, t0, t_end)
        self.loop_states(restart, t0, t_end)

        # A high-time error common to the three phases makes no spur, and it keeps drifting long
        # after the loops agree with each other, so each phase is judged settled on its high time
        # against the mean of the three.
        to_ps = 1e12 / F_IN / self.vdd
        common = sum(self.w[PHASE.format(phase)] for phase in "abc") / 3
        print(f"{restart}_common_drift_ps = {self.drift(common, t0, t_end) * to_ps:.2f}")
        print(f"{restart}_ref_drift_mv = {self.drift(self.w[REF], t0, t_end) * 1e3:.2f}")
        if release is None or release >= t0:
            print(f"{restart}_loops_unsettled = 3")
            return
        unsettled = 0
        for phase in "abc":
            response = measure.settling(self.t, self.w[PHASE.format(phase)] - common, release, F_IN,
                                        t0, t_end, BAND_PS / to_ps, STEP_FLOOR_PS / to_ps)
            print(f"{restart}_loop_{phase}_settle_ns = {response['settle_s'] * 1e9:.1f}")
            unsettled += int(release + response["settle_s"] > t0)
        print(f"{restart}_loops_unsettled = {unsettled}")

    def ring_stop(self, label, t_stop, t_end):
        """Phase-buffer edges after the ring has had 5 ns to stop, and the drain's settling."""
        late = self.edges("v(xtop.xtx.pha)", "rise")
        print(f"{label}_ring_edges = {np.count_nonzero((late > t_stop + 5e-9) & (late < t_end))}")
        swing = np.abs(self.w["v(xtop.xtx.ap)"] - self.w["v(xtop.xtx.an)"])
        print(f"{label}_ring_swing_mv = {stage.peak(self.t, swing, t_end - STATIC_SPAN, t_end)[0] * 1e3:.2f}")


def en_case(record):
    falls = record.edges("v(en)", "fall")
    rises = record.edges("v(en)", "rise")
    if falls.size != 1 or rises.size != 2:
        raise SystemExit(f"error: EN has {falls.size} falls and {rises.size} rises, expected 1 and 2")
    t_off, t_on = falls[0], rises[1]

    steady_ma = record.steady(t_off)
    before = record.carrier_phase_deg(t_off)
    record.change("stop", t_off, t_on, steady_ma)
    record.ring_stop("stop", t_off, t_on)
    drain_low = stage.last_outside(record.t, record.w["v(xtop.xtx.drn)"], -record.vdd,
                                   0.1 * record.vdd, t_off, t_on)
    print(f"stop_drain_ns = {(drain_low - t_off) * 1e9:.2f}")
    record.static("stop", t_on)

    record.change("restart", t_on, record.t[-1], steady_ma)
    after = record.relock("restart", t_on)
    print(f"restart_phase_shift_deg = {measure.wrap(after - np.mod(-before, 360), 360):.2f}")
    record.loops("stop", "restart", t_off, t_on)


def test_case(record):
    entries = record.edges("v(test)", "rise")
    exits = record.edges("v(test)", "fall")
    if entries.size != 1 or exits.size != 1:
        raise SystemExit(f"error: TEST has {entries.size} rises and {exits.size} falls, expected 1 each")
    t_entry, t_exit = entries[0], exits[0]
    steps = record.edges("v(tck)", "rise")
    steps = steps[(steps > t_entry) & (steps < t_exit)]
    if steps.size < 1:
        raise SystemExit("error: no rising TCK edge while TEST is high")

    steady_ma = record.steady(t_entry)
    record.change("test", t_entry, t_exit, steady_ma)
    record.ring_stop("test", t_entry, steps[0])

    # states 1, 2, 3 ... from TEST entry, each read at the end of its TCK period
    ends = np.append(steps, t_exit)
    wrong = 0
    for index, end in enumerate(ends, start=1):
        state = record.static(f"state{index}", end)
        wrong += state != index
    print(f"test_states_wrong = {wrong}")

    record.change("exit", t_exit, record.t[-1], steady_ma)
    record.relock("exit", t_exit)
    record.loops("test", "exit", t_entry, t_exit)


def refclk_case(record):
    rises = record.edges("v(refclk)", "rise")
    gaps = np.diff(rises)
    index = int(np.argmax(gaps))
    if gaps[index] < 10 / F_IN:
        raise SystemExit("error: REFCLK never stops for 10 cycles")
    t_stop, t_restart = rises[index] + 1 / F_IN, rises[index + 1]

    steady_ma = record.steady(t_stop)
    locked = {name: stage.mean(record.t, current, t_stop - STEADY_SPAN, t_stop)
              for name, current in record.supplies.items()}
    record.change("free", t_stop, t_restart, steady_ma)

    # free-running carrier after 20 ns without injection, over whole carrier cycles
    t0 = t_stop + 20e-9
    carrier = measure.frequency(record.t, record.w["v(load)"], 0.0, t0, t_restart, group=3)
    print(f"free_mhz = {carrier / 3e6:.3f}")
    t1 = t0 + math.floor((t_restart - t0) * carrier / 3) * 3 / carrier
    print(f"free_pout_dbm = {measure.power_dbm(record.t, record.w['v(load)'], carrier, 50.0, t0, t1):.3f}")
    for name, current in record.supplies.items():
        change = stage.mean(record.t, current, t0, t1) - locked[name]
        print(f"free_{name}_change_ua = {change * 1e6:.2f}")

    record.change("restart", t_restart, record.t[-1], steady_ma)
    record.relock("restart", t_restart)
    record.loops("free", "restart", t_stop, t_restart)


def check_case(record):
    """The node-voltage estimate against the schematic devices' own channel currents."""
    devices = read_wrdata(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "devices.dat"))
    if devices["time"].shape != record.t.shape or np.ptp(devices["time"] - record.t) > 0:
        raise SystemExit("error: devices.dat and modes.dat have other time points")

    # ngspice gives the size of a BSIM4 drain current, so its sign comes from the device's
    # drain-source voltage. The schematic numbers each stack's drain-side device first.
    rail, drain = {}, {}
    for index, (name, (rail_net, _, _, middle)) in enumerate(stage.STACKS.items()):
        kind = "pfet" if rail_net == "vddpa" else "nfet"
        level = record.vdd if rail_net == "vddpa" else 0.0
        number = 11 + 2 * index
        for side, device, high, low in ((drain, number, record.nets["drn"], record.nets[middle]),
                                        (rail, number + 1, record.nets[middle], level)):
            size = devices[f"@m.xtop.xtx.xcore.xm{device}.msky130_fd_pr__{kind}_01v8[id]"]
            side[name] = size * np.sign(high - low) * (-1.0 if kind == "pfet" else 1.0)
    through = stage.shoot_through(stage.through_currents(rail, drain))

    t_off = record.edges("v(en)", "fall")[0]
    t_on = record.edges("v(en)", "rise")[-1]
    for label, t0, t1 in (("steady", t_off - STEADY_SPAN, t_off), ("stop", t_off, t_on),
                          ("restart", t_on, record.t[-1])):
        print(f"{label}_peak_ma = {record.peak_ma(t0, t1):.2f}")
        print(f"{label}_device_peak_ma = {stage.peak(record.t, through, t0, t1)[0] * 1e3:.2f}")
    record.judge("difference_ma", np.max(np.abs(through - record.through)) * 1e3)
    pullup = sum(rail[name] for name in rail if name.startswith("pu"))
    record.judge("pullup_difference_ma", np.max(np.abs(pullup - record.pullup)) * 1e3)


CASES = {"en": en_case, "test": test_case, "refclk": refclk_case, "check": check_case}


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in CASES:
        raise SystemExit(f"usage: modes_post.py {{{','.join(CASES)}}}")
    run = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    record = Record(run, vdd)
    CASES[sys.argv[1]](record)
    if record.failures:
        raise SystemExit("error: " + "\n       ".join(record.failures))


if __name__ == "__main__":
    main()
