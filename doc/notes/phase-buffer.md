# Phase buffer

Each ring stage drives one phase buffer, which turns the stage's differential output into a CMOS square wave for the driver chain. The buffer must switch where inp crosses inn, whatever the swing and common mode of the ring, and its own mismatch must stay inside the 2 ps of delay and 2 ps of duty that the budget table of Sultrio architecture (section Budgets) gives each phase buffer.

## How it works

The full-swing ring holds each side between VDDA and a low level 0.5 to 0.9 V below it. Only an NMOS gate can sense that at ss_cold. An NMOS pair there has its tail near 0.65 V, while a PMOS diode load needs about 1.0 V of Vsg at ss_cold (W=16, L=0.15 at 50 uA), so the pair's drains would have to sit below its source. The previous buffer lived with that. Its mirror starved the tail into triode, and its delay then followed the input swing.

We therefore shift the input down before comparing it.

1. Two NMOS followers (XF1, XF2), each loaded by a 40 uA sink on vbn, move inp and inn down by one Vgs. Their gates are all the ring sees, about 7 fF per side.
2. Two PMOS pairs compare the shifted signals. Each is a five-transistor amplifier with an NMOS mirror, and the second is the mirror image of the first, so amp follows inp and amp_b follows inn. Their 80 uA tails come from vbn through XB1 and the PMOS mirror XB2.
3. First inverters turn amp and amp_b into rail-to-rail signals, and a weaker cross-coupled pair (the merge, with nfets half as wide) holds amp_n and amp_bn complementary.
4. One inverter drives out. Its twin drives out_b, which carries a copy of the NAND2 input and wire that out sees, so both amplifiers see equal loads.

The five-transistor amplifier answers one input edge directly and the other through its mirror, a few tens of ps later. The mirror-image amplifier does the same on the opposite edges. Each output edge is therefore made by one fast and one slow amplifier, and the merge sets it near their average. The PMOS pairs use minimum length because a PMOS of L=0.5 needs about 1.37 V of Vsg at ss_cold (W=8 at 50 uA), which leaves no room for the tail. The first inverters use equal n and p widths, which puts their trip low in the swing of amp and centres the output duty cycle at tt (2/2 um gives -0.7 ps, 2/4 um gave -17 ps).

| Port | Use |
|---|---|
| inp, inn | one ring stage's differential output, 7 fF each |
| vbn | gate of the ring's NMOS tail mirrors (L = 1 um, about 4 uA per um) |
| out | CMOS phase, high while inp is above inn, into one force-mux NAND2 input |
| vddd, vss | supply and ground |

## Bias

Only XS1, XS2 and XB1 sit on vbn. They are L = 1 um devices with 28 um of width, so they set 112 uA at the assumed 4 uA/um. The two tails mirror XB1 by 2.5 and carry 80 uA each while their amplifier switches. vbn draws no DC current itself. The table gives the currents that the vbn devices carry at each corner in a DC operating point (development run, inp high, inn 0.7 V lower, bench diode fed at 4 uA/um), and the mean supply current of the running buffer from the corner runs below.

| Corner | XS1 + XS2 + XB1 (uA) | Supply current at 305 MHz (uA) | Power (mW) |
|---|---|---|---|
| tt, 1.8 V, 27 C | 110.0 | 285.7 | 0.51 |
| ss_hot, 1.62 V, 85 C | 104.3 | 268.6 | 0.44 |
| ss_cold, 1.62 V, -40 C | 102.4 | 236.2 | 0.38 |
| ff_cold, 1.98 V, -40 C | 112.3 | 302.4 | 0.60 |
| ff, 1.62 V, 85 C | 107.6 | 290.7 | 0.47 |

The three buffers draw 1.54 mW at tt, against about 1.5 mW in the budget.

## Testbench

