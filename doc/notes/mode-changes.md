# Mode changes

The transmitter changes mode in three ways: EN falls and rises, TEST is
entered and left, or the host's REFCLK stops and starts again. Each was run
once on transistors, outside CI, with `make modes`, which runs three benches
on sultrio_top with the sequencer's gate netlist (`make seq-netlist`) and the
drawn core's folded extraction (`make layout fold`). Each bench is a plain
deck (benches/modes_en.sp, modes_test.sp and modes_refclk.sp, sharing
benches/modes_fixture.spice) with REFCLK through 50 ohm, the tester's pins
through 50 ohm with 0.5 ns edges, the AC-coupled 50 ohm load and idle sense
pads. No row reads them. The EN pulse, the TCK edges and REFCLK's gap are
found again in the waveforms, so the post-processing (benches/modes_post.py)
holds no times of its own.

| Bench | Stimulus (EN rises at 1 ns with REFCLK running in every bench) | Length |
|---|---|---|
| modes_en | EN falls at 100 ns and rises at 150 ns | 275 ns |
| modes_test | TEST rises at 80 ns, TCK rises at 95, 115 and 135 ns and keeps running, TEST falls at 150 ns | 275 ns |
| modes_refclk | REFCLK stops low after its 30th cycle (98.4 ns) and starts again at 166 ns | 292 ns |

A restart is judged as the lock row judges injection: the carrier phase over
each input cycle must lie within 10 degrees of its final value (the mean over
the last 20 ns) from 100 ns after the restart on. The restart is EN rising,
TEST falling or REFCLK's first edge.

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

In steady transmission the stage hardly shoots through (0.1 mA at tt, against
a VDDPA current of 22.8 mA on average in the same runs). At every edge the stack that
turns off is carrying the L-match's current the other way, from VSS into the
drain at a rising edge or from the drain back into VDDPA at a falling one, so
the drain moves over before the new stack conducts much. The first cycle
after a restart switches against the load current instead, and shows the
largest shoot-through of every run (4.5 mA at tt), still a few percent of a
stack's current.

## Results at tt

From `make modes` at tt. Currents are means over the last 5 ns of each static
state, and peaks are taken from the change to the next change or the end.

| Case | Figure | Value |
|---|---|---|
| Steady transmission | shoot-through peak over the last 20 ns (mA), three runs | 0.10, 0.13, 0.10 |
| | VDDPA mean (mA) | 22.8 |
| EN falls | shoot-through peak while EN is low (mA) | 0.02 |
| | phase-buffer edges from 5 ns after EN falls | 0 |
| | ring differential swing at the end (mV) | 11.3 |
| | drain below 10% of VDD from (ns after EN falls) | 0.28 |
| | forced state, branches that can conduct | 2, 1 (PD1) |
| | through current, VDDPA current (uA) | 1.36, 1.36 |
| | VDDD, VDDA, VCCD (uA) | 733, 387, 0 |
| EN rises | shoot-through peak (mA) | 2.81, in the ring's first cycle |
| | phase error 100 ns after EN rises (deg), settled after (ns) | 0.036, 53.3 |
| | final phase against the phase before EN fell (deg) | -0.25 |
| TEST entered | shoot-through peak while TEST is high (mA) | 0.00 |
| | phase-buffer edges from 5 ns after TEST rises | 0 |
| | states shown, branches that can conduct in each | 1, 2, 3, 4, one each |
| | through current in states 1 to 4 (uA) | 13.7, 5.4, 11.6, 9.0 |
| | VDDPA in states 1 to 4 (uA), the load's DC block included | 1958, 5.4, 1695, 9.0 |
| TEST left | shoot-through peak (mA) | 4.54, in the ring's first cycle |
| | phase error 100 ns after TEST falls (deg), settled after (ns) | 0.038, 53.6 |
| REFCLK stopped | free-running input frequency (MHz) | 299.28 |
| | output power at three times that (dBm) | 10.83 |
| | shoot-through peak (mA) | 0.74 |
| | change in VDDPA, VDDD, VDDA against locked (uA) | -1266, -843, -25 |
| REFCLK restarted | shoot-through peak (mA) | 0.10 |
| | phase error 100 ns after the first edge (deg), settled after (ns) | 0.000005, 9.8 |

