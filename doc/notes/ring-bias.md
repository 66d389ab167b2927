# Ring bias, second transistor cut

## Design

The ring takes its frequency from the tail current and its swing from its
loads. VCTRL is the gate of every tail in the ring (160/2 um NMOS, 16
fingers), of the replica's tail copy and of the amplifier's bias device, so
there is no mirror between the pin and the tail current. The reference term of
the matching budget (0.15%) is zero in this design, and the pin needs no
current. vbn, the bias output for the phase buffers and duty loops, follows VCTRL through a
2.1 kohm poly resistor (design note "Bias after EN").

Each stage is a Maneatis cell with full steering:

| Device | Size | Why |
|---|---|---|
| input pair | 40/0.15 um, 4 fingers | steers the whole tail with a few hundred mV of input |
| tail | 160/2 um, 16 fingers | 320 um2 gives 0.19 mV (3.4 mV um slope), about 0.15% of the current |
| symmetric loads (diode and vbp device) | 24/0.15 um, 4 fingers | minimum length for the lowest PMOS threshold, which ss_cold needs for headroom; 3.6 um2 gives 3.1 mV (5.9 mV um slope) |
| cross-coupled PMOS pair | 48/0.15 um, 4 fingers | twice a load, it cancels the diode's conductance at balance and pulls the high side to VDDA |
| injection or dummy pair | 4/0.5 um, tail 40/2 um | a quarter of the main tail; the dummies of stages 2 and 3 have both gates at VDDA |
| delay capacitor | MIM 8 x 8 um on each output | linear and free of threshold mismatch |

The replica half-circuit is a copy of one stage's low side: a pair device
with its gate at VDDA, a full tail copy, half a dummy pair, the two loads and
the cross-coupled device that is off on the low side. The amplifier compares
the replica's output with vbp and drives vbp, so the replica's vbp load sits at
the same gate voltage as its diode load. That is the symmetric-load condition,
and an amplifier offset moves vbp by only half of itself. The inputs are
360/0.15 um PMOS devices in weak inversion (54 um2, 0.8 mV each). Their
gates sit one load Vsg below the supply, about 0.5 V at ss_cold, so they take
the short length, whose threshold is the lowest. A 1 pF MIM from vbp to VDDA holds vbp
against the ring's edges and sets the dominant pole.

`en` drives one 200/0.15 um switch that returns the ring's tails. The replica
and the amplifier stay on, through an always-on switch with about the same
drop, so vbp is settled before `en` rises. The price is their current while
`en` is low, about 0.5 mA at tt by the device ratios (not simulated). The ring starts from the `en` edge with the
injection pair unbalanced, as the input buffer holds it while the clock idles,
and `en` low stops it with every output at VDDA.

| Port of sultrio_replica_bias | Use |
|---|---|
| vctrl | tail gate of the replica and amplifier bias |
| en | switches the ring's tail return |
| vbp | amplifier output, gate of the ring's vbp loads |
| vbp_sense | amplifier's inverting input, tied to vbp in the ring; the loop bench opens the loop here |
| vbn | copy of vctrl for the phase buffers and duty loops, through a poly resistor |
| tail_source | switched return of the ring's tails |

The delay cell's tail gate port (vbn) takes vctrl inside the ring, and its
tails return to tail_source.

## Figures

Centring (`python3 benches/centring.py --jobs 2`, schematic, injection off)
gives the values below. The range is the free-running frequency at the ends
of the search range, 0.6 and 1.0 V. The density is that of a 10/1 um NMOS with
its gate on vbn, from an operating point at each corner. A second run of the
generator wrote an identical file.

| Corner | vctrl (V) | 0.6 V | 1.0 V | L = 1 um density on vbn |
|---|---|---|---|---|
| tt | 0.7333 | 64.9 MHz | 1130.5 MHz | 3.25 uA/um |
| ss_hot | 0.7398 | 68.1 MHz | 941.1 MHz | 3.59 uA/um |
| ss_cold | 0.7880 | stopped | 731.8 MHz | 3.76 uA/um |
| ff_cold | 0.7034 | stopped | 1524.6 MHz | 1.76 uA/um |

Rows, each from `signoff sim signoff/sultrio.toml BENCH --corner C --samples 0`
on the schematic (lock with `--at fin=F --at inj_phase=P`, one point a corner):

