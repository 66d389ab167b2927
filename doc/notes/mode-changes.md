# Mode changes

The transmitter changes mode in three ways: EN falls and rises, TEST is
entered and left, or the host's REFCLK stops and starts again. Each is run
once on transistors, outside CI, with `make modes`, which runs three benches
on sultrio_top with the sequencer's gate netlist (`make seq-netlist`) and the
drawn core's folded extraction (`make layout fold`). Each bench is a plain
deck (benches/modes_en.sp, modes_test.sp and modes_refclk.sp, sharing
benches/top_fixture.spice and benches/modes_fixture.spice) with REFCLK through 50 ohm, the tester's pins
through 50 ohm with 0.5 ns edges, the AC-coupled 50 ohm load and idle sense
pads. No row reads them. The EN pulse, the TCK edges and REFCLK's gap are
found again in the waveforms, so the post-processing (benches/modes_post.py)
holds no times of its own.

| Bench | Stimulus (EN rises at 1 ns with REFCLK running in every bench) | Length |
|---|---|---|
| modes_en | EN falls at 100 ns and rises at 150 ns | 380 ns |
| modes_test | TEST rises at 80 ns, TCK rises at 95, 115 and 135 ns and keeps running, TEST falls at 150 ns | 420 ns |
| modes_refclk | REFCLK stops low after its 30th cycle (98.4 ns) and starts again at 166 ns | 660 ns |

A restart is judged as the lock row judges injection: the carrier phase over
each input cycle must lie within 10 degrees of its final value (the mean over
the last 20 ns) from 100 ns after the restart on. The restart is EN rising,
TEST falling or REFCLK's first edge. The runs go on until the duty loops have
settled after the restart, which sets their length (below).

## Measuring shoot-through

We call shoot-through the current that flows from VDDPA to VSS through a
pull-up and a pull-down stack at once. The drawn core's devices are renumbered
in the extraction, so their currents can't be saved, and the supply currents
do not give it either. VDDPA also charges the gates of the rail-side pull-ups,
whose sources sit on VDDPA, and the middle nodes, and the L-match current
differs from the stack currents by the drain's charging current. The
extraction keeps drn, ab, bb, cb and the six middle nodes (mid_pu1 to mid_pd3)
as labelled nets, and these are all that a device's current needs.

The post-processing therefore runs ngspice once more, on the stacks' two
device sizes as cells/sultrio_core.spice gives them, with the kit's library at
the run's process and temperature. It sweeps each device's gate from 4 steps
below ground to 4 above VDD and its drain and source from 10 steps beyond
either rail, in steps of VDD/36 for gate and source and VDD/90 for the drain
(0.05 and 0.02 V at 1.8 V), and keeps the DC drain current as a table, read
with trilinear interpolation. From the saved node voltages it gets every
stack device's current, signed so that a stack conducting from its rail is
positive. A stack's through current is the smaller of its two devices'
currents, because the rest charges or empties its middle node. Shoot-through
is the smaller of the pull-ups' and the pull-downs' through currents, each
summed over its three stacks.

The table is compared with the supply in every run. Over the last 20 ns of steady transmission
the rail-side pull-up currents must carry what VDDPA delivers, and they do
within 0.6 to 0.9% (table_check_pct). On the schematic core ngspice gives the
device currents, and the modes_check bench compares them with the estimate
(`signoff sim signoff/sultrio.toml modes_check --corner tt --schematic`). It
runs 140 ns with EN falling at 60 ns and rising at 80 ns, on sultrio_tx with
the sequencer's outputs from EN and its complement, because signoff asks for a
schematic of every cell in a schematic run and the sequencer has only its gate
netlist.

| Window of modes_check at tt | From the node voltages (mA) | From ngspice's device currents (mA) |
|---|---|---|
| Steady transmission, peak | 0.31 | 0.31 |
| EN low, peak | 0.09 | 0.09 |
| Restart, peak | 3.62 | 4.07 |

Note that ngspice reports the size of a BSIM4 drain current without its sign,
so the check takes the sign from the device's drain-source voltage. On single
samples of a fast edge the two definitions part by more than on the peaks, and
the restart peak differs by 0.45 mA above. A DC solve of one device at such
samples was made while the bench was written and not kept, so its figures are
not given here.

