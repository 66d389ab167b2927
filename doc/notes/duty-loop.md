# Duty loops, their reference and phases valid

Each phase at the core's input gets a loop that low-passes it, compares the result with a
reference shared by the three loops, and integrates the difference into the trim input of that
phase's buffer. A phase whose high time is too long lifts its filtered level above ref and drives
trim up, which shortens the high time. The loops run only while `valid` is high, and
sultrio_valid raises it sixteen clock edges after the ring is enabled and released.

## How it works

**Filter.** A transmission gate (XR1N, XR1P) is both the first resistor and the hold switch. Its
two devices conduct unequally at a node near 0.6 V, so the level that a 50% phase leaves on the
filter is not VDD/2. It moves from 0.37 V at ss_cold to 0.59 V at ff_cold. Three MOS-and-MIM
stages follow (f1, f2, f3), and the gate of the pair's input device is the last capacitor. XR2
sees the 0.4 V of ripple on f1, and a plain MOS resistor there rectifies it by tens of mV, so its
gate rides on about half of f1 through two MIMs (XCG1, XCG2). XFB ties f3 to ref through about
250 kohm. It carries no current in a locked loop, sets the filter at ref in the operating point,
and pulls the filter back to ref during a hold.

**Reference.** sultrio_duty_ref copies one finger of the gate in each of its two states (phase
high, phase low) at 15 um length, so ref follows the filter's 50% level at every corner and draws
1.7 to 5.3 uA. Its PMOS copies are 10% narrower than the finger, which centres at tt the offset that
the ripple adds in the filter and that a DC copy can't see. An error of the reference is common to
the three loops and makes no spur.

**Integrator.** A PMOS pair (XM1 on ref, XM2 on f3) with an NMOS mirror drives a Miller stage
(XO1, XO2) through XS1, with XCM from trim back to its input. Ref is on the mirror side, so the
slow mirror never carries the signal. The first stage stays biased through a hold, and XS2 parks
its output on the mirror node while XS1 is open. Cutting the tail instead gave a 150 mV kick on
trim at every release. A bleed transconductor with a tail of tens of pA pulls trim to mid through
the Miller node, which puts trim at the buffers' zero in the operating point.

**Mid.** The buffers' trim pairs compare trim with mid, not with ref. Ref follows the filter's
50% level, which is 0.37 V at ss_cold, and trim's rails lie about 0.1 V above ground and 0.5 V
below the supply, so a zero at ref would leave the trim almost no range downwards. sultrio_duty_ref
also gives mid, VDD/2 from two equal long PMOS diodes in series, each with its body on its own
source, so the trim has about as much range each way at every corner. An error of mid is common
to the three buffers and moves only where each trim settles.

**Phases valid.** A ripple counter of five static master-slave flops with asynchronous reset
counts rising edges of core input a and raises valid at the sixteenth. With a chain of four flops
(four edges), valid rose about 25 ns after ring_en, while the ring was still reaching its swing
and the phases' high times were still 100 to 600 ps from their final values, and each loop took a
50 mV kick at release (tx at tt, development tree). A chain of twelve put the release at about
50 ns but took 262 transistors, 40% of the transmitter's, and every tx run pays for them; the
counter takes 122. Reset is ring_en low or force_en high, and the masters reset through NAND gates and
the slaves through NOR gates, so every flop holds 0 whatever the clock level. Once valid is high
the clock into the flops stops, and the cell then draws about 2 uA for its input inverter.

| Port of sultrio_duty_loop | Use |
|---|---|
| phase | core input a, b or c (about 60 uW into the filter at tt) |
| valid | high while the loop runs, from sultrio_valid |
| ref | shared reference from sultrio_duty_ref |
| mid | the buffers' trim zero from sultrio_duty_ref, where the bleed holds trim |
| vbn | the ring's tail-mirror gate, 3.3 uA per um at L = 1 um at tt |
| trim | integrator output to the phase buffer, held while valid is low |
| vddd, vss | supply and ground |

| Port of sultrio_valid | Use |
|---|---|
| clock | core input a |
| ring_en, force_en | from the sequencer, valid is low while ring_en is low or force_en is high |
| valid | to the three loops |

## Figures

The open-loop figures below were taken before mid existed, with the bleed on ref, so their trim
figures are read from ref.