| Row | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| bias_pm (deg) | 79.9 | 73.7 | 70.9 | 82.9 |
| startup, start_ns | 0 | 0 | 0 | 0 |
| lock_range (%) | 10 | 10 | 8 (10 low, 8 high) | 10 |
| lock, phase error (deg) | 2.2e-4 at 300 MHz, 120 deg | 2.0e-4 at 310 MHz, 240 deg | 3.2e-5 at 310 MHz, 120 deg; 2.5e-4 at 300 MHz, 240 deg | 8.7e-4 at 300 MHz, 0 deg |
| tx fout (MHz), se (%) | 915, 26.56 | 915, 23.39 | 915, 28.04 | 915, 27.79 |

The tx run at tt gives pdc_vdda_mw = 3.03 (ring, bias and input buffer) and
pout 12.45 dBm. With the present phase buffers the tx run at tt shows
spur_fi_dbc = -39.65 and spur_2fi_dbc = -34.51 with no mismatch, -27.64
and -30.62 dBc at ss_hot, and -15.34 and -31.85 dBc at ff_cold, where B and C
reach the core 109 and 105 ps late. At ff_cold the ring swings only 0.33 V a
side, and the present phase buffers turn that into skew. Those whole-chain
figures wait for the new phase buffers. The spur rows with mismatch were not
run in this cut.

Before injection starts, with the input buffer holding the injection pair
unbalanced, the lock bench reads the free-running ring 8 to 14% below 305 MHz
(278.9 MHz at tt, 284.9 MHz at ss_hot, 263.6 MHz at ss_cold), and 335.8 MHz at
ff_cold. Every lock run still settled within 18 ns.

Ring-level decks at tt (ring, bias, the present phase buffers with their
driver-input loads, vctrl 0.7333 V through 1 kohm, the kit's mismatch with
seeds 1 to 8) give:

| Figure | Nominal | One sigma, seeds 1..8 |
|---|---|---|
| free-running frequency, injection off | 304.97 MHz | 1.01% (300.86 to 310.06 MHz) |
| swing a side, free-running | 0.63 V | 0.01 V |
| swing a side, locked at 305 MHz | 0.77 V | 0.01 V |
| skew of B, locked at 305 MHz | -18.8 ps | 20.1 ps |
| skew of C | -3.3 ps | 11.1 ps |
| duty error of A | 5.1 ps | 19.8 ps |
| duty error of B | 14.7 ps | 28.7 ps |
| duty error of C | -8.1 ps | 20.7 ps |
| ring and bias power | 2.98 mW | |

Skew and duty are taken at the ring's differential crossings over the last
20 cycles of a 150 ns run, with injection from the input buffer starting at
40 ns. Every seed locked.

## Where the spread comes from

To split the spread we turned off the mismatch of all devices but one group
(the kit scales a device's threshold draw by 1/sqrt(l w mult), so an instance
parameter mult=1e6 removes it without changing the device) and reran the
free-running deck over seeds 1 to 8 at tt. These runs used the cells one step
before the final ones (the replica's tail and amplifier bias on the switched
return, vctrl 0.73 V), which does not change any device size:

| Group with mismatch | Free-running sigma |
|---|---|
| replica bias (replica loads, amplifier) | 0.42% |
| ring loads | 0.59% |
| cross-coupled pairs | 0.35% |
| input pairs | 0.01% |
| injection and dummy pairs | 0.04% |
| tails | 0.04% (earlier sizes) |