benches/pbuf.sp drives inp and inn from two complementary piecewise-linear sources through 2 kohm each, with 5 fF of wire on each input. Each side swings from vdd down by `swing` (0.7 V) with 10 to 90% edges of `edge` (150 ps) at 305 MHz. The sources start at their mid level, as the ring does, and the first edge is a half step. vbn comes from a diode-connected NMOS (L = 1, W = 200 um) fed with 800 uA. It is that wide because its own mismatch would otherwise move the buffer's tail currents. At 20 um it added 2.9 ps to the rise-delay sigma of the 8 samples, and the ring's vbn is common to all three buffers, so such an error makes no spur. The output carries one NAND2 input (nfet and pfet 1/0.15 um) and 10 fF of wire.

The deck prints rise_ps and fall_ps (delay from the inp = inn crossing to out at vdd/2, averaged over four cycles after 5 periods), duty_ps (fall minus rise, the change of the high time), cin_inp_ff and cin_inn_ff (charge drawn through each source resistor over one falling edge, over the swing, less the 5 fF of wire), idd_ua and the output extremes. The runs below used a configuration that included signoff/sultrio.toml and added the bench, with commands of the form `signoff sim CONFIG pbuf --corner tt --samples 8`. The bench is now listed in signoff/sultrio.toml, with no row, so `signoff sim signoff/sultrio.toml pbuf --corner tt --samples 8` repeats them.

## Results

Mismatch at tt, 8 fixed-seed samples (`--corner tt --samples 8`, schematic):

| Figure | Nominal | Mean of samples | Sigma of samples | Budget |
|---|---|---|---|---|
| Rise delay (ps) | 310.6 | 310.8 | 3.47 | 2 |
| Fall delay (ps) | 310.0 | 311.2 | 2.41 | 2 |
| Duty error (ps) | -0.67 | 0.38 | 2.17 | 2 |
| Input capacitance, inp / inn (fF) | 6.94 / 6.92 | 6.94 / 6.92 | below 0.01 | |
| Supply current (uA) | 285.7 | 284.9 | 3.5 | |

With a slower input (0.6 V of swing, 250 ps edges, `--at swing=0.6 --at edge=250p`) the same samples give 3.31, 2.39 and 2.19 ps, so the input slope is not what limits the sigmas.

Corners, no mismatch (`--corner tt,ss_hot,ss_cold,ff_cold`, and `--corner ff_cold --at vdd=1.62 --at temp=85` for the fast, hot, low-supply crossing; the slow, cold, low-supply crossing is ss_cold itself):

| Corner | Rise (ps) | Fall (ps) | Duty error (ps) | Output low / high (V) | Input capacitance (fF) |
|---|---|---|---|---|---|
| tt | 310.6 | 310.0 | -0.67 | -0.02 / 1.85 | 6.9 |
| ss_hot | 372.2 | 375.9 | 3.71 | -0.03 / 1.67 | 7.3 |
| ss_cold | 364.0 | 360.6 | -3.34 | -0.05 / 1.68 | 7.5 |
| ff_cold | 266.4 | 262.4 | -3.98 | -0.02 / 2.02 | 6.8 |
| ff, 1.62 V, 85 C | 316.7 | 315.6 | -1.01 | -0.01 / 1.66 | 7.2 |

Input swing and edge time at tt (`--at swing=0.5,0.6,0.7,0.8,0.9` and `--at edge=100p,150p,200p,250p`):

| Swing (V) | Rise (ps) | Fall (ps) | Duty error (ps) | | Edge (ps) | Rise (ps) | Fall (ps) | Duty error (ps) |
|---|---|---|---|---|---|---|---|---|
| 0.5 | 317.3 | 318.2 | 0.90 | | 100 | 314.8 | 313.6 | -1.15 |
| 0.6 | 312.2 | 312.3 | 0.12 | | 150 | 310.6 | 310.0 | -0.67 |
| 0.7 | 310.6 | 310.0 | -0.67 | | 200 | 309.0 | 309.0 | 0.05 |
| 0.8 | 311.3 | 309.9 | -1.44 | | 250 | 309.3 | 310.2 | 0.89 |
| 0.9 | 313.7 | 311.5 | -2.19 | | | | | |

The delay moves by up to 8 ps over the whole swing range and by up to 6 ps over the edge range, and the duty error stays within 2.2 ps.

## Sizes from the mismatch slope

