# Drawn output stage

The core (sultrio_core) is drawn by one Magic script, layout/sultrio_core.tcl, from the PDK's own device generators (sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8 through magic::gencell). Every device keeps the schematic's size: one generator instance per schematic device, with 5 um fingers for the stacks and final inverters. `make layout` writes build/layout/sultrio_core.gds, `make fold` extracts it and folds the fingers back (see "Extraction and folding" below), and `make layout-plot` draws doc/plots/core_layout.png from the GDS. The picture is generated, so it is rebuilt rather than edited.

## Floorplan

The stage is three identical slices side by side, 168 um apart. Slice k holds the stacks PU k and PD k and the final inverter of phase k (A, B, C for k = 1, 2, 3). Inside a slice the rows are, from the top:

| Row (centre) | Devices | Top half of the row | Bottom half of the row |
|---|---|---|---|
| 72 um | PU supply-side pfet, nf 300 | vddpa | mid_pu k |
| 62 um | PU drain-side pfet, nf 300 | mid_pu k | drn |
| 44 um | PD drain-side nfet, nf 100 | drn | mid_pd k |
| 34 um | PD supply-side nfet, nf 100 | mid_pd k | vss |
| 6 to 33 um | the three gate trunks (met5, 8 um wide, over the inverter rows) | | |
| 14 um | final inverter nfet, nf 88 | vss | ab, bb or cb |
| 4 um | final inverter pfet, nf 176 | ab, bb or cb | vddd |
| -6 to -31 um | seven sense gates | | |
| -34 to -46 um | rails: vss, vddpa, sns_mid, sns_drn (met5) | | |

Each device has its even source/drain stripes strapped on met2 over its upper half and its odd stripes over its lower half, each strap under a met3 plate. Neighbouring rows share a net at their common edge, so the plates merge into horizontal met3 bands: vddpa, drn, vss and vddd run the full width of the core, and the middle nodes and inverter outputs stay within their slice. The drain bus is therefore a met3 band about 18 um tall and 520 um long, fed by all six stacks along its length. Every stack keeps its drain-side device next to drn and in the same place in every slice, and the slices repeat the schematic's A to B to C rotation.

The generator contacts the gates alternately above and below the fingers. Its gate pads are strapped by met1 and met2 bars above and below each device, and a met2 bar on the left joins the two. The stack pfets share one n-well, tied to vddpa at the supply-side devices, so the drain-side pfets take vddpa through it. Every port is labelled on metal in the top cell, and so are the inner nets that the sense bench probes (mid_pu1 to mid_pd3) and the gate buses (ab, bb, cb).

## Gate buses

One procedure (gate_bus) draws all three buses. Each bus is a met5 trunk over the whole width, a met4 riser from its inverter's output band up to the trunk, and four met4 risers from the trunk up to the left-hand gate bars of the stack devices it drives: the drain-side PU of its own slice, the supply-side PU and drain-side PD of the next slice, and the supply-side PD of the slice after that. The trunks lie between the inverters and the stacks, so the riser from the inverter and the riser to a gate add up to the same vertical length whichever trunk is used. The risers to the four devices land in four fixed slots in each slice's left margin.

Extraction is capacitance only, so the buses' resistance is estimated from their squares. Sheet resistances are from the extraction section of the PDK's Magic technology file: 0.125 ohm/sq for met1 and met2, 0.047 ohm/sq for met3 and met4, 0.029 ohm/sq for met5 and 48.2 ohm/sq for poly. The vertical part (1.6 um wide met4, inverter to landing) is the same for every bus:

| Stack gate | Vertical length | Vertical resistance |
|---|---|---|
| PU supply-side | 65.5 um | 1.92 ohm |
| PU drain-side | 58.5 um | 1.72 ohm |
| PD drain-side | 37.5 um | 1.10 ohm |
| PD supply-side | 30.5 um | 0.90 ohm |

