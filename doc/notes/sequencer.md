# Sequencer

The sequencer (rtl/sultrio_seq.sv) sets the transmitter's mode. With TEST low it is combinational from EN and needs no clock. With TEST high it stops the ring, forces the drivers from three flops that hold A, B and C themselves, and steps them one state on each rising TCK. It is synthesised to sky130_fd_sc_hd cells by the flow's own synthesis, and the sense bench simulates those gates from the kit's cell netlists inside sultrio_top.

| TEST | EN | ring_en | force_en | force[2:0] (A B C) | sel[6:0] |
|---|---|---|---|---|---|
| 0 | 1 | 1 | 0 | 1 0 0 (not used) | 0 |
| 0 | 0 | 0 | 1 | 1 0 0 (state 2, PD1) | 0 |
| 1 | any | 0 | 1 | the state register | sel[6] and sel[k-1] for state k |

The register steps as a twisted ring, A' = ~B, B' = ~C, C' = ~A, through 101, 100, 110, 010, 011, 001 (states 1 to 6). Each step changes exactly one flop, and the forced bits come straight from the flops, so a step never shows a third code on its way. The two codes the ring never reaches, 000 and 111, go to state 1 at the next edge. sel[k-1] is decoded from the same two phases that turn on state k's branch (sel[0] = A and C for PU1), gated by TEST.

## Asynchronous inputs

Every input may change at any time against TCK.

| Input | When it changes |
|---|---|
| TEST rising | The flops are released from state 1, which is shown at once. Only C differs between state 1 and the next state, so a rise close to a TCK edge gives state 1 or 2, and a metastable C settles to one of them. From EN low only force[0] changes (100 to 101). |
| TEST falling | The flops are set to state 1 at once and force[0] is gated low, so the drivers get 100. With EN high, force_en falls and ring_en rises. |
| RST_N | Low sets state 1 at once in test mode. Its release behaves like TEST rising. It has no effect while TEST is low. |
| EN | Ignored while TEST is high. While TEST is low it reaches ring_en and force_en through one gate each. |

force_en and ring_en are complements of EN in transmit mode, and the drivers' mux passes either the ring's phase or the forced bit, never a mix. The two come from separate gates (nand2b_1 and and2b_1), and ring_en drives the replica bias's 200 um tail switch, about 0.25 pF. In the synthesised netlist at tt, force_en falls 1.8 ns before ring_en rises when EN rises, and rises 0.9 ns before ring_en falls when EN falls (`signoff sim signoff/sultrio.toml seq_enable --corner tt`). While EN falls the drivers are therefore forced to state 2 before the ring stops, and at tt the output stage never sees the ring and a forced code at once. The other corners were not run on this bench.

When EN rises the drivers follow the ring before it runs. In the same run every phase buffer gives a high while the ring is stopped, so the drivers pass 111, which turns on all three pull-ups and holds the drain high. The code stays 111 for 12.2 ns after force_en falls, until the ring's first edge reaches a driver, and ring_en's slow edge accounts for 1.8 ns of that. No pull-down is on meanwhile, so nothing shoots through the stage, but the drain stays high for about 13 ns before the first cycle. Only the transmitter can shorten it (the ring's start from ring_en), because the sequencer sees no phase and has no clock in transmit mode.

A pull-up stack conducts when two of A, B and C are high and a pull-down stack when two are low, so no code can turn on a pull-up and a pull-down together. Leaving TEST in states 4 to 6, or asserting RST_N in states 3 to 5, moves two or three forced bits at once, in the flops' set and reset times, and the drivers can pass a code such as 000 or 110 for a gate delay before the final one. Every such code turns on branches of one kind only.

## Timing

The flow (`make flow`, flow/run.sh) places and routes the sequencer on sky130hd with the stock OpenROAD flow at its slow (ss, 1.60 V, 100 C) and fast (ff, 1.95 V, -40 C) Liberty corners. The SDC in flow/sultrio_seq.sdc clocks TCK at 50 MHz and loads each output with the gate charge of its transmitter load plus a wire estimate.

| Output | Load in the transmitter | Load in the SDC (fF) |
|---|---|---|
| ring_en | replica bias's tail switch, nfet 200/0.15 um | 273 |
| force_en | four select gates in each of the three drivers | 55 |
| force[k] | two gates of one driver's force NAND | 23 |
| sel[k] | the core's sense inverter and pass gate | 27 |

Recovery and removal from TEST and RST_N are not timed, because a late release gives state 1 or 2 as above. The comb paths from TEST and EN to the outputs are timed with the tester's 2 ns input delay, and every output is asked to settle within half a state.

The flow runs synthesis, floorplan, placement, clock tree, global and detailed routing, filler cells and the final report with its OpenRCX extraction, in about 2 minutes. It streams no GDS and runs neither DRC nor LVS. flow/timing.tcl then loads the routed database and its SPEF with one Liberty corner at a time, derates early paths by 0.95 and late paths by 1.05, and reports the worst slack. The flow in the CI run at commit b8b74e8 gave the figures below, with 19 cells from synthesis and 37 after routing, the difference being port buffers, clock tree cells and hold delay cells.

| Figure | Slow corner | Fast corner |
|---|---|---|
| Worst setup slack (ns) | 4.557 | 6.505 |
| Worst hold slack (ns) | 0.912 | 0.124 |
| Detailed-route violations | 0 | |