EN falling forces state 2 within the driver and core delays, before the ring
has stopped, and the drain is low 0.28 ns after EN crosses half the supply. On
EN rising the drivers pass whatever the stopped phase buffers hold until the
ring's first edge 7.5 ns later. Here that is 1 0 0, the same code as state 2,
where the design note "Sequencer" saw 1 1 1 from a ring that had never run.
Either code turns on stacks of one kind only. The restart settles in 53 ns,
and the output comes back within 0.25 degrees of its phase before EN fell, as
injection locking at one REFCLK phase should. In test mode the drain goes to
VDD in states 1 and 3. The bench forces no tester current, so the VDDPA
current of those two states is the load's DC block still charging, which the
through current leaves out. The sequencer shows states 1 to 4 on the three TCK
edges, and every state turns on the one branch that it names.

## Other corners

The TEST case moves the most at once (the sequencer's gates, a forced state,
three steps and a restart), so it was run at ss_cold and ff_cold too
(`signoff sim signoff/sultrio.toml modes_test --corner ss_cold`, and ff_cold).
The REFCLK case moved the ring's frequency furthest at tt, so it was run at
ss_cold, one of the two corners with the narrowest lock range (8%). modes_refclk was not run at
ff_cold, and modes_en at neither.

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
pull-down together, and no cell was changed. Three behaviours differ from what
the plan ("Sultrio architecture", section "Test mode") expects and are listed
here as misses.

- **First EN rise after power-up.** A ring that has never run leaves every
  phase buffer high, so when EN rises the drivers pass 1 1 1 until the ring's
  first edge, and all three pull-up stacks conduct at once for 12.2 ns at tt
  (design note "Sequencer", bench seq_enable). The drain is held high, no
  pull-down is on, so nothing shoots through, but this is a code with more
  than one branch on. After a ring that has run, the stopped buffers held
  1 0 0 in modes_en. Holding force_en until the ring's first edge would need a
  phase from the ring in the sequencer, which has no clock in transmit mode,
  so it was not built.

- **Supply current with EN low.** The output stage draws 1.4 uA in state 2, but
  the macro keeps drawing about 1.1 mA at tt (VDDD 0.73 mA, VDDA 0.39 mA). The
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
- **REFCLK stopped.** The ring keeps running and nothing sticks, but it does not
  free-run at 305 MHz. With REFCLK stopped low the input buffer holds inj low
  and inj_b high, and stage 1's injection pair steers its whole tail to one
  side for good, where the centring run has both injection gates at VDDA
  (design note "Centring with the injection pair unbalanced" met the same pull
  on the first ring). The ring then runs at 299.3 MHz at tt and 285.3 MHz at
  ss_cold (6.5% low), and the output at three times that gives 10.83 and
  9.39 dBm. It locks again within 18 ns of REFCLK's return at both corners.
  Stopping REFCLK high was not run.

## CPU time

User CPU time of one thread, from `/usr/bin/time` around `signoff sim`, with
the post-processing, whose device tables take a large share, included.

| Run | CPU (s) |
|---|---|
| modes_en, tt | 561 |
| modes_test, tt | 542 |
| modes_refclk, tt | 623 |
| modes_test, ss_cold | 431 |
| modes_test, ff_cold | 594 |
| modes_refclk, ss_cold | 578 |
| modes_check, tt, schematic core, 140 ns | 138 |

modes_refclk simulates 292 ns and passes 10 minutes by a little, because the
restart needs 120 ns of record after REFCLK's gap.
