# Spurs under mismatch: the ring's control law

## What was seen

At tt with no mismatch the transmitter gives spur_fi_dbc = -37.28 and
spur_2fi_dbc = -54.58, with skew_b_ps = 0.79 and skew_c_ps = -7.94
(`signoff sim signoff/sultrio.toml tx --corner tt --samples 8`, schematic).
Over the 8 fixed-seed mismatch samples of the same run the worst spurs are
-13.7 dBc at fi and -14.13 dBc at 2fi. The skews spread with a sigma near
100 ps and fout ranges from 914.75 to 916.7 MHz, so some samples do not lock
at all.

## Cause

The ring's free-running frequency moves about 0.6% per mV of VCTRL at tt
(centring runs: 330.5 MHz at 0.8486 V, 207.5 MHz at 0.9051 V). VCTRL is set
per corner, not per die, so every millivolt of offset between VCTRL and the
ring's real swing becomes detuning. Two sources are large:

- the replica amplifier's PMOS input pair (12/0.2 um, two fingers), whose
  offset is a few mV one sigma;
- the replica's loads against each ring stage's loads (2/0.15 um PMOS), whose
  threshold mismatch is near 10 mV one sigma.

A locked ring takes up the detuning in the injected stage, so B and C move by
a third and a sixth of the period error. That is about 33 ps for a 3%
detuning, and lock is lost where the detuning passes the lock range.

The loads sit close to threshold because of headroom. At ss_cold (1.62 V,
-40 C) the PMOS threshold is near 1 V and the NMOS pair and tail need about
0.6 V, so the swing cannot give the loads much overdrive. The centring run at
ss_cold found the ring stopped at 0.58 V and centred at 0.5607 V.

## Where the spread comes from

A ring-level deck at tt ran the input buffer, ring, phase buffers and drivers
(each driver into 1.5 pF) with the kit's mismatch on, seeds 1 to 8, VCTRL at
0.8588 V, over the last 20 input cycles of 150 ns. All eight seeds locked.
One-sigma spreads in ps:

| Part | skew B | skew C | duty A | duty B | duty C |
|---|---|---|---|---|---|
| at the driver outputs | 98.1 | 81.5 | 72.3 | 50.5 | 115.3 |
| ring alone (differential crossings) | 75.6 | 57.6 | 60.5 | 61.5 | 70.7 |
| added by the phase buffers | 52.1 | 51.0 | 36.4 | 32.2 | 44.1 |
| added by the drivers | 1.7 | 2.7 | 2.3 | 2.5 | 2.7 |

The free-running frequency with balanced injection spread from 255 to
354 MHz over the seeds (11.8% one sigma, against a budget of 0.25%). The
replica amplifier's offset was 4.8 mV one sigma, and the three tails moved
together by 12.6%. No single device dominated: every ring load, replica load
and the amplifier pair sit near threshold. The fi spur estimated from these
skews and duties with the Fourier series of the majority waveform agrees with
the sign-off figure within 0.5 dB (-37.7 against -37.28 dBc nominal).

## Attempt 1: larger ring, replica and amplifier

Change: ring loads, tails and replica devices four times the area, amplifier
pair 48/0.2 um, phase-buffer pairs 16/1 um, each variant recentred at tt.
Runs: ring-level decks as above, tt, 4 to 8 seeds; no sign-off run. Figures
(worst fi spur estimated from the skews and duties):

| Variant | Ring+bias+buffers | Ring's own sigma, B / C (ps) | Total sigma, B / C (ps) | Worst fi spur |
|---|---|---|---|---|
| first cut (as committed) | 1.29 mW | 76 / 58 | 98 / 82 | -14.8 dBc |
| four times the area | 3.34 mW | 16 / 31 | 93 / 101 | -11.6 dBc |
| same with 10 x 10 um MIM on each ring output | 4.49 mW | 29 / 34 | 48 / 59 | -20.6 dBc |

The larger ring halves its own spread, as the area predicts. The enlarged
phase buffers added 60 to 100 ps of systematic skew. At ss_cold no variant
reached 305 MHz before the ring stopped. At ff_cold the larger ring fell into a
small-swing mode that the buffers could not resolve. None of these cells was
taken into the design.

