#!/usr/bin/env python3
"""Model bench: fits the Verilog-A output stage at one corner and compares its output power
with the transistors'."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO))

from sultrio import measure, model_fit  # noqa: E402
from sultrio.waveform import read_wrdata  # noqa: E402

F_IN = 305e6
R_LOAD = 50.0
R_DRIVE = 19.0
T_EDGE = 100e-12
V_DS = 0.1
SWEEP_COARSE = 0.03
SWEEP_FINE = 0.004
F_AC = 100e6
T_DRIVER = 26e-9
T_COMPARE = 60e-9
CYCLES = 12

PHASES = "abc"
# (A, B, C) of the six states, one branch on in each
STATES = ((1, 0, 1), (1, 0, 0), (1, 1, 0), (0, 1, 0), (0, 1, 1), (0, 0, 1))
SENSE = {"pu1": "sel0", "pd1": "sel1", "pu2": "sel2", "pd2": "sel3", "pu3": "sel4", "pd3": "sel5"}
CORE = "xcore a b c drn sel6 sel5 sel4 sel3 sel2 sel1 sel0 sns_mid sns_drn vddpa vddd 0 sultrio_core"


class SimulationError(RuntimeError):
    pass


def header():
    return (f'.include "{os.environ["SIGNOFF_HEADER"]}"\n'
            f'.include "{REPO / "benches" / "vctrl.spice"}"\n'
            f'.include "{os.environ["SIGNOFF_NETLIST"]}"\n')


def simulate(work, name, body):
    deck = work / f"{name}.sp"
    deck.write_text(f"* model bench, {name}\n{header()}{body}\n.end\n")
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=work, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (work / f"{name}.log").write_text(log)
    bad = re.search(r"(?im)^.*(\berror\b|simulation\(s\) aborted|timestep too small|"
                    r"could not find a valid modelname).*$", log)
    if run.returncode != 0 or bad:
        reason = bad[0].strip() if bad else f"exit code {run.returncode}"
        raise SimulationError(f"ngspice {name} failed: {reason}; see {work / (name + '.log')}")
    return log


def idle_pins():
    lines = [f"rs{k} sel{k} 0 100" for k in range(7)]
    return "\n".join(lines + ["rsm sns_mid 0 10meg", "rsd sns_drn 0 10meg"])


def input_level(gate_high, vdd):
    """The input level that puts a gate bus, the inverted phase, high or low."""
    return 0.0 if gate_high else vdd


# Gate drive

def dc_sweeps(vdd):
    """For every device of every branch: the input swept, the other inputs and the rails."""
    sweeps = []
    for branch, gates in model_fit.BRANCHES.items():
        nmos = branch.startswith("pd")
        third = next(g for g in ("ab", "bb", "cb") if g not in gates)
        for position, swept in enumerate(gates):
            other = gates[1 - position]
            levels = {other[0]: input_level(nmos, vdd), third[0]: input_level(not nmos, vdd)}
            sweeps.append((branch, position, swept[0], levels, nmos))
    return sweeps


def run_dc(work, vdd):
    sweeps = dc_sweeps(vdd)
    control = []
    for index, (branch, position, swept, levels, nmos) in enumerate(sweeps):
        rail = V_DS if nmos else vdd
        drain = V_DS if nmos else vdd - V_DS
        control += [f"alter vpa = {rail:.6g}", f"alter vdrn = {drain:.6g}"]
        control += [f"alter v{phase} = {level:.6g}" for phase, level in levels.items()]

        # The final inverter turns over within a fifth of vdd around its middle, so only
        # that part of the sweep is fine.
        for part, start, stop, step in (("coarse", 0, vdd, SWEEP_COARSE),
                                        ("fine", 0.38 * vdd, 0.58 * vdd, SWEEP_FINE)):
            control += [f"dc v{swept} {start:.6g} {stop:.6g} {step}",
                        f"wrdata dc_{index}_{part}.dat v(xcore.ab) v(xcore.bb) v(xcore.cb) i(vdrn) i(vpa)"]
    body = f"""
vdd vddd 0 {vdd:.6g}
vpa vddpa 0 {vdd:.6g}
vdrn drn 0 {V_DS}
va sa 0 0
vb sb 0 0
vc sc 0 0
ra sa a {R_DRIVE}
rb sb b {R_DRIVE}
rc sc c {R_DRIVE}
{idle_pins()}
{CORE}