In a static state VDDPA feeds the pull-ups, which feed the pull-downs and the
L-match, so the static through current is the smaller of the VDDPA current and
the VDDPA current less the L-match current. This is exact once the drain is
still. It leaves out the load's DC block (100 pF into 50 ohm), which charges
through a pull-up for a few 5 ns time constants after the drain goes to VDD.

In steady transmission the stage hardly shoots through (0.15 mA at tt, against
a VDDPA current of 22.8 mA on average in the same runs). At every edge the stack that
turns off is carrying the L-match's current the other way, from VSS into the
drain at a rising edge or from the drain back into VDDPA at a falling one, so
the drain moves over before the new stack conducts much. The first cycle
after a restart switches against the load current instead, and shows the
largest shoot-through of every run (4.6 mA at tt), still a few percent of a
stack's current.

## Measuring the duty loops

Each phase's duty loop holds its integrator while phases valid (net valid in
sultrio_tx) is low, so a mode change should leave the three trims where they
were and the loops should pick up from there. Every run saves valid, trim_a,
trim_b, trim_c, mid and ref, and prints the following for its one change.

| Figures | What they are |
|---|---|
| steady_loop_X_trim_mv | trim_X - mid, mean over the 5 input cycles (16.4 ns) before the change |
| LABEL_loop_X_trim_mv | the same over the 5 input cycles before the restart, where the loops are held (or free-running in modes_refclk) |
| LABEL_loop_X_extreme_mv, LABEL_loop_least_headroom_mv | the input-cycle mean of trim_X - mid furthest from zero between the change and the end, and the least distance of any trim to its rails there |
| RESTART_loop_X_trim_mv | trim_X - mid, mean over the last 24 input cycles (the tx bench's window) |
| LABEL_valid_fall_ns, LABEL_valid_rises | valid's fall after the change, and any rise before the restart (LABEL_valid_falls = 0 if it never falls) |
| RESTART_valid_rise_ns, RESTART_valid_edges_X | valid's rise after the restart, and the rising edges of each core input between the restart and that rise |
| steady_spur_*, RESTART_early_spur_*, RESTART_spur_* | fi and 2fi at the load in dBc, as tx_post.py computes them, over the 6 input cycles before the change, the 6 input cycles from 100 ns after the restart, and the last 24 input cycles |
| RESTART_loop_X_settle_ns, RESTART_loops_unsettled | time from valid's rise (REFCLK's return in modes_refclk) until phase X's high time stays within 2 ps of its final value, and how many loops are still outside that band when the last 24 cycles begin |
| RESTART_common_drift_ps, RESTART_ref_drift_mv | change of the three phases' mean high time and of ref over the last 24 cycles (last 5 cycles against the first 5) |