## What it means

Area alone would need about 2000 times the present size to bring 11.8% down
to 0.25% while the loads sit near threshold. The ring needs either per-die
centring of VCTRL (for example a slow loop on the injected stage's phase
error) or more headroom for its loads. The phase buffer needs a faster
symmetric topology whose delay does not depend on the input swing. The spur
rows stand in signoff/pending with the sign-off figures. One attempt is
recorded here.

## Attempt 2: revised ring and a new phase buffer

Change: the ring of the note "Ring bias, second transistor cut" (tail current
from VCTRL on 160/2 um tails, full-swing stages with a cross-coupled PMOS pair,
vbp buffered at the replica's low level by 360/0.15 um inputs) and the phase
buffer of the note "Phase buffer" (NMOS followers into two mirror-image PMOS
amplifiers biased from vbn, 80 uA tails), recentred at every corner with
`make centring`.

Runs, at tt on the schematic: `make phases` (`signoff sim signoff/sultrio.toml
phases --corner tt --samples 8`, seeds 1 to 8) and its nominal run
(`--samples 0`), and `signoff sim signoff/sultrio.toml tx --corner tt
--samples 8`. One-sigma spreads over the eight seeds, in ps, with the nominal
value in brackets:

| Part | skew B | skew C | duty A | duty B | duty C |
|---|---|---|---|---|---|
| ring (differential crossings) | 21.2 (-20.5) | 12.2 (-4.8) | 21.1 (5.4) | 30.6 (14.1) | 22.4 (-8.0) |
| added by the phase buffers | 13.2 (17.1) | 12.2 (14.8) | 5.9 (4.5) | 16.9 (5.9) | 18.5 (4.9) |
| added by the drivers | 1.9 (0.1) | 1.9 (-0.1) | 2.2 (-4.7) | 3.5 (-5.3) | 2.7 (-4.8) |
| at the core's inputs | 26.9 (-3.4) | 15.6 (9.9) | 24.3 (5.1) | 36.9 (14.7) | 28.8 (-7.9) |

The free-running frequency spread was 0.59% one sigma (11.8% in the first
cut), and the ring, bias and input buffer took 2.40 mW. Worst of the eight
seeds: spur_fi -29.93 dBc (one seed outside the limit) and spur_2fi -21.09 dBc
(five outside) with the schematic core, and -29.83 and -21.00 dBc with the
folded extraction of the drawn core (same command, after the core was drawn). The phase buffers add far more in place than on their own bench
(3.5 ps), because the ring's two outputs are not clean complements: the
buffers see each seed's mismatched single-ended waveforms, not only their
differential crossing. Doubling the buffers' tails (same runs) moved their
share only from 13.2, 12.2, 5.9, 16.9 and 18.5 ps to 11.2, 8.5, 5.2, 15.8 and
14.8 ps, so the ring's own waveforms are the cause.

The ring's note splits its free-running spread by device group: its loads
0.59%, the replica bias 0.42% and the cross-coupled pairs 0.35%. The stages
turn before they reach their levels, so their delay hangs on those PMOS
conductances near balance.

## Attempt 3: longer ring loads

Change: the ring's PMOS loads and cross-coupled pairs, and their copies in the
replica, at L 0.25 um with the same W/L (40/0.25 and 80/0.25 um, 2.8 times
the area), recentred at every corner (`make centring`: VCTRL 0.8042 V at tt).
The phase buffer is the one of attempt 2. A variant with its tails doubled was
also run and not taken: at ss_hot its outputs carried a common duty error of
about 100 ps at the larger ring swing, and pout fell to 9.75 dBm and se to
16.1% (`signoff sim ... tx --corner ss_hot --samples 0`, schematic ring on the
folded extraction of the core); its worst spurs at tt were -32.18 and -24.42
dBc.

Runs at tt as in attempt 2 (`make phases` and its nominal run, schematic):

| Part | skew B | skew C | duty A | duty B | duty C |
|---|---|---|---|---|---|
| ring (differential crossings) | 6.4 (-18.0) | 7.5 (-8.2) | 6.8 (12.2) | 12.0 (14.3) | 10.9 (-13.5) |
| added by the phase buffers | 7.5 (14.7) | 7.5 (21.9) | 4.1 (14.4) | 10.1 (14.2) | 11.2 (15.1) |
| added by the drivers | 1.9 (0.1) | 2.0 (0.2) | 2.4 (-5.6) | 3.8 (-5.6) | 2.6 (-5.9) |
| at the core's inputs | 11.5 (-3.2) | 11.3 (13.9) | 10.8 (21.0) | 16.7 (22.9) | 17.6 (-4.3) |

The free-running spread is 0.17% one sigma, inside its 0.25% budget. The ring
swings 1.13 V a side and reaches its levels, and the ring, bias and input
buffer take 5.58 mW. With the 8 seeds of the tx bench
(`signoff sim signoff/sultrio.toml tx --corner tt --samples 8`, schematic chain
on the folded extraction of the core) spur_fi is met, worst -33.30 dBc, and
spur_2fi is missed, worst -24.91 dBc with three seeds outside the limit; se is
21.4 to 21.8% over the seeds.

Attempt 3 was not taken. In the `signoff run signoff/sultrio.toml` on these
sizes the ring no longer locked 6% above 305 MHz at ss_cold (lock_range_pct
0), a row that attempt 2 meets, and the crossing slow_hot_high failed the same
way (note "Crossings of the ranges", first run). The transmitter keeps the
ring of attempt 2. Its spur figures in the README and datasheet come from the
sign-off run that they name.

## Attempt 4: duty loops, a ring whose stages steer alike, and buffers on the differential crossing

Change, in three parts (design notes "Duty loops, their reference and phases valid", "Ring bias,
second transistor cut" and "Phase buffer"):

- Three duty loops, one a phase. Each low-passes its phase at the core's input, integrates its
  difference from a reference shared by the three, and moves its phase buffer's trim, an offset at
  the buffer's input that moves the rising and the falling edge by the same amount, opposite ways.
  sultrio_valid releases them at the sixteenth edge of a after ring_en, about 60 ns in, and holds
  integrator and filter while the ring is stopped or forced.
- The ring keeps attempt 2's sizes, and the second pairs of stages 2 and 3 now switch on their own
  inputs, so every stage steers the same current. A's lag behind B and C at the ring's differential
  crossings fell from 20 and 5 ps to 9 ps at tt (B early and C late), and from 52 and 35 ps to
  B 4 ps early and C 23 ps late at ss_cold.
- The phase buffers follow the differential crossing (AC coupling, clamp-level trim, NMOS first
  stage and slicer), with their trim pair degenerated to 0.5 to 0.6 ps/mV.

Runs on the extracted core with the rest as schematic, all on the circuits of commit 3f6de2f.
The eight sign-off samples come from `signoff sim signoff/sultrio.toml tx -j 8`, which runs every
row of the tx bench (the same figures as the `signoff run` of CI at that commit):

| Seed | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| spur_fi (dBc) | -35.34 | -38.75 | -33.16 | -37.20 | -33.01 | -36.74 | -37.40 | -36.04 |
| spur_2fi (dBc) | -42.86 | -47.81 | -43.47 | -55.04 | -40.07 | -36.32 | -38.65 | -37.22 |
| least loop headroom (mV) | 262 | 333 | 315 | 317 | 199 | 234 | 301 | 221 |

Both rows are met: worst fi -33.01 dBc and worst 2fi -36.32 dBc against -30, so the aim of -33 dBc
is reached with almost no margin at fi. With no mismatch fi is -43.91, -35.04, -38.15 and -44.43
dBc and 2fi -68.06, -46.55, -38.79 and -55.72 dBc at tt, ss_hot, ss_cold and ff_cold.

REFCLK at 55% duty with 200 ps edges over the sign-off seeds (`make spurs-duty`, that is
`signoff sim signoff/sultrio.toml tx --corner tt --samples 8 --at duty=0.55 --at tedge=200p`):

| Seed | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| spur_fi (dBc) | -35.66 | -37.96 | -33.30 | -37.58 | -33.39 | -37.05 | -36.71 | -35.89 |
| spur_2fi (dBc) | -41.05 | -44.98 | -48.47 | -43.56 | -38.56 | -37.02 | -36.49 | -37.10 |
| least loop headroom (mV) | 239 | 309 | 298 | 280 | 163 | 238 | 266 | 188 |

Worst of the eight at 55%: fi -33.30 dBc, 2fi -36.49 dBc, and the least headroom 163 mV.

Another draw, seed 11 (`signoff sim signoff/sultrio.toml tx --corner tt --samples 8 --seed 11
--at duty=0.5 --at tedge=100p`, the first samples of the 32-sample draw that the plan asks for):
its first three samples gave fi -38.13, -34.49 and -39.69 dBc and 2fi -36.70, -34.45 and -49.04
dBc, with at least 224 mV of headroom. The run was stopped there, and the 32-sample draw was not
run, because the machine was needed for the sign-off run; the review's other draws remain to be
run.


`make phases` on the same circuits (`signoff sim signoff/sultrio.toml phases --corner tt
--samples 8`, trim held at mid, so the loops are open) splits the edges at the core's inputs by
part. One sigma over the eight seeds, in ps:

| Part | skew B | skew C | duty A | duty B | duty C |
|---|---|---|---|---|---|
| ring (differential crossings) | 16.4 | 11.8 | 16.3 | 27.4 | 19.0 |
| added by the phase buffers | 21.0 | 24.5 | 45.2 | 31.8 | 39.4 |
| added by the drivers | 3.2 | 2.9 | 2.2 | 2.5 | 3.9 |
| at the core's inputs | 21.9 | 26.0 | 49.6 | 31.8 | 31.4 |

The free-running spread is 0.45% one sigma. Most of the buffers' share is an offset at their
input, which moves a phase's rising edge one way and its falling edge the other. It shows in both
the skew and the duty columns, but it leaves the phase's centre in place, and the loop takes it
out with the duty. What the loops leave is the spread of the centres (rising edge plus half the
duty error, against A's): 6.3 ps one sigma for B and 7.1 ps for C over the same eight seeds, near
the plan's 5.7 ps for each edge. The buffers' own spread is still about ten times the plan's
3 ps, and the buffer note puts it in the slicer's minimum-length mirrors.



### What was tried on the way

- Attempt 3's longer loads with an injection tail of 3/8 (ring note, "Stronger injection pair")
  met lock_range everywhere but missed spur_fi_nominal at ss_cold, -27.27 dBc, against -34.45
  for attempt 2's ring. That was before the second pairs were switched, which removed most of the
  same lag on attempt 2's ring. Attempt 3's loads with switched second pairs were not run.
- The first differential-crossing buffer on attempt 2's ring gave a nominal fi of about -30.7
  dBc at tt (estimate from the phases bench's edges): it showed the ring's own lag of A, which the
  previous buffer had cancelled by the shape of its delay against slope.
- Trims added to the previous buffer (phase buffer note, "Earlier buffers") either lacked range or
  made fi miss at ss_hot and ss_cold (-29.59 and -25.35 dBc with the loops running) through 20 to
  30 ps of buffer skew on A.
- The first trim pair's gain of 2 to 5 ps/mV put the loops in a limit cycle at tt and ff_cold.
- Phases valid after four edges released the loops while the ring was still starting.

## Where this leaves the spur rows

Attempt 4 meets both rows over the sign-off's eight samples, but not fi over a wider draw (next
section), so spur_fi stands again in the pending list as the row spur_fi_samples32. It cost a met row: in the CI run at
3f6de2f the ring no longer locked 6% above 305 MHz at ss_hot (lock_range 0% there), after its
second pairs began to switch. That row now stands in the pending list. The 2fi spur now follows only what
the loops leave, and fi the centres of the three phases, which the loops do not move. The worst
fi of the eight sign-off seeds, -33.01 dBc, sits at the aim of -33 dBc, so the next gain is in
the centres: B's nodes carry no second pair's gates while A's and C's do (ring note), and the
remaining skew has one sign at every corner.

Before attempt 4, the plan's fallback, a frequency-tracking loop, was sketched and not completed.
It would correct only the free-running spread, which attempt 3 brought inside its budget. Its
phase detector needs the averages of two XOR outputs to agree within about 0.1% of the supply. A
charge pump that steers one tail current had a 13% offset, because the steering pair sits in
triode while both XORs are high and its mirror's gain error maps one to one onto detuning.
Filters made of transmission gates shifted the average of a 1.14 V input down to 0.65 V, and the
specification allows no linear resistor (development decks at tt with ideal-edge phase sources).

## A wider draw: 32 samples

The row spur_fi_samples32 holds the tx bench's fi spur at tt to -30 dBc over the 32 fixed-seed
samples 1 to 32, of which the sign-off's eight are the first. On the circuits of commit 91088f5
(vbn through its poly resistor; `signoff sim signoff/sultrio.toml tx --corner tt --samples 32`,
outside CI, and the same figures in the CI run at bd934b5) two samples miss and one sits on the
limit:

| Sample | 20 | 24 | 10 | 13 | 27 | 12 | 22 | 5 |
|---|---|---|---|---|---|---|---|---|
| spur_fi (dBc) | -26.86 | -29.82 | -30.00 | -30.55 | -30.73 | -31.48 | -32.41 | -32.97 |
| centre of B, of C against A at the core (ps) | -29.3, -3.5 | 10.0, -11.9 | -5.0, 16.6 | -20.4, -4.9 | -20.4, -10.0 | -7.9, 11.0 | 16.0, 12.0 | 15.2, 10.5 |

2fi holds in all 32 (worst -34.39 dBc, sample 13), and the loops' least headroom is 183 mV. The
centre of a phase is the mid-point of its rising and falling edges at the core's input (the tx
bench's skew plus half the difference of its high time from A's); over the 32 samples B's centre
sits 5.7 ps early on average with 9.9 ps one sigma, and C's at -0.1 ps with 8.0 ps.

Where the centres spread, from the phases bench (ring, phase buffers with trim at mid, drivers and
the final inverters; `signoff sim signoff/sultrio.toml phases --corner tt --samples 16`, outside
CI), each block's own shift of the centres of B and C against A:

| Block | B mean, sigma (ps) | C mean, sigma (ps) |
|---|---|---|
| ring, at its differential crossings | -6.3, 2.5 | 0.2, 2.3 |
| phase buffers | 5.2, 9.3 | 2.0, 6.9 |
| drivers | 0.1, 1.9 | -0.3, 2.0 |
| at the core's input | -0.9, 8.0 | 1.9, 7.4 |

The phase buffers carry most of the spread; the ring's detuning and its stages' mismatch give
2.3 to 2.5 ps, and the ring's own B early by 6.3 ps is its systematic lag. In the transmitter the
loops' trims add to the buffers' part, because a trim moves a centre by a few percent of the high
time it corrects (phase buffer note).

### Which devices move a buffer's centre

Each gate of buffer B in the phases bench was shifted by 10 mV in turn through a source in series
with it (a development copy of the bench's own deck at tt with no mismatch, run directly in
ngspice, 36 runs; not committed). The shift of B's centre against A's at the buffer's output, per
mV, times each device's sigma Vt from the kit's slopes (3.4 mV um NMOS, 5.9 mV um PMOS), gives its
part of the centre's spread. The largest:

| Device | Size (um) | sigma Vt (mV) | centre (ps/mV) | centre sigma (ps) | duty sigma (ps) |
|---|---|---|---|---|---|
| XP4, slicer PMOS mirror | 8/0.15 | 5.4 | 0.40 | 2.17 | 8.5 |
| XP2, slicer PMOS diode | 8/0.15 | 5.4 | -0.29 | 1.55 | 6.7 |
| XP1, slicer PMOS diode | 8/0.15 | 5.4 | -0.26 | 1.42 | 6.3 |
| XP3, slicer PMOS mirror | 16/0.15 | 3.8 | 0.35 | 1.34 | 5.7 |
| XN1, slicer NMOS diode | 2/0.15 | 6.2 | 0.18 | 1.11 | 9.6 |
| XI1, XI2, inverter on slice | 0.5/0.15, 1/0.15 | 12.4, 15.2 | -0.09, 0.07 | 1.05, 1.00 | 2.4, 2.3 |
| XT1, first-stage tail | 18/1 | 0.8 | -1.12 | 0.90 | 0.1 |
| XL1, XL2, first-stage loads | 2.5/0.3 | 6.8 | 0.12, 0.13 | 0.83, 0.90 | 3.7, 4.0 |
| XN2, slicer NMOS mirror | 4/0.15 | 4.4 | -0.16 | 0.70 | 7.9 |
| XT4, slicer tail | 36/2 | 0.4 | -1.65 | 0.66 | 0.0 |

Their root sum of squares over all 35 devices is 4.2 ps of centre for one buffer, 6.0 ps for B
against A, against 9.3 ps in the phases bench, which also carries each mirror's current factor.
The slicer's mirrors and the inverter on slice give 3.9 of the 4.2 ps.

### Attempt 5: slicer at twice the width and current

XQ1, XQ2 12/0.15, XT4 36/1 (about 116 uA), XP1, XP2, XP4 16/0.15, XP3 32/0.15, XN1 4/0.15, XN2
8/0.15, XI1 1/0.15 and XI2 2/0.15, so each sigma Vt falls by the square root of 2 at the same
current density, for about 0.38 mW more from VDDD at tt. Runs outside CI:

| Figure | before | attempt 5 |
|---|---|---|
| phases bench, 16 samples: buffer part of B's, C's centre, sigma (ps) | 9.3, 6.9 | 6.4, 5.3 |
| tx, 32 samples: centre of B, C at the core, sigma (ps) | 9.9, 8.0 | 7.7, 5.9 |
| tx, 32 samples: worst spur_fi (dBc), samples above -30 | -26.86 (20), 2 | -28.04 (20), 1 |
| loop_overshoot at ff_cold, no mismatch (%) | 16.1 | 69.8 |
| loop_overshoot_refclk_duty at ss_hot, 45% (%) | 19.4 | 61.9 |
| loop_overshoot_refclk_duty at ff_cold, 45% (%) | 15.6 | 74.3 |
| spur_fi_nominal at ss_cold (dBc) | -38.44 | -35.56 |

The centres tightened, but the row still missed, and the change broke loop_overshoot at ff_cold,
a met row, and made the listed miss loop_overshoot_refclk_duty several times worse. The slicer
pair's doubled gates slow the first stage's outputs, which raises the trim's gain, and the loops,
released before the ring has locked, swing further. Left out.

### Attempt 5b: the same with the slicer pair at its first size

XQ1 and XQ2 back at 6/0.15 on the doubled tail, so the first stage sees its old load. At ss_hot
and ff_cold (no mismatch, REFCLK at 45% and 50% with 100 and 200 ps edges) loop_overshoot reached
54.3% at ss_hot with 45% and 200 ps edges (19.4% before) and 34.5% at ss_hot at 50% (115.9%
before); ff_cold gave 15.1 to 79.0%. The row loop_overshoot_refclk_duty would again be worse by far
more than a tenth. Left out; the wider draw was not run on it.

### Do the overshoot rows move with EN's phase?

A check of whether the overshoot figures that stopped attempts 5 and 5b are an accident of where
EN falls against REFCLK. Development copies of the tx runs of `signoff sim signoff/sultrio.toml tx
--corner ss_hot,ff_cold --samples 0` (circuits of c6f58bb, no mismatch) were run directly in
ngspice with EN's rise moved a quarter, a half and three quarters of a REFCLK period later (not
committed). loop_overshoot_pct:

| Run | EN at 1 ns (the bench) | +1/4 period | +1/2 period | +3/4 period |
|---|---|---|---|---|
| ss_hot, 50% | 115.9 | 123.0 | 110.9 | 111.6 |
| ss_hot, 55%, 200 ps edges | 33.1 | 35.0 | 35.2 | 35.5 |
| ff_cold, 50% | 16.1 | 17.4 | 18.0 | 18.0 |
| ff_cold, 55%, 200 ps edges | 28.4 | 29.4 | 29.9 | 30.0 |

EN's phase moves them by up to 7.1 points (123.0 against 115.9 at ss_hot), which is up to 12% of
a figure's value (18.0 against 16.1 at ff_cold), and fi by 0.5 dB at most. So EN's phase alone can
move a figure by about a tenth, but not by the factors seen in attempts 5 and 5b (16.1 to 69.8% at
ff_cold), which came from the buffer change itself. No circuit was changed here, and this is not
counted as an attempt.

What attempts 5 and 5b show is that the buffers' centres follow their slicer's mirrors, and that
any change of the buffer's delay moves the loops' release transient, which the overshoot rows
read while the loops are released before lock. Attempt 6 tries a release after lock as well.

### Attempt 6: slicer mirrors at four times the width, and a later release

The issue that took over this fault asked for a third attempt at the buffers' centres. It allowed
the loops' release to wait until the ring has locked, where the new sizing moved the release
transient, and it asked that every met row stay met, loop_overshoot at tt, ss_cold and ff_cold
and lock_en among them. All runs below are outside CI, on development trees made from commit
5fd7bf3 with only the change that each names, and none of them is committed.

**Sizing.** XP1, XP2 and XP4 32/0.15, XP3 64/0.15, XN1 8/0.15, XN2 16/0.15, XI1 2/0.15 and XI2
4/0.15: four times the widths, so each sigma Vt halves (kit slopes 5.9 mV um PMOS, 3.4 mV um
NMOS). The tail XT4 carries four times the current, which keeps the current density and the
mirrors' headroom at ss_cold. The slicer pair XQ1, XQ2 stays at 6/0.15 so that the first stage
sees its old load, since in attempt 5 a doubled pair raised the trim gain. With XT4 at 144/2 the
buffer draws 854 uA against 305 uA at tt on its own bench, and it is about 40 ps faster (rise 289
against 329 ps, fall 304 against 345 ps; `signoff sim signoff/sultrio.toml pbuf`). The transmitter
takes 77.4 mW against 75.4 mW at tt.

| Figure, XT4 at 144/2 | before | attempt 6 |
|---|---|---|
| phases bench, 16 samples: buffer part of B's, C's centre, mean and sigma (ps) | 5.2, 9.3; 2.0, 6.9 | 1.1, 3.7; 1.3, 3.3 |
| phases bench, 16 samples: B's, C's centre at the core, mean and sigma (ps) | -0.9, 8.0; 1.9, 7.4 | -4.4, 3.9; 0.7, 3.9 |
| pbuf bench, 8 samples: sigma of the buffer's centre (ps) | 4.09 | 1.65 |
| tx, 32 samples: centre of B, C at the core, mean and sigma (ps) | -5.7, 9.9; -0.1, 8.0 | -5.4, 5.3; -0.2, 4.3 |
| tx, 32 samples: worst spur_fi (dBc), samples above -30 | -26.86 (20), 2 | -31.91 (20), 0 |
| tx, 32 samples: worst spur_2fi (dBc) | -34.39 (13) | -34.99 (13) |
| tx, 32 samples: least loop headroom (mV) | 183 | 217 |

The runs were `signoff sim signoff/sultrio.toml phases --corner tt --samples 16` and `... tx
--corner tt --samples 32`; the "before" column comes from the same benches in the sections above
(the phases figures were run again on 5fd7bf3 and gave the same values). The next worst fi samples are -32.60 (23) and -32.84 dBc (30), and
samples 24 and 10 moved from -29.82 and -30.00 to -39.22 and -38.10 dBc. Sample 20 still leads,
because B's centre there sits at -16.9 ps and most of that is the mean. The buffers' own +5.2 ps
on B fell to +1.1 ps, so the ring's lag of B (-6.3 ps, the second pairs that B's nodes lack) now
shows at the core. So the sizing does what it was meant to do for the spur.