* At ff_cold Newton fails at every sweep point unless the sense gates' select inverters
* are taken out, and only source stepping then finds the point. Skipping the gmin steps,
* which fail first, makes that sweep ten times faster. Other corners never step.
.option gminsteps=0
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
{chr(10).join(control)}
.endc
"""
    simulate(work, "dc", body)

    data = {"n": {}, "p": {}}
    for index, (branch, position, swept, levels, nmos) in enumerate(sweeps):
        parts = [read_wrdata(work / f"dc_{index}_{part}.dat") for part in ("coarse", "fine")]
        w = {name: np.concatenate([part[name] for part in parts]) for name in parts[0]}
        first, second = model_fit.BRANCHES[branch]
        if nmos:
            drive1, drive2 = w[f"v(xcore.{first})"], w[f"v(xcore.{second})"]
            g = -w["i(vdrn)"] / V_DS
        else:
            drive1, drive2 = vdd - w[f"v(xcore.{first})"], vdd - w[f"v(xcore.{second})"]
            g = -w["i(vpa)"] / V_DS
        kind = "n" if nmos else "p"
        if branch in data[kind]:
            old = data[kind][branch]
            data[kind][branch] = tuple(np.concatenate((a, b)) for a, b in zip(old, (drive1, drive2, g)))
        else:
            data[kind][branch] = (drive1, drive2, g)
    return model_fit.fit_gate_drive(data["n"]), model_fit.fit_gate_drive(data["p"])


# Capacitances

def run_ac(work, vdd):
    sel_off = [f"alter vsel{k} = 0" for k in range(6)]
    control = ["alter vsns acmag = 0", "alter idrn acmag = 1"]
    for number, state in enumerate(STATES, start=1):
        control += [f"alter v{phase} = {vdd * level:.6g}" for phase, level in zip(PHASES, state)]
        control += sel_off + [f"ac lin 1 {F_AC:g} {F_AC:g}", "let y = 1 / v(drn)",
                              "let yr = real(y)", "let yi = imag(y)", f'echo "drain {number} $&yr $&yi"']

    control += ["alter idrn acmag = 0", "alter vsns acmag = 1"]
    for branch, (first, second) in model_fit.BRANCHES.items():
        gate_high = branch.startswith("pu")
        third = next(g for g in ("ab", "bb", "cb") if g not in (first, second))
        levels = {first[0]: input_level(gate_high, vdd), second[0]: input_level(gate_high, vdd),
                  third[0]: input_level(not gate_high, vdd)}
        control += [f"alter v{phase} = {levels[phase]:.6g}" for phase in PHASES]

        # A middle node is read near its own rail, where one device of the sense gate is
        # fully on. At mid-supply both are nearly off at ss_cold and the path is all resistance.
        bias = 0.75 * vdd if gate_high else 0.25 * vdd
        control.append(f"alter vsns dc = {bias:.6g}")
        for sense, selected in (("open", False), ("closed", True)):
            control += sel_off
            if selected:
                control.append(f"alter v{SENSE[branch]} = {vdd:.6g}")
            control += [f"ac lin 1 {F_AC:g} {F_AC:g}", "let y = -i(vsns)",
                        "let yr = real(y)", "let yi = imag(y)", f'echo "mid {branch} {sense} $&yr $&yi"']

    select_sources = "\n".join([f"vsel{k} sw{k} 0 0\nrsel{k} sw{k} sel{k} 100" for k in range(6)] + ["rs6 sel6 0 100"])
    body = f"""