Open loop, `signoff sim signoff/sultrio.toml duty_loop --corner tt,ss_hot,ss_cold,ff_cold
--samples 0 -j 2` (schematic). Two loops share the phase and ref. The filter gain and the range
are read with f3 away from ref, where XFB loads the filter and pulls ref. The hold steps are trim
3 ns after each edge of valid against trim 3 ns before, corrected for the rate before the edge.
The droop is read from 45 ns to 10 us into a hold, after trim has slewed on a stopped phase.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| ref (V) | 0.578 | 0.555 | 0.373 | 0.590 |
| trim - ref at power-up (mV) | -4.7 | -4.7 | -1.0 | -4.0 |
| filtered level against high time, open loop (mV/ps) | 0.264 | 0.264 | 0.144 | 0.253 |
| integrator rate (V/us per mV at its input) | 0.085 | 0.068 | 0.059 | 0.107 |
| ripple at the integrator input, f3 (mV pp) | 33 | 18 | 29 | 65 |
| ripple on f1 (mV pp) | 407 | 332 | 252 | 507 |
| trim step when valid falls, rises (mV) | -2.1, 6.3 | 5.4, 2.8 | -14.9, 15.4 | -1.8, 5.6 |
| f3 step when valid falls, rises (mV) | 32, 0.2 | 18, -3.7 | 15, 8.1 | 47, 15 |
| trim drift over a 37 ns hold, phase running (mV) | 0.20 | 0.27 | 0.30 | -0.09 |
| droop over 10 us (mV), from trim - ref (mV) | 4.5, -308 | 2.3, -233 | 4.1, -245 | 7.4, -319 |
| bleed time constant from that droop (us) | 690 | 1030 | 600 | 430 |
| trim range at the ramps' ends, from ref (mV) | +1152, -530 | +991, -492 | +943, -347 | +1311, -554 |
| trim where the ramp's slope falls to half, from ref (mV) | +1030, -470 | +907, -463 | +724, -269 | +1210, -492 |
| supply current of one loop (uA) | 24.8 | 19.9 | 24.4 | 27.6 |
| phase power into one loop (uW) | 61.5 | 38.3 | 34.7 | 101.4 |
| ref current (uA) | 2.9 | 1.7 | 2.1 | 5.3 |
| three loops, ref and valid (uW) | 327 | 217 | 229 | 483 |

The filter's response to a 20 ps step of high time (development deck, same cells) reaches half
its final value on f1, f2 and f3 in 4.3, 6.7 and 10.0 ns at tt, 10.8, 14.1 and 19.0 ns at ss_hot,
3.4, 5.1 and 8.4 ns at ss_cold and 1.0, 1.8 and 3.4 ns at ff_cold. The integrator alone, from f3
to trim, crosses unity gain at 11.6, 8.8, 15.7 and 13.4 MHz at tt, ss_hot, ss_cold and ff_cold,
with 100, 86, 66 and 110 degrees of phase lag at 10 MHz (AC at the operating point, development
deck). At ss_cold XZ's resistance turns it partly proportional.

Closed loop, development deck only. A comparator on a 305 MHz triangle (behavioural, not
committed) drives the real driver into 2.4 pF and sets the high time at kt ps per mV of trim -
ref. The loop is released at 20 ns with the phase 50 ps long (at ss_hot from 0 ps, since its
equilibrium is 52 ps long). Settling is the last time the high time lies outside 5% of the step or
1 ps of its final value, and the final value is read from 380 to 400 ns.

| kt (ps/mV) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| 0.25: settling (ns), overshoot (%) | 283, 0 | 293, 0 | 329, 1 | 266, 0 |
| 0.5: settling (ns), overshoot (%) | 122, 0 | 139, 0 | 299, 1 | 152, 0 |
| 1: settling (ns), overshoot (%) | 181, 17 | 149, 14 | 231, 0 | 129, 12 |
| final high-time error at 0.5 (ps) | +3.3 | +50.8 | -10.0 | -21.4 |

From the phase 50 ps short at tt the loop settles in 273, 112 and 109 ns at kt 0.25, 0.5 and 1,
with 14% overshoot at 1. The unity-gain frequency implied by those settling times is about 4 MHz
at 0.5 ps/mV.

Mismatch at tt over seeds 1 to 8 (`signoff sim signoff/sultrio.toml duty_loop --corner tt
--samples 8 -j 2`), and the development closed loop with two loops, each on its own driver, on one
ref (kt = 0.5, 500 ns). The closed loops' difference is each loop's own error, times the square
root of 2.

| Seed | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| open loop, err_own_ps | -10.0 | 3.9 | 0.7 | -3.8 | -15.8 | 5.7 | -8.4 | 10.8 |
| open loop, err_ps (loop 1 and the reference) | -41.3 | -34.9 | -42.8 | -34.7 | -39.7 | -26.0 | -40.2 | -20.3 |
| closed loops, difference of high times (ps) | 1.9 | 1.1 | 7.2 | 2.8 | -1.7 | 2.6 | 6.5 | 0.2 |

The closed loops give 2.1 ps one sigma for one loop's own error (2.7 ps RMS, counting the mean),
about 1.2 mV at 1.8 ps per mV. The open loop reads 8.6 ps, because with f3 away from ref the
bleed XFB sets the filter's gain at 0.26 mV/ps, where a locked loop sees about 1.3 mV/ps (seed 5:
the two loops' f3 sit 2.3 mV apart and their phases 1.7 ps apart). Moving the open loop's two high
times next to its zero point gave the same 15.5 and 10.7 ps for seeds 5 and 8.