The tails meet their budget with room, and the missing reference mirror costs
nothing. The swing is what spreads. Over the seeds the frequency moves 0.21%
per mV of vbp, a little more than 1/Vsw, so the vbp term needs 0.5 mV where
the replica's loads give about 2 mV. The ring's own loads and cross-coupled
devices move the frequency several times more than d/Vsw predicts, because
the ring does not switch hard. A three-stage ring that adds 60 degrees a stage
has no time to slew and then sit at its levels, and its outputs are close to
triangles that turn before they reach them (0.63 V a side out of the
replica's 0.90 V at tt). The delay then depends on the load and cross-coupled
conductances near balance, not on C Vsw / I alone.

## Design failures

**Plain symmetric loads did not start at tt.** With loads only, the first
sizes gave a stage gain at balance of 3.1 at tt, and the ring sat at its
balance point or swung 0.25 to 0.38 V a side (ring decks at tt, vctrl 0.70 to
0.76 V). The cross-coupled PMOS pair fixes it. The swing grew with its width
against the diode's: 0.38, 0.46, 0.50 and 0.69 V for ratios 0.5, 0.8, 1 and 2.
We kept 2.

**A switch in series with vctrl could not settle at ss_cold.** The first bias
switched vctrl onto the tails' gates (about 15 pF) through a transmission
gate. At ss_cold with vctrl near 0.85 V both devices of the gate sit near
threshold, and vbn was still 12 mV short after 130 ns. The tails now take
vctrl directly and `en` switches their return instead.

**vbp slewed for 100 ns at ff_cold and the centring read the wrong
frequency.** With the amplifier switched by `en`, vbp started from its rest
level and settled only after about 120 ns at ff_cold, so the 80 ns centring
window saw 305 MHz where the settled ring ran at 366 MHz. The replica and
amplifier now stay on while `en` is low.

**The start-up bench failed at ff_cold on the phase buffer, not the ring.**
The startup bench ties `en` to the supply ramp and used to count the rising
edges of the phase buffer's output A. At ff_cold it found none after the ramp.
A diagnostic run of the same deck with the ring's nodes saved showed the ring
running (ap between 1.23 and 1.55 V) while A sat between 1.965 and 1.985 V. The
present phase buffer, made for 0.25 to 0.31 V swings around 1.08 V, does not
resolve the ring's 0.33 V swing around 1.39 V there after a slow ramp.
Halving the injection and dummy tails did not change it. The bench now counts
the crossings of the ring's own differential output A, which is the block
whose start-up the row shows, and start_ns is 0 at every corner. The phase
buffer's behaviour at ff_cold is left to its redesign.

**The matching budget is not met.** The free-running spread is 1.01% one
sigma against 0.25%, down from 11.8% in the first cut, and the ring's own
skew and duty are 11 to 29 ps one sigma against about 2 ps. See the split
above. The ring needs to switch hard for its delay to follow C Vsw / I, or the
frequency-tracking loop of the plan's fallback.

## Longer loads, tried and not taken

The split above put most of the spread in the PMOS loads and the
cross-coupled pairs. With those devices and their replica copies at L 0.25 um
and the same W/L (40/0.25 and 80/0.25 um, 2.8 times the area), the ring needed
more tail current for 305 MHz (VCTRL 0.8042 V at tt against 0.7116 V) and
swung 1.13 V a side when locked, so it reached its levels. Over seeds 1 to 8
at tt (`signoff sim signoff/sultrio.toml phases --corner tt --samples 8`) the
free-running spread fell from 0.59% to 0.17% one sigma, inside the 0.25%
budget, and the ring's own skew and duty sigmas from 12 to 31 ps to 6 to
12 ps, for about 5.6 mW in the ring, bias and input buffer against 2.4 mW.
The whole-chain figures are the spur note's attempt 3.

It was not taken. In the `signoff run signoff/sultrio.toml` on those sizes the
ring no longer locked 6% above 305 MHz at ss_cold (lock_range_pct 0, a row
that the present ring meets), and at the crossing slow_hot_high it failed the
same way. Widening the lock range, for example with a stronger injection
pair, was not tried.

## Phase margin read through a wrapped phase

With the longer loads of the section above, the bias loop's return ratio,
taken at vbp_sense, started at 0 degrees at DC and rose through 180 degrees
near 20 MHz, below its 108 MHz crossover at tt. The break at vbp_sense leaves the replica's own path
(vbp_sense to the replica's vbp load, the replica node and the amplifier's
other input) inside the open loop, and that path adds phase. The bench added
180 degrees to the unwrapped phase and printed pm_deg = 432.7 at tt, which the
row passed. It now wraps the phase into -180 to 180 degrees first, which gives
the distance from -1 at the crossover: 72.7, 69.7, 70.3 and 78.4 degrees at
tt, ss_hot, ss_cold and ff_cold for those sizes
(`signoff sim signoff/sultrio.toml bias_loop --corner C --samples 0`). The
closed loop settled in every startup run (vbn and vbp within 1% of their final
values), which the startup bench checks at every corner. The fix stays for the
present sizes, whose phase does not pass 180 degrees below the crossover.

## Stronger injection pair on the longer loads

This ring was built and measured, and not taken. On it, the transmitter with the previous phase
buffers missed spur_fi_nominal at ss_cold (-27.27 dBc, `signoff sim signoff/sultrio.toml tx
--corner ss_cold --samples 0` in the development tree, no duty loops), against -34.45 dBc for the
ring of attempt 2. At ss_cold the longer loads swing 1.33 V a side and the pairs and tails run in
triode near the bottom, and A lagged B and C by 55 and 67 ps at their differential crossings.
The transmitter keeps attempt 2's sizes with the change of the next section.

This cut takes the longer loads above (40/0.25 and 80/0.25 um, with their
replica copies) and widens the injection tail, so that the ring locks 8% either
side of 305 MHz again. Injection locking's range grows with the injected
current over the tail current, and the ring's larger swing had taken that
ratio down. The replica is halved to pay for the extra current. Every stage's
loads still carry the same current, because the dummy tails of stages 2 and 3
grow with the injection tail and the replica keeps a half-dummy copy.

| Device | Size | Why |
|---|---|---|
| injection and dummy tails | 60/2 um, 4 fingers | 3/8 of the main tail; 120 um2 gives 0.31 mV |
| injection and dummy pairs | 4/0.5 um, 2 fingers, unchanged | 6/0.5 and 12/1 um gave the ring more skew for the same lock range |
| replica pair, tail, half dummy and its tail | 20/0.15, 80/2, 2/0.5 and 15/2 um | half of a stage's low side, same finger widths |
| replica loads and cross-coupled device | 20/0.25 and 40/0.25 um, 2 fingers | half of a stage; 5 um2 gives 2.6 mV each, 1.9 mV on vbp |
| replica switch | 48/0.15 um, 4 fingers | about the drop of the ring's switch at the replica's and amplifier's current |

The input buffer is unchanged, because the injection pair's gates are.

### Figures

`python3 benches/centring.py --jobs 2` gives vctrl 0.8026, 0.7868, 0.8774 and
0.8059 V at tt, ss_hot, ss_cold and ff_cold, where the ring reaches 722.6,
619.0, 465.8 and 860.7 MHz at 1.0 V. For the crossings we ran only
`python3 benches/centring.py --config benches/crossings.toml --corners
slow_hot_high fast_hot_low`, which gives 0.8045 and 0.7614 V. The
slow_cold_low and fast_cold_low values in benches/vctrl_crossings.spice are
still those of attempt 2.

Each row below is `signoff sim signoff/sultrio.toml BENCH --corner C --samples 0 -j 2`
on the schematic (benches/crossings.toml for slow_hot_high, and lock with
`--at fin=300e6,310e6 --at inj_phase=0,120,240`).

| Row | tt | ss_hot | ss_cold | ff_cold | slow_hot_high |
|---|---|---|---|---|---|
| lock_range, low / high side (%) | 10 / 10 | 10 / 8 | 10 / 10 | 10 / 10 | 10 / 8 |
| bias_pm (deg), crossover (MHz) | 70.8, 109 | 67.8, 102 | 69.6, 121 | 76.9, 86 | not run |
| startup, start_ns | 0 | 0 | 271.45 | 0 | not run |
| lock, worst of six points (deg) | not run | not run | 1.268 | 8.0e-4 | not run |
| pdc_vdda_mw, phases bench | 5.342 | 4.071 | 5.977 | 6.211 | |
| same for attempt 3 | 5.583 | 4.260 | 6.101 | 6.466 | |

Note that 10% is the largest offset the lock_range bench tries. At ss_hot and
slow_hot_high the ring locks 8% above 305 MHz with 0.08 and 0.02 degrees of
drift over the last 30 ns, and drifts 17 and 12 degrees at 10%.

The ss_cold start-up time and lock error are much the same with attempt 3's
ring (297.03 ns, and 1.264 degrees at 310 MHz and 0 degrees). In the
start-up run, rerun with its nodes written out, the ring's period is settled
by 988 ns, while vbn fell from 0.910 V at the end of the ramp to 0.884 V at
1300 ns through the transmission gate that then joined it to VCTRL, whose devices both sat
near threshold at ss_cold. The bench read that drift as the start-up time. A poly resistor
replaced the gate (design note "Bias after EN").

### Matching at tt

`signoff sim signoff/sultrio.toml phases --corner tt --samples 8 -j 2`, one
sigma over seeds 1 to 8 with the nominal run in brackets:

| Figure | Attempt 3 | This cut |
|---|---|---|
| free-running error (%) | 0.17 | 0.17 (-0.06) |
| ring skew B (ps) | 6.44 (-18.0) | 6.97 (-22.2) |
| ring skew C (ps) | 7.51 (-8.2) | 7.90 (-7.3) |
| ring duty A (ps) | 6.83 (12.2) | 6.79 (18.5) |
| ring duty B (ps) | 11.98 (14.3) | 13.10 (22.1) |
| ring duty C (ps) | 10.85 (-13.5) | 11.63 (-20.6) |

The free-running spread holds its budget, but the ring's own skew and duty
are up to 9% worse than attempt 3, and their systematic parts grew by up
to 8 ps. At ss_cold the nominal ring skews of B and C are -56.1 and -67.0 ps
against -42.6 and -55.5 ps with attempt 3's pair. The cost follows the
injected current, as the sweep below shows (same seeds and command, every
variant recentred at tt, full-scale replica unless noted). The lock ranges of
the variants came from a shorter development deck (input buffer, ring and
phase buffers, with the lock_range bench's offsets and test).

| Injection tail, pair | pdc_vdda_mw | Free-running | Skew B / C (ps) | Duty A / B / C (ps) |
|---|---|---|---|---|
| 1/4, 4/0.5 um (attempt 3) | 5.59 | 0.17% | 6.44 / 7.51 | 6.83 / 11.98 / 10.85 |
| 5/16, 4/0.5 um, half replica | 5.17 | 0.19% | 6.74 / 7.76 | 6.86 / 12.63 / 11.29 |
| 3/8, 4/0.5 um | 5.96 | 0.15% | 6.86 / 7.79 | 6.71 / 12.85 / 11.47 |
| 3/8, 4/0.5 um, half replica (taken) | 5.35 | 0.17% | 6.97 / 7.90 | 6.79 / 13.10 / 11.63 |
| 3/8, 6/0.5 um | 5.85 | 0.15% | 7.30 / 7.63 | 6.92 / 13.35 / 11.50 |
| 3/8, 12/1 um | 5.82 | 0.16% | 8.03 / 8.10 | 7.68 / 14.92 / 11.93 |

5/16 reached only 6% above 305 MHz at ss_hot, so 3/8 is the smallest tail
that gives 8% at every corner.

### The clock's share of duty error

benches/phases.sp takes the clock's duty as a parameter. With no mismatch and
200 ps edges (`--at duty=0.45,0.5,0.55 --at tedge=200p`), the ring's duty
errors at its differential crossings are, in ps:

| Corner | 45% (A / B / C) | 50% | 55% |
|---|---|---|---|
| tt | -26.0 / -30.7 / 28.4 | 20.5 / 24.6 / -22.9 | 65.4 / 78.7 / -72.9 |
| ff_cold | -24.1 / -34.8 / 28.5 | 17.5 / 25.6 / -21.0 | 57.5 / 84.7 / -68.8 |
| fast_hot_low | -26.9 / -34.8 / 32.0 | 19.7 / 24.5 / -22.8 | 64.9 / 81.5 / -75.3 |
| tt, attempt 3 | -17.9 / -20.8 / 19.4 | 13.6 / 16.0 / -15.1 | 44.1 / 52.0 / -48.7 |

The clock moves each phase's duty by 40 to 60 ps for 5% of its own duty, about
1.5 times what attempt 3 passes, which is the ratio of the injection tails. At
the core's inputs the largest error is 99.3 ps (B at ff_cold, 55%). The duty
loops' range must cover that with the mismatch term on top.

### Power

The extra injection current costs 0.37 mW at tt on its own. The half-scale
replica saves 0.61 mW, and the ring, bias and input buffer now take 5.34 mW
at tt and 4.07 mW at ss_hot, against 5.58 and 4.26 mW for attempt 3.

Smaller delay capacitors were tried and not taken. The MIM carries about 38%
of each output's capacitance (the ring runs at 489.6 MHz instead of 305 MHz at
the same vctrl with 1 x 1 um MIMs), and it is the part that has no threshold
in it. With 4 x 4 um MIMs, recentred at tt with the 3/8 tail, a 6/0.5 um pair and
a full-scale replica, the ring took 4.03 mW, but its free-running spread rose to 0.20% and
its skew and duty sigmas to 9.4 / 8.5 and 7.8 / 16.7 / 13.4 ps. With the loads
and cross-coupled pairs also made 34/0.3 and 68/0.3 um, for the same swing at
the lower current, it took 3.85 mW, and the spread rose to 0.26% (over budget)
and skew B to 11.4 ps. The mean skew of B over the seeds grew from -31 ps to
-41 and -52 ps.

Halving the amplifier's tail as well (20/0.15 um) saved another 0.09 mW but
raised the free-running spread to 0.20%, and 12/1 um mirror devices did not
bring it back (0.21%), so the amplifier keeps its tail.

### What did not work

An injection tail as large as the main one (160/2 um, pair 16/0.5 um) left the
ring without a clean oscillation at ss_cold. Its swing stayed near 0.18 V a
side and the centring search found no 305 MHz between 0.76 and 0.84 V. We did
not look into it further.

## Second pairs switched on the stage inputs

Only stage 1's second pair (the injection pair) steered its current. The dummy pairs of stages 2
and 3 had both gates on vdda, so their current split evenly and stage 1 alone swung further. A
lagged B and C at their differential crossings by 20 and 5 ps at tt and by 52 and 35 ps at
ss_cold (phases bench, attempt 2's ring). The phase buffers then had to cancel that, and the
previous buffer did so only by the luck of its slope-dependent delay.

Now the second pair of stages 2 and 3 switches on that stage's own inputs. A locked clock switches
stage 1's injection pair in step with that stage's inputs, so every stage steers the same current
and the replica, which already modelled the second pair's whole tail on the low side, matches all
three. The centring search runs the ring the same way, with stage 1's injection pair on its own
inputs (bn, bp), and a 1 ns current pulse into ap kicks the balanced ring into oscillation. The
steered current changes the ring's speed at a given vctrl, and with the same phase buffers the
centring values moved by -2.9, -14.7, +9.5 and +0.8 mV at tt, ss_hot, ss_cold and ff_cold
(development tree; the datasheet gives the values with the final buffers).

Ring-level skews of B and C against A, and duty errors, at the differential crossings (phases
bench, development tree, `--samples 0`, with the differential-crossing phase buffers):

| Corner | Skew B / C (ps) | Duty A / B / C (ps) | Swing (V) | Ring and bias (mW) |
|---|---|---|---|---|
| tt | -8.7 / 7.8 | 5.3 / 12.5 / -8.1 | 0.75 | 2.42 |
| ss_hot | -9.2 / 14.9 | 10.1 / 13.0 / -13.0 | 0.79 | 2.15 |
| ss_cold | -4.4 / 23.4 | 14.5 / 19.5 / -17.7 | 1.05 | 2.93 |
| ff_cold | -9.8 / 5.7 | 4.5 / 11.6 / -7.4 | 0.39 | 1.60 |

The change cost lock range at ss_hot. In the CI run at commit 3f6de2f the ring locked 10% below
305 MHz there but not 6% above it (lock_range_pct 0), while tt, ss_cold and ff_cold gave 10, 8
and 10%. With every stage steering its second pair's current, the injection pair's share of
stage 1's steered current is smaller than when the other stages' pairs sat idle. It was found in
the last run of the change and is listed in the pending list, not mended.

What remains has one sign at every corner (B early, C late). B's nodes carry no second pair's
gates (stage 1's injection pair is driven by the input buffer), while A's and C's carry one each,
about 11 fF a side against roughly 150 fF. A dummy gate load on bn and bp is the next step; it was
not tried.

Making the injection pair's own edges as slow as the ring's (weak drivers with 50 fF on inj and
inj_b) was tried and not taken. With a development phase buffer (the previous one with its trim
through a transmission gate) it moved the buffers' skew from -2 to +29 ps at tt, and at ss_hot the ring no longer held its phases (duty errors of 53 ps on all three
phases and skews of 36 and 97 ps).