Every device that carries matching is sized from the kit's slope (5.9 mV um for pfet_01v8, 3.4 mV um for nfet_01v8, sigma of one instance = slope / sqrt(W L)), and the comment beside it in the cell gives its sigma. To find the devices that matter we shifted one gate at a time by 10 mV and reran the nominal tt bench (development deck, not committed). The table gives the magnitude of the delay change per mV and the resulting contribution (sensitivity times sigma) for the largest terms. The dummy devices on out_b, which cannot move out, still read about 0.02 ps/mV, which is the numerical floor of this method. It inflates the small terms, so the root sum of squares (3.4 ps rise, 3.2 ps fall, 4.4 ps duty) overstates what the 8 samples show.

| Device | W / L (um) | Sigma Vt (mV) | Rise (ps/mV) | Fall (ps/mV) | Rise (ps) | Fall (ps) | Duty (ps) |
|---|---|---|---|---|---|---|---|
| XB2 (PMOS tail mirror) | 16 / 1 | 1.48 | 1.03 | 0.94 | 1.51 | 1.38 | 0.13 |
| XB1 (bias from vbn) | 8 / 1 | 1.20 | 1.12 | 1.01 | 1.34 | 1.21 | 0.13 |
| XP1 (pair, amplifier A) | 8 / 0.15 | 5.39 | 0.25 | 0.07 | 1.34 | 0.37 | 1.71 |
| XP3 (pair, amplifier B) | 8 / 0.15 | 5.39 | 0.06 | 0.23 | 0.31 | 1.23 | 1.54 |
| XN2 (mirror, amplifier A) | 2 / 0.5 | 3.40 | 0.30 | 0.07 | 1.03 | 0.22 | 1.26 |
| XN4 (mirror, amplifier B) | 2 / 0.5 | 3.40 | 0.04 | 0.27 | 0.14 | 0.93 | 1.06 |
| XP2 | 8 / 0.15 | 5.39 | 0.17 | 0.04 | 0.92 | 0.23 | 1.15 |
| XT1 (tail A) | 40 / 1 | 0.93 | 0.91 | 0.02 | 0.84 | 0.02 | 0.86 |
| XS2 (follower sink) | 10 / 1 | 1.08 | 0.71 | 0.14 | 0.76 | 0.15 | 0.92 |
| XF1 (follower) | 8 / 0.5 | 1.70 | 0.20 | 0.24 | 0.33 | 0.41 | 0.74 |
| XM11 (first inverter) | 2 / 0.15 | 6.21 | 0.10 | 0.03 | 0.61 | 0.15 | 0.76 |

No single device dominates. The bias branch moves both edges together, the PMOS pairs and the NMOS mirrors move one edge each, and all of them act on nodes that slew on the 80 uA tails.

## What is not met

The rise-delay sigma (3.47 ps) and the fall-delay sigma (2.41 ps) are over the 2 ps budget, and the duty sigma (2.17 ps) is just over it. These are 8 samples, so each sigma is known to about 25%. The minimum-length PMOS pairs that ss_cold forces, and the current that the power budget allows, set this. The three buffers draw 1.54 mW at tt, slightly above the 1.5 mW of the budget.

Current buys matching here. With XB1 doubled (16 um, so 160 uA tails) the same 8 samples gave 2.16, 1.66 and 1.42 ps (rise, fall, duty) at 398 uA, 0.72 mW a buffer and 2.15 mW for three (development run of the testbench deck, tt, seeds 1 to 8). Keeping XB1 and mirroring it five times instead (160 uA tails) gave 2.39, 1.86 and 1.43 ps at 382 uA, and with the followers also cut to 24 uA it gave 3.23, 2.13 and 1.65 ps at 340 uA. The systematic duty error of these variants was about 6 ps and would need the first inverters trimmed again, and their corners were not run. Taking that route means moving about 0.65 mW from elsewhere in the 6 mW of the ring, bias, buffers and input buffer.

The buffer has been run only against ideal sources here. The full-swing ring was not yet available, and with today's small-swing ring the transmitter does not lock (see below).

## Against the present ring