Along the trunk the three buses are not exact copies, because a row of three slices has two ends: the bus of C has to run back from slice 3 to slice 1. Trunk resistance from the inverter's riser to each landing:

| Bus | PU drain-side | PU supply-side | PD drain-side | PD supply-side |
|---|---|---|---|---|
| ab (A) | 0.10 ohm | 0.51 ohm | 0.52 ohm | 1.14 ohm |
| bb (B) | 0.10 ohm | 0.51 ohm | 0.52 ohm | 0.69 ohm |
| cb (C) | 0.10 ohm | 1.32 ohm | 1.31 ohm | 0.69 ohm |

With about 1.08 fF per um of stage gate (1.63 pF for each PU device and 0.54 pF for each PD device), the Elmore delay of the trunk is at most 1.7 ps on A, 1.1 ps on B and 3.4 ps on C, at C's gates in slice 1. That is a systematic difference of about 2 ps between buses, which the capacitance-only extraction can't show. The trunks were widened to 8 um to keep it there. Inside each device the gate bars add the same delay on every bus. The stack and inverter devices have met2 gate bars 1.85 um wide, so a PU device's bar is 144 um long and 9.7 ohm end to end, which puts about 4 ps of RC across the 150 fingers that each bar feeds, and less than 1 ps on an nfet.

## Figures

| Figure | Value | Run |
|---|---|---|
| sultrio_core.area_um2 | 66,066 um2 | `signoff run signoff/sultrio_core.toml --only drc,lvs` |
| sultrio_core.wiring_fF | 8,768 fF | `signoff run signoff/sultrio_core.toml` (SIGNOFF PASS, with core_pout worst 10.567 dBm at ss_hot) |
| Wiring capacitance on ab, bb, cb | 1,275, 1,307 and 1,245 fF | sum of the capacitors on each net in the extraction of `make fold` |
| DRC (KLayout and Magic) | no errors | `signoff run signoff/sultrio_core.toml --only drc,lvs` |
| LVS | match | same run |

The core bench (benches/core.sp, `make core CORNER=...`) drives a, b and c from three 305 MHz sources, 120 degrees apart with 100 ps edges, each through 19 ohm, into the L-match and the AC-coupled 50 ohm load, with every sel low. The 19 ohm is the last driver stage's 3/4 VDD / Idsat at tt and 1.8 V (18.4 ohm for XM21 at 73.4 mA, 19.7 ohm for XM22 at 68.5 mA). Idsat came from a DC sweep of those two devices alone in ngspice, at tt and 27 C with the sign-off model header, gate at full drive and drain at VDD. Their linear on-resistance is lower (5.4 ohm and 9.5 ohm at 50 mV), but a stage charging several picofarads spends most of its edge in saturation. A second, short run with the three phases aligned measures each bus's delay from its input edge to the bus's crossing of VDD/2, averaged over rising and falling edges. All figures below are on the folded extraction of the final layout.

| Corner | pout_dbm | pdc_mw | bus delay A, B, C | bus_skew_ps | CPU |
|---|---|---|---|---|---|
| tt | 12.361 | 60.80 | 57.42, 57.37, 57.17 ps | 0.25 | 54 s |
| ss_hot | 10.567 | 45.47 | 72.57, 72.51, 72.28 ps | 0.29 | 57 s |
| ff_cold | 13.981 | 79.10 | 41.82, 41.77, 41.59 ps | 0.22 | 58 s |

Each row is `signoff sim signoff/sultrio_core.toml core --corner CORNER --samples 0`, and CPU is the user time of that whole call. The bus skew there is the capacitance part only, so the resistive estimate above comes on top of it.

With the core's layout in signoff/sultrio.toml, the transmitter benches (`signoff sim signoff/sultrio.toml BENCH --corner CORNER --samples 0`, at tt unless named) gave the figures below. The rest of the chain is still schematic there.