**What it did to the met rows.** Each variant was run with no mismatch at the four corners with
REFCLK at 45%, 50% and 55% (`signoff sim signoff/sultrio.toml tx --corner tt,ss_hot,ss_cold,ff_cold
--samples 0`) and, from the second variant on, through the lock_en bench at the four corners. The
loops were released at the sixteenth edge of A unless a row says otherwise.

| Variant | loop_overshoot at 50%: tt, ss_hot, ss_cold, ff_cold (%) | worst at 45% or 55% (%) | other rows |
|---|---|---|---|
| before (CI run at 91088f5) | 9.6, 115.9, 11.6, 16.1 | 33.1 (ss_hot) | lock_en 1.644 deg (CI run at e713025) |
| XT4 144/2 | 10.4, 34.1, 11.5, 19.2 | 52.8 (ff_cold, 55%) | lock_en 26.39 deg at ss_hot and 310 MHz, 2 of 8 runs above 10 deg |
| XT4 72/1 | 9.9, 37.9, 11.6, 95.3 | 75.5 (ss_hot, 45%) | lock_en 1.791 deg |
| XT4 90/1 | 13.6, 35.5, 11.9, 21.6 | 79.9 (ff_cold, 45%) | lock_en 2.592 deg |
| XT4 144/2, release at the 32nd edge | 33.4, 77.1, 18.3, 31.8 | 69.6 (ss_hot, 55%) | spur_2fi_refclk_duty -28.97 dBc at ss_cold, 55% |
| XT4 90/1, release at the 24th edge | 17.3, 41.6, 13.0, 59.8 | 41.9 (ff_cold, 45%) | spur_2fi_refclk_duty -30.54 dBc at ss_cold, 55% |