vdd vddd 0 {vdd:.6g}
vpa vddpa 0 {vdd:.6g}
idrn 0 drn dc 0 ac 1
vsns sns_mid 0 dc {vdd / 2:.6g} ac 0
rsd sns_drn 0 10meg
va sa 0 0
vb sb 0 0
vc sc 0 0
ra sa a {R_DRIVE}
rb sb b {R_DRIVE}
rc sc c {R_DRIVE}
{select_sources}
{CORE}
.control
{chr(10).join(control)}
.endc
"""
    log = simulate(work, "ac", body)

    def admittance(pattern):
        found = re.findall(rf"(?m)^{pattern} (\S+) (\S+)\s*$", log)
        if len(found) != 1:
            raise SimulationError(f"ac log has {len(found)} lines for {pattern!r}")
        return complex(float(found[0][0]), float(found[0][1]))

    drain = [model_fit.shunt_capacitance(admittance(f"drain {n}"), F_AC) for n in range(1, 7)]
    mid = {branch: model_fit.series_capacitance(admittance(f"mid {branch} closed"),
                                                admittance(f"mid {branch} open"), F_AC)
           for branch in model_fit.BRANCHES}
    cmid_pu = np.mean([mid[b] for b in mid if b.startswith("pu")])
    cmid_pd = np.mean([mid[b] for b in mid if b.startswith("pd")])

    # In every state one PU and one PD middle node hang on drn through their drain-side
    # devices, in the transistors as in the model, so they come off the drain's share.
    cdrn = float(np.mean(drain)) - cmid_pu - cmid_pd
    if cdrn <= 0:
        raise SimulationError(f"drain capacitance {np.mean(drain):.4g} F is less than two middle nodes")

    # the pull-up states are those with two phases high
    pull_up = [sum(state) == 2 for state in STATES]
    return {"cdrn": cdrn, "cmid_pu": float(cmid_pu), "cmid_pd": float(cmid_pd),
            "cdrn_pu_on": float(np.mean([c for c, up in zip(drain, pull_up) if up])),
            "cdrn_pd_on": float(np.mean([c for c, up in zip(drain, pull_up) if not up]))}


# Driver edges

def load_record(name, tran):
    """Transient of the load voltage alone, written to NAME.dat."""
    return f""".save v(load)
{tran}
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata {name}.dat v(load)
.endc
"""


def lmatch_load():
    return "xlmatch drn rfout 0 sultrio_lmatch\ncc rfout load 100p\nrl load 0 50"


def driven_phase(phase, delay, vdd):
    """A 305 MHz source through 50 ohm into a transistor driver, whose output is the phase."""
    period = 1 / F_IN
    return (f"v{phase} s{phase} 0 pulse(0 {vdd:.6g} {delay:.6g} {T_EDGE:g} {T_EDGE:g} "
            f"{period / 2 - T_EDGE:.6g} {period:.6g})\n"
            f"r{phase} s{phase} in_{phase} 50\n"
            f"xdriver_{phase} in_{phase} force force_en {phase} vdrv 0 sultrio_driver")


def run_driver(work, vdd):
    period = 1 / F_IN
    body = f"""
vdrv vdrv 0 {vdd:.6g}
vdd vddd 0 {vdd:.6g}
vpa vddpa 0 {vdd:.6g}
rfe force_en 0 100
rf force 0 100
{driven_phase("a", 0, vdd)}
vb sb 0 0
vc sc 0 {vdd:.6g}
rb sb b {R_DRIVE}
rc sc c {R_DRIVE}
{idle_pins()}
{CORE}
{lmatch_load()}
.tran 5p {T_DRIVER:g}
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata driver.dat v(a) v(xcore.ab) i(vdd)
.endc
"""
    simulate(work, "driver", body)
    w = read_wrdata(work / "driver.dat")
    t = w["time"]
    t1 = t[-1]
    t0 = t1 - 5 * period
    driver = model_fit.edge_figures(t, w["v(a)"], 0.0, vdd, F_IN, t0, t1)
    gate = model_fit.edge_figures(t, w["v(xcore.ab)"], 0.0, vdd, F_IN, t0, t1)
    cgate = model_fit.switched_capacitance(t, -w["i(vdd)"], vdd, F_IN, t0, t1)
    return driver, gate, cgate


# Output power, transistors and model

def run_transistors(work, vdd):
    sources = "\n".join(driven_phase(phase, k / (3 * F_IN), vdd) for k, phase in enumerate(PHASES))
    body = f"""