| Bench | Figures | CPU |
|---|---|---|
| tx | pout_dbm 12.389, se_pct 23.859, pdc_mw 72.66, fout_mhz 915, spur_fi_dbc -36.78 | 136 s |
| sense | ron_error_pct 0.324, wrong_branch_states 0 | 72 s |
| tx at ss_hot | pout_dbm 10.625, se_pct 21.047, pdc_mw 54.87, spur_fi_dbc -40.61 | 137 s |

The sense bench still finds the middle nodes on the extraction, because they are labelled in the layout. The lock and lock_range benches were not run on the drawn core.

## Extraction and folding

Magic extracts every gate finger as a transistor: 3,227 transistors and 172 capacitors for this core, against 46 transistors in the schematic. Before the layout key went into signoff/sultrio.toml, one tx run at tt was timed on that first extraction (a scratch copy of signoff/sultrio.toml with the core's layout, `signoff sim COPY tx --corner tt --samples 0`). It did not finish: signoff stopped it at its limit of 30 minutes for one run, after 30.5 CPU minutes. The schematic tx run takes about 110 CPU-s, so the unfolded extraction is far past the 5 CPU minutes that one run may take, and it needed 2.8 GB of memory. The core bench alone on the same extraction was stopped after 9.4 CPU minutes without finishing.

So the benches simulate our own extraction. `make fold` runs `signoff extract` through layout/extract.toml, a configuration with no `extracted` key, and sultrio/fold.py merges the fingers that share gate, bulk, model, length and width and connect the same two nets, in either order, into one device with nf fingers and summed w, ad, as, pd and ps. Magic's capacitors are kept as they are. The result has the schematic's 46 transistors, and sign-off checks that it matches the schematic and holds Magic's capacitance. tests/test_fold.py covers it on a small extracted fragment (tests/cases/fold_fingers.spice).

## Layout fault

tests/faults/pd_out_of_rotation.patch moves each drain-side PD landing one slice too far in gate_bus, so every PD stack takes one phase on both gates and the rotation is lost. The layout stays DRC clean, and LVS fails on the three PD stacks. This was checked by hand on a copy of the project with an earlier version of the layout (`make layout`, then `signoff run signoff/sultrio_core.toml --only drc,lvs`: DRC passed, LVS failed), and the faults check of `signoff run signoff/sultrio_core.toml` catches it on the final one.

## Problems met

- The first draw had about 9,000 DRC errors, 7,723 of them KLayout's met3 enclosure of via2. Magic's via2 and via1 areas need metal beyond them on at least one side, and metal wider than 3 um needs 0.28 um of met2 and 0.4 um of met3 spacing, while our gate bars, straps and bands were drawn at the minimum. The source and drain straps now keep 0.3 um from the gate bars and the met3 plates 0.4 um from each other, and every via area is inset from its metal.
- The 1 um sense-gate nfets have no room for a via2 over half a finger. Such a device now takes its gate from the top only, its bottom net from a plate under the diffusion and its top net from a pad beside the guard ring. Its via1 areas are 0.32 um wide across the stripe for the enclosure rule.
- LVS refused the schematic while it held the wire-load capacitors, which can't be drawn. They were removed; the drawn metal replaces them, and no device size changed.
- `make layout` first ran `signoff extract` too. Under the layout fault the extraction fails its match, so the fault's build failed instead of its LVS check. Extraction and folding moved to their own target (`make fold`), and CI runs `make layout fold`.
- The first floorplan ran the trunks through the drain channel between the PU and PD rows. The risers from the inverters below then differed by up to 8.8 um between buses. The trunks now run below the stacks, so the vertical paths are equal, and they were widened to 8 um to cut the trunk's share.
- The first gate bars were 0.85 um wide, 21 ohm end to end on a PU device, about 10 ps of RC along its fingers. The bars of the long devices are now 1.85 um wide and the stack rows 10 um apart.
- The unfolded extraction was too slow to simulate (a tx run did not finish in 30 CPU minutes), so the benches take the folded one.