- **XT4 at 144/2** has four times the first tail's gate area on vbn, about 4.5 pF more for three
  buffers. vbn reaches VCTRL through the poly resistor, so after EN the tails' bias settles more
  slowly, and lock_en broke. The lock_en figure comes from `signoff run signoff/sultrio.toml` on
  that tree. Every other row that is met today stayed met in that run. The flow rows are the
  exception: they could not run there, because that tree's flow had not been built.
- **XT4 at 72/1** has the first tail's gate area at the ring's tail length. It keeps lock_en, but
  it carries about a fifth less current than 144/2 (the buffer draws 713 against 854 uA at tt)
  and is 20 ps slower. loop_overshoot at ff_cold rose to 95.3%: loop A's trim ends 0.2 mV from
  where it was held and moves 19 mV past that on the way.
- **XT4 at 90/1** matches 144/2's delays within 2 ps at tt, ss_hot and ff_cold on the pbuf bench,
  and keeps lock_en. loop_overshoot at ff_cold is 21.6%: loop B's trim ends 0.2 mV from where it
  was held and moves 4.3 mV past that. The wider draw was not run on it.
- **A release at the 32nd edge** (a sixth flop in sultrio_valid, release at 112 to 117 ns) comes
  after lock at every corner: the carrier moves 2.3 to 4.2 deg after the release, against 26 to
  49 deg at the sixteenth edge. But in the trims' waveforms each trim first moves 5 to 20 mV the
  wrong way, because the filter was held at ref and must charge to the phase's level (duty-loop
  note). The loops then need more than 180 ns, so at 300 ns the value that the overshoot is read
  against is not a settled one, and at ss_cold, 55%, 2fi rose above -30 dBc.