LABEL is stop, test or free, and RESTART is restart or exit. The rails are
those of the tx bench (0.104 V above ground and 0.52 V below the supply, from
the duty loop's open-loop bench).

Settling is judged on each phase's high time against the mean of the three.
A high-time error that is common to the three phases makes no spur, and the
common part keeps drifting long after the loops agree (about -20 ps from
240 ns to the end of modes_en, while ref falls 5 mV). Judged per phase, as the
tx bench does, the loops of modes_en needed about 330 ns from valid's rise in
the 600 ns run instead of about 100 ns, nearly all of it for the common drift.
Each bench's length was
chosen from a 600 ns run of all three on the same cells, as the shortest that
leaves RESTART_loops_unsettled at 0 (360 ns for modes_en and 400 ns for
modes_test) with 20 ns to spare. The REFCLK case had not settled at 600 ns,
and 660 ns is an estimate that held.

## Results at tt

Run with `make modes CORNER=tt` on commit ec4d770 (the cells of 5939218, with
the drawn core's folded extraction and the sequencer's gates). Those were the
duty loops' first cells: phase buffers with a trim gate in series, phases
valid after four edges of A, and the ring before its second pairs switched.
The transmitter as committed (differential-crossing buffers, valid after
sixteen edges, switched second pairs) was not run through `make modes` in this
change, so the figures below describe the loops' behaviour across mode changes
on those first cells only. Currents are means over the last 5 ns of
each static state, and peaks are taken from the change to the next change or
the end.

| Case | Figure | Value |
|---|---|---|
| Steady transmission | shoot-through peak over the last 20 ns (mA), three runs | 0.15, 0.16, 0.15 |
| | VDDPA mean (mA) | 22.8 |
| | table check (%) | -0.73, -0.72, -0.72 |
| EN falls | shoot-through peak while EN is low (mA) | 0.03 |
| | phase-buffer edges from 5 ns after EN falls | 0 |
| | ring differential swing at the end (mV) | 11.3 |
| | drain below 10% of VDD from (ns after EN falls) | 0.65 |
| | forced state, branches that can conduct | 2, 1 (PD1) |
| | through current, VDDPA current (uA) | 1.36, 1.36 |
| | VDDD, VDDA, VCCD (uA) | 687, 387, -0.2 |
| EN rises | shoot-through peak (mA) | 4.11 |
| | phase error 100 ns after EN rises (deg), settled after (ns) | 0.34, 55.7 |
| | final phase against the phase before EN fell (deg) | -0.10 |
| TEST entered | shoot-through peak while TEST is high (mA) | 0.03 |
| | phase-buffer edges from 5 ns after TEST rises | 0 |
| | states shown, branches that can conduct in each | 1, 2, 3, 4, one each |
| | through current in states 1 to 4 (uA) | 14.5, 5.4, 11.6, 9.0 |
| | VDDPA in states 1 to 4 (uA), the load's DC block included | 2085, 5.4, 1695, 9.0 |
| TEST left | shoot-through peak (mA) | 2.43 |
| | phase error 100 ns after TEST falls (deg), settled after (ns) | 0.37, 56.0 |
| REFCLK stopped | free-running input frequency (MHz) | 291.45 |
| | output power at three times that (dBm) | 10.49 |
| | shoot-through peak (mA) | 1.09 |
| | change in VDDPA, VDDD, VDDA against locked (uA) | -2284, -524, -24 |
| REFCLK restarted | shoot-through peak (mA) | 4.63 |
| | phase error 100 ns after the first edge (deg), settled after (ns) | 2.40, 17.8 |

EN falling forces state 2 within the driver and core delays, before the ring
has stopped, and the drain is low 0.65 ns after EN crosses half the supply. On
EN rising the drivers pass whatever the stopped phase buffers hold until the
ring's first edge 9.5 ns later. Here that is 1 0 1, state 1, so one pull-up
conducts. The restart settles in 56 ns, and the output comes back within
0.1 degree of its phase before EN fell, as injection locking at one REFCLK
phase should. In test mode the drain goes to VDD in states 1 and 3. The bench
forces no tester current, so the VDDPA current of those two states is the
load's DC block still charging, which the through current leaves out. The
sequencer shows states 1 to 4 on the three TCK edges, and every state turns on
the one branch that it names.

### Duty loops and phases valid

Trim - mid of each loop, in mV. "Held" is the state before the restart, and
in modes_refclk the loops are not held but run on the free ring. The extreme is
the furthest input-cycle mean from the change to the end of the run.

| Change | Loop | Before the change | Held | Extreme | After the restart |
|---|---|---|---|---|---|
| EN falls and rises | a | 7.0 | -2.8 | -50.7 | 14.5 |
| | b | 22.8 | 14.0 | 66.3 | 23.2 |
| | c | -21.0 | -30.9 | -75.7 | 0.7 |
| TEST entered and left | a | 6.5 | -7.5 | -55.3 | 17.8 |
| | b | 18.9 | 8.3 | 62.4 | 25.9 |
| | c | -16.2 | -33.3 | -78.2 | 2.2 |
| REFCLK stopped and back | a | 6.8 | -69.6 | -121.8 | 29.6 |
| | b | 22.5 | -110.9 | -204.6 | 42.7 |
| | c | -20.9 | 87.6 | 214.1 | 14.5 |

| Change | Valid falls after the change (ns) | Rises while held | Rises after the restart (ns) | Edges of a, b, c before it rises | Least headroom to the rails (mV) |
|---|---|---|---|---|---|
| EN | 0.79 | 0 | 26.13 | 4, 4, 5 | 326 |
| TEST | 0.73 | 0 | 26.14 | 5, 4, 5 | 330 |
| REFCLK | never | | | | 179 |

| Change | 2fi, fi before the change (dBc) | 2fi, fi 100 ns after the restart (dBc) | 2fi, fi at the end (dBc) | Loops settled after valid rises (ns) |
|---|---|---|---|---|
| EN | -35.35, -27.18 | -43.81, -27.19 | -65.36, -27.44 | 39, 98, 89 |
| TEST | -39.00, -27.38 | -36.87, -27.17 | -58.66, -27.47 | 125, 118, 69 |
| REFCLK | -35.93, -27.21 | -18.31, -27.31 | -56.58, -27.85 | 331, 393, 377 from REFCLK's return |

Valid falls within 0.8 ns of EN falling or TEST rising, stays low through the
hold and rises 26 ns after the restart. That is four rising edges of a after
the ring's first edge, and b and c run as well by then, so valid never rose on
static phases. In the TEST case a also rises once as the force is released
(from state 4, 0 1 0, to the stopped buffers' 1 0 1), and valid did not count
that edge. No loop came near a rail. The held states lie 9 to 17 mV below the
states before the change, mostly because mid rises 17 mV during the hold. The
differences between the three held trims match those before the change within
about 1 mV for EN and 3 to 7 mV for TEST. After the restart the loops go on
settling, because the first release is at 24.5 ns and the change comes 55 to
75 ns later, before they have settled (at 90 ns in modes_en the phases' high
times still lie -2.3, -8.2 and +10.5 ps from their mean). Once the loops
settle, 2fi lies between -57 and -65 dBc after every restart.

The fi spur is -27.2 to -27.9 dBc throughout, before and after every change.
It comes from skew, which the loops do not correct (the tx bench at tt on the
same cells prints skew of -24.6 and -21.5 ps on b and c and fi at -28.1 dBc).

## Other corners

These runs were made before the duty loops and have not been repeated.
The TEST case moves the most at once (the sequencer's gates, a forced state,
three steps and a restart), so it was run at ss_cold and ff_cold too
(`signoff sim signoff/sultrio.toml modes_test --corner ss_cold`, and ff_cold).
The REFCLK case moved the ring's frequency furthest at tt, so it was run at
ss_cold, one of the two corners with the narrowest lock range (8%).
modes_refclk was not run at ff_cold, and modes_en at neither.

| Figure | modes_test ss_cold | modes_test ff_cold | modes_refclk ss_cold |
|---|---|---|---|
| Steady shoot-through peak (mA) | 0.37 | 0.30 | 0.32 |
| Shoot-through peak after the change (mA) | 0.06 while in test mode | 0.22 while in test mode | 0.37 while free-running |
| States 1 to 4 right, one branch on in each | yes | yes | |
| Through current in states 1 to 4 (uA) | 15.7, 4.6, 14.1, 8.2 | 11.9, 3.5, 9.3, 5.8 | |
| Free-running input frequency (MHz), output power (dBm) | | | 285.31, 9.39 |
| Restart shoot-through peak (mA) | 0.35 | 1.54 | 0.30 |
| Phase error 100 ns after the restart (deg), settled after (ns) | 0.21, 65.2 | 0.020, 59.6 | 0.0019, 17.4 |

## What did not meet the expectation

No row reads these benches. In them no state turns on a pull-up and a
pull-down together, and no cell was changed. The following differ from what
the plan ("Sultrio architecture", sections "Edge accuracy, revised after the
spur runs" and "Test mode") expects.

- **REFCLK stopped, loops run on.** valid falls only with ring_en low or
  force_en high, so it stays high when REFCLK stops and the ring free-runs.
  With REFCLK stopped low the injection pair steers stage 1's whole tail to one
  side, and the free ring's phases are far from 50%: over the first 10 ns of
  the gap their high times lie -217, -388 and +206 ps from half the ring's
  period. The loops correct that for the 68 ns of the gap and on through the
  relock, and reach -122, -205 and +214 mV of trim. When REFCLK returns, the carrier is locked again within
  18 ns, but the trims now hold the free ring's correction. The high times
  then lie up to 175 ps from their mean, 2fi is -18.3 dBc 100 ns after the
  return, and the loops take 330 to 390 ns to settle, ringing with about 20%
  overshoot (c goes from -175 ps to +31 ps). The least headroom is 179 mV, so
  nothing rails. A valid that also falls when REFCLK stops (the plan's count
  of REFCLK cycles) would hold the loops through the gap.
- **Held trims move together.** While valid is low the three trims jump by
  +37 to +43 mV when the ring stops and by -44 to -48 mV when it starts again,
  before valid rises, and relax over 20 to 30 ns. mid rises by 17 mV while the
  ring is stopped and ref by 19 to 27 mV, and both come back after the
  restart. All of this is common to the three loops and moves no spur, but it
  is where the extremes in the table come from.
- **Loops released during the relock.** valid rises 26 ns after the restart,
  while the carrier is still 30 ns from lock. In the first input cycle after
  the release the high times lie up to 130 ps from their mean, and still 10 to
  15 ps after 12 cycles (40 ns), and the loops integrate that. The differences
  between the trims moved by 2 to 6 mV over those cycles.
- **Common drift.** The three phases' mean high time drifts by -7.6 ps
  (modes_en) and -4.7 ps (modes_test) over the last 24 input cycles, and ref
  falls 2.9 and 2.6 mV over the same cycles. This makes no spur, but judged
  on each phase's own high time, as the tx bench judges it, the loops of these
  two runs have not settled when the last 24 input cycles begin.
- **First EN rise after power-up.** A ring that has never run leaves the
  phase buffers low on these cells, so from 1.8 ns to the ring's first edge at
  12 ns the drivers pass 0 0 0 and the three pull-down stacks conduct
  together. The drain is held low and no pull-up is on, so nothing shoots
  through, but it is a code with more than one branch on. The cells before the
  duty loops did the same with 1 1 1 for 12.2 ns (design note "Sequencer",
  bench seq_enable). After a ring that has run, the stopped buffers hold
  1 0 1, and leaving test mode from state 4 changes all three inputs at once.
  Holding force_en until the ring runs, as the plan asks, is not built.
- **Supply current with EN low.** The output stage draws 1.4 uA in state 2, but
  the macro keeps drawing about 1.1 mA at tt (VDDD 0.69 mA, VDDA 0.39 mA). The
  replica bias and its amplifier stay on by design, so vbp is settled when EN
  rises, and the phase buffers take their bias from vbn, which follows VCTRL
  whatever EN is. The input buffer also follows REFCLK. With the ring stopped,
  both outputs of every ring stage rest at VDDA, so the phase buffers'
  amplifiers sit near mid-supply, and the first inverters after them conduct
  for as long as the ring is stopped (a one-off DC solve of one buffer with
  both inputs at VDDA showed it and was not kept). The plan's "no static
  current" for state 2 ("Sultrio architecture", section "Test mode") holds for
  the output stage only. Removing the rest needs EN to gate the phase buffers' bias
  and to stop the ring with its outputs apart, which would move the restart and
  the spur rows, so it was not tried.
- **REFCLK stopped, ring frequency.** The ring keeps running and nothing
  sticks, but it does not free-run at 305 MHz. With REFCLK stopped low the
  input buffer holds inj low and inj_b high, and stage 1's injection pair
  steers its whole tail to one side for good, where the centring run has both
  injection gates at VDDA (design note "Centring with the injection pair
  unbalanced" met the same pull on the first ring). The ring then runs at
  291.45 MHz at tt (the cells before the duty loops ran at 299.3 MHz at tt and
  285.3 MHz at ss_cold), and the output at three times that gives 10.49 dBm.
  It locks again within 18 ns of REFCLK's return. Stopping REFCLK high was not
  run.

## CPU time

User CPU time of one thread, from `/usr/bin/time` around `signoff sim`, with
the post-processing, whose device tables take a large share, included. Each
mode-change bench has `minutes = 60` in signoff/sultrio.toml, because the
REFCLK run passes signoff's default of 30 minutes.

| Run | CPU (s) |
|---|---|
| modes_en, tt, 380 ns | 1284 |
| modes_test, tt, 420 ns | 1418 |
| modes_refclk, tt, 660 ns | 2208 |
| modes_en, modes_test, modes_refclk, tt, 600 ns each (length finding) | 1840, 1838, 1928 |

Before the duty loops, at 275 to 292 ns, the same runs took 542 to 623 s at tt
(modes_test 431 s at ss_cold and 594 s at ff_cold, modes_refclk 578 s at
ss_cold), and modes_check took 138 s (tt, schematic core, 140 ns).