Phases valid, `signoff sim signoff/sultrio.toml valid --corner C --samples 0`, with clock from a
driver into 2.4 pF and releases half a period from the nearest edge:

With the counter, at tt only (same command, development tree): valid stays at 0.0 mV at power-up
and 0.03 mV while forced, rises at the 16th rising edge both times (52.3 ns after force_en falls),
falls 602 ps after force_en rises and 570 ps after ring_en falls, and the cell draws 1.80 uA
with valid high. The table is the four-flop chain's, at every corner:

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| valid at power-up, and while forced (mV) | 0.0, 0.03 | 0.0, 0.03 | 0.0, 0.02 | 0.0, 0.03 |
| rising clock edges before valid rises, twice | 4, 4 | 4, 4 | 4, 4 | 4, 4 |
| force_en rising to valid falling (ps) | 620 | 878 | 830 | 462 |
| ring_en falling to valid falling (ps) | 593 | 832 | 792 | 448 |
| supply with valid high (uA) | 2.07 | 1.89 | 1.73 | 2.25 |

A release close to a clock edge may or may not count that edge. The first run released at about
the time of an edge and counted 5 at ss_cold and ss_hot.

## What is not met

- Settling within about 110 ns is met at tt and ff_cold for kt of 0.5 and 1 only. At kt = 0.25,
  and at ss_cold for every kt, the loop takes 230 to 330 ns. The filter needs about 10 ns to
  respond at tt and 19 ns at ss_hot, and a 4:1 range of trim gain leaves no unity-gain frequency
  that settles at 0.25 and stays under 20% overshoot at 1.
- The ripple at the integrator's input is 18 to 65 mV, against an aim of 20 mV.
- One loop's own error is about 2.1 ps (1.2 mV) one sigma against about 1 mV. The input pair is
  kept at 50 um2 each because its gate is the filter's last capacitor.
- ref is the filter's 50% level, not VDD/2. At ss_cold it is 0.37 V, and trim reaches only 0.27 V
  below it (half-slope point) while the buffer expects 0.45 V each side.
- The loops' common offset (equal in the three phases, no spur) moves with the corner, from -21 ps
  at ff_cold to +51 ps at ss_hot, which takes trim range.
- A hold puts up to 47 mV on f3, which the loop then corrects after the release.

## Design failures

- **A reference at VDD/2.** Two diode PMOS give VDD/2, but a transmission gate from a rail-to-rail
  phase balances anywhere from 0.3 to 1.2 V depending on its n/p ratio and the corner (ratio of
  NMOS to PMOS current at VDD/2 from 2.6 at ss_hot to 3.9 at ss_cold for L = 0.15 um, up to 9.8 at
  ss_cold for L = 2 um). Against a fixed VDD/2 the loops would settle (VDD/2 - level) / gain away
  from 50%, which is 250 ps or more at tt by that estimate. The reference now copies the gate.
- **Rectification in the later filter stages.** With 0.4 to 0.6 V of ripple on f1, an NMOS resistor
  with its gate at vddd left f3 31 mV below the mean of f1 at tt. Riding its gate on f1 cut that
  to 4 to 9 mV.
- **Differential filter (phase against its complement).** A second gate on an inverted phase
  cancels every systematic offset, but the inverter chain distorted the complement's duty by 6 to
  47 ps and the loop with both paths drew 350 uW at tt, about 1 mW for three. Not taken.
- **Cutting the tail on hold.** The mirror on the ref side needs 50 to 100 ns to restart, and
  trim took a 150 mV kick at every release. The first stage now stays on and its output is
  switched.
- **Large first-stage and second-stage devices.** A 200 um2 input pair loaded f3 so heavily that
  the filter took 49 ns to reach 90% of a step at tt (25.6 ns with 50 um2). A long second-stage
  NMOS (16/8 um) on y added 44 degrees of phase lag to the integrator at 10 MHz. Both were cut
  down.
- **Nulling resistor too large.** With XZ at 0.5/2 um the loop overshot 41% at ss_cold and kt = 1.
  XZ's resistance grows several times there, and the integrator led by about 30 degrees at 5 MHz.
- **A weaker filter bleed.** Tying XFB's gate to ref made the filter's DC gain 1.08 mV/ps but added a
  slow pole, and the closed loop had not settled at 260 ns.
- **The model at W = 0.42 um and L = 19.6 um.** nfet_01v8 of that size returns NaN in the
  operating point at ss_hot and ss_cold. The reference's and the bleed's long devices stay at
  L = 15 um or W = 0.5 um.
- **Reset of the valid flops.** The first cell reset its masters through NOR gates, which store a 1
  in the master. A release while the clock was high then set every flop at the next edge, and
  valid rose 0.9 ns after force_en fell. The masters now reset through NAND gates.