- **A release at the 24th edge** (the counter's fourth and fifth flops into a NAND, release at 85 to
  91 ns) lies between the two. At 50% it reads worse at every corner than the sixteenth edge with
  the same tail.

**Why none holds ff_cold.** At ff_cold the loops' settled trims lie within a few mV of their held
value, so the step is below the 20 mV floor. The row then fails any excursion past the final value
above 4 mV, which is about 2 ps of high time. Released at the sixteenth edge, the loops integrate
the ring's lock transient (the carrier still moves about 30 deg after the release at ff_cold), and
a 2 ps excursion is well inside what that transient can leave. Each change of the buffer's delay
reshapes the transient: 16.1% before, and 19.2 to 95.3% with the three tails above. A later release
trades the lock transient for the hold's restart and for less time to settle in the 300 ns run.
The row would come free with a filter that follows the phase through the hold and loops that
settle well inside the run. Those are changes to the duty loops, which this issue leaves out.

**Outcome.** Attempt 6 is left out: no variant keeps loop_overshoot at ff_cold and lock_en met
together. The circuits stay as they were, and spur_fi_samples32 stays in the pending list at
-26.86 dBc. Three attempts stand behind it: 5, 5b and 6. The best figure on the 32-sample draw is
-31.91 dBc, from attempt 6 with XT4 at 144/2, which broke lock_en.