The first-cut ring (0.25 to 0.31 V of swing) is not the buffer's input, and it was run only to see that nothing breaks. The startup bench passes at tt with the new buffer (`signoff sim signoff/sultrio.toml startup --corner tt --samples 0`, start_ns = 20.54, final period 2570 ps). The tx bench at tt (`signoff sim signoff/sultrio.toml tx --corner tt --samples 0`) stops in its post-processing because A rises every 2.58 ns. The new buffer loads each ring output with about 7 fF instead of the previous 68 fF, so the ring runs near 390 MHz at the VCTRL that was centred for the old load. The centring values were generated again with the new buffer and the revised ring before any whole-chain figure in the datasheet was taken.

## Design failures

The figures in this section come from development decks with the same sources and load as the testbench, at tt unless a corner is named, and were not committed.

**Previous buffer.** In this testbench the previous cell (mirror-loaded NMOS pairs with tail gates on the supply) gave 751 ps rise and 701 ps fall at tt, a duty error of -50 ps, 68 fF on each input and 210 uA. Over seeds 1 to 8 its sigmas were 28, 41 and 53 ps (rise, fall, duty). At 0.9 V of swing its delay fell to 521 ps, and at 0.5 V its output did not switch. Its tail current followed the ring's common mode, its 2/0.5 um PMOS mirrors starved the tail into triode, and its 1/0.15 um inverters sat on nodes that slewed for hundreds of ps (development runs, same sources, nominal and seeds 1 to 8).

**NMOS pair with PMOS mirror loads.** Our first cell kept the NMOS pairs at the top, with 4/0.3 um PMOS mirrors and 100 uA tails on vbn. At tt the mirror node sat between 0.38 and 0.80 V and the tail between 0.05 and 0.50 V, so the tail was in triode and the off device still conducted at 0.9 V of swing. The rise delay moved from 217 to 304 ps between 0.5 and 0.9 V of swing. The cause is the headroom described above, and the fix is the follower level shift.

**Slow follower and bias branch.** With 16 um PMOS pairs, the followers slewed on their 40 uA sinks for about 130 ps. We halved the pairs and gave the followers 60 uA. That cell (two 48 uA tails, 4/1 um bias devices) gave 422 ps at tt, and with a 20 um bench diode the 8 samples gave 10.3, 5.7 and 6.9 ps (rise, fall, duty). The sensitivity run put about 4 ps on each delay from the 4/1 um bias pair alone. We doubled XB1, quadrupled XB2, raised the tails to 80 uA and took the current back from the followers (40 uA). With the wide bench diode the sigmas were then 4.5, 2.4 and 4.1 ps.

**Duty error of the merge.** With 1/2 um first inverters the duty error was -8 ps at tt, because the merge averages the two amplifiers only in part, and the duty sigma was 4.1 ps. Doubling the first inverters brought the sigma to 2.7 ps. Setting their n and p widths equal (2/2 um) then moved the systematic error to -0.7 ps at tt and within 4 ps at every corner, with a sigma of 2.2 ps.

**Self-biased loads.** Loading each amplifier with a diode-connected inverter centred the amplifier output on the next inverter's trip, and with weak cross-coupling between the two loads the systematic duty error fell to 0.08 ps. The small load inverters had 11 to 17 mV of threshold sigma on a node slewing at about 4 mV/ps, and the 8 samples (20 um bench diode) gave 19, 14 and 32 ps. Not taken.

**AC coupling.** MIM coupling into inverters biased by a MOS feedback resistor removes the common mode, but the feedback from a rail-to-rail output pulls the average input to the inverter's trip, which pulls the output duty cycle toward Vm/VDD rather than the input's. The one run we made gave -55 ps of duty error and was still moving after 40 ns. Not taken.

**Longer bias devices.** XB1, XB2 and the tails at L = 2 um (four times the area at the same current) cut the rise-delay sigma of the 8 samples from 3.5 to 3.0 ps, but they drew 13 uA more, settled so slowly that the delay still moved by 1.3 ps from cycle to cycle after 30 ns, and left -6.5 ps of duty error at ss_cold. Not taken.