vdrv vdrv 0 {vdd:.6g}
vpa vddpa 0 {vdd:.6g}
vdd vddd 0 {vdd:.6g}
rfe force_en 0 100
rf force 0 100
{sources}
{idle_pins()}
{CORE}
{lmatch_load()}
{load_record("transistors", f".tran 10p {T_COMPARE:g}")}"""
    simulate(work, "transistors", body)
    return output_power(work / "transistors.dat")


def model_card(drive_n, drive_p, caps, cgate):
    values = {f"gon_{b}": (drive_p if b.startswith("pu") else drive_n)["gon"][b] for b in model_fit.BRANCHES}
    values |= {"vt_n": drive_n["vt"], "vs_n": drive_n["vs"], "vt_p": drive_p["vt"], "vs_p": drive_p["vs"],
               "cdrn": caps["cdrn"], "cmid_pu": caps["cmid_pu"], "cmid_pd": caps["cmid_pd"], "cgate": cgate}
    return ".model stage sultrio_stage\n" + "\n".join(f"+ {name}={value:.6g}" for name, value in values.items())


def run_model(work, vdd, card, gate):
    period = 1 / F_IN
    rise = gate["rise_s"] / 0.8
    fall = gate["fall_s"] / 0.8
    width = gate["low_s"] - (rise + fall) / 2

    # Each bus falls as its phase rises, at the same times as in the transistor run.
    sources = "\n".join(
        f"v{phase}b {phase}b 0 pulse({vdd:.6g} 0 {k * period / 3:.6g} {fall:.6g} {rise:.6g} "
        f"{width:.6g} {period:.6g})"
        for k, phase in enumerate(PHASES))
    body = f"""
vpa vddpa 0 {vdd:.6g}
{sources}
nstage ab bb cb drn vddpa 0 stage
{card}
{lmatch_load()}
{load_record("model", f".tran 10p {T_COMPARE:g}")}"""
    simulate(work, "model", body)
    return output_power(work / "model.dat")


def output_power(path):
    w = read_wrdata(path)
    t = w["time"]
    return measure.power_dbm(t, w["v(load)"], 3 * F_IN, R_LOAD, t[-1] - CYCLES / F_IN, t[-1])


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    drive_n, drive_p = run_dc(work, vdd)
    caps = run_ac(work, vdd)
    driver, gate, cgate = run_driver(work, vdd)
    card = model_card(drive_n, drive_p, caps, cgate)
    (work / "stage.model").write_text(card + "\n")

    pout_transistor = run_transistors(work, vdd)
    pout_model = run_model(work, vdd, card, gate)

    for branch in model_fit.BRANCHES:
        drive = drive_p if branch.startswith("pu") else drive_n
        print(f"ron_{branch}_ohm = {drive['ron'][branch]:.4f}")
    for kind, drive in (("n", drive_n), ("p", drive_p)):
        print(f"vt_{kind}_v = {drive['vt']:.4f}")
        print(f"vs_{kind}_mv = {drive['vs'] * 1e3:.2f}")
        print(f"drive_fit_{kind}_rms_pct = {drive['rms_pct']:.2f}")
    print(f"cdrn_pf = {caps['cdrn'] * 1e12:.4f}")
    print(f"cdrn_pu_on_pf = {caps['cdrn_pu_on'] * 1e12:.4f}")
    print(f"cdrn_pd_on_pf = {caps['cdrn_pd_on'] * 1e12:.4f}")
    print(f"cmid_pu_pf = {caps['cmid_pu'] * 1e12:.4f}")
    print(f"cmid_pd_pf = {caps['cmid_pd'] * 1e12:.4f}")
    print(f"cgate_pf = {cgate * 1e12:.4f}")
    print(f"driver_rise_ps = {driver['rise_s'] * 1e12:.2f}")
    print(f"driver_fall_ps = {driver['fall_s'] * 1e12:.2f}")
    print(f"driver_edge_ps = {max(driver['rise_s'], driver['fall_s']) * 1e12:.2f}")
    print(f"gate_rise_ps = {gate['rise_s'] * 1e12:.2f}")
    print(f"gate_fall_ps = {gate['fall_s'] * 1e12:.2f}")
    print(f"gate_low_ps = {gate['low_s'] * 1e12:.2f}")
    print(f"pout_transistor_dbm = {pout_transistor:.3f}")
    print(f"pout_model_dbm = {pout_model:.3f}")
    print(f"pout_error_db = {abs(pout_model - pout_transistor):.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
