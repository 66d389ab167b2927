# Sultrio

Sultrio is a 915 MHz class-D power amplifier macro for the sub-GHz radio of a
wireless microcontroller, on SKY130. It takes a 305 MHz clock from the host's
synthesiser and triples it inside the output stage. The clock is injected into a
three-stage differential ring of Maneatis delay cells. The ring's three phases,
A, B and C, are 120 degrees apart. They drive an output stage of three series
pull-up and three series pull-down stacks, which forms the majority of A, B and C.
That majority changes at each of the six phase edges in an input cycle, so the
drain toggles at 915 MHz while every output switch toggles at 305 MHz. An L-match
of a lumped series inductor (Q 15) and a MIM shunt capacitor presents about
25 ohms to the drain from the 50 ohm load. A test mode lets a production tester
read each branch's on-resistance at DC through Kelvin sense gates.

The edge-combining principle and the output-power equations follow "An
Edge-Combining Frequency-Multiplying Class-D Power Amplifier" (IEEE Trans.
Circuits and Systems II, 2023), Sections II and III.

```
 REFCLK ─► inbuf ─► inj, inj_b ─► ring (3 Maneatis cells, replica bias) ◄─ VCTRL
                                   │ three differential phases
                                   ▼
                           phase buffers ×3 ─► A B C ─► drivers ×3 (force mux, taper 3)
                                                            │ A B C
                      ┌─────────────────────────────────────▼───────────────┐
                      │ core: final inverters, 3 PU stacks, 3 PD stacks,     │
                      │ sense gates                                DRN ──────┼─► L (Q 15) ─► RFOUT
                      └────────────────────────┬─────────────────────────────┘   MIM shunt ┘
 TEST, TCK, RST_N, EN ─► sequencer (logic) ────┘ ring_en, force, sel       SNS_MID, SNS_DRN
```

## Results

All figures come from the `signoff run` of each configuration that
`bash .ci/run` made at commit 91088f5 in a clean clone. The output stage is
simulated from its drawn layout (extracted, capacitance only, fingers folded
back), and the rest of the chain from its transistor schematic with junction
areas and estimated wire loads. signoff labels these rows "on the schematic"
because most blocks are schematics. The datasheet (doc/datasheet.md) gives
each row's source and the figures behind them.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Output power at 915 MHz (dBm) | at least 10 | 12.39 | 10.46 | 11.35 | 13.99 |
| System efficiency (%) | at least 18 | 23.0 | 19.5 | 23.8 | 26.4 |
| Supply power (mW) | at most 120, at tt | 75.4 | | | |
| Output carrier (MHz) | 914 to 916 | 914.945 | 914.972 | 914.962 | 915.061 |
| fi spur, worst of 8 mismatch samples (dBc) | at most -30, at tt | -32.97 | | | |
| 2fi spur, worst of 8 mismatch samples (dBc) | at most -30, at tt | -36.34 | | | |
| fi, 2fi spur at most -40 dBc (stretch) | at tt | -32.97, -36.34, missed | | | |
| fi spur, worst of 32 mismatch samples (dBc; CI run at bd934b5) | at most -30, at tt (project row) | **-26.86, missed** | | | |
| fi spur, no mismatch (dBc) | at most -30 (project row) | -44.55 | -35.04 | -38.44 | -44.28 |
| fi spur, REFCLK at 45% and 55% duty, 200 ps edges (dBc) | at most -30 (project row) | -44.11 | -35.08 | -36.75 | -43.92 |
| 2fi spur, no mismatch (dBc) | at most -30 (project row) | -73.84 | -46.62 | -38.72 | -54.32 |
| 2fi spur, REFCLK at 45% and 55% duty, 200 ps edges (dBc) | at most -30 (project row) | -48.33 | -44.66 | -32.12 | -41.72 |
| Duty loops' overshoot after release, 50% / worst of 45 and 55% (%) | at most 20 (project row) | 9.6 / **21.5** | **115.9 / 33.1** | 11.6 / 12.0 | 16.1 / **28.4** |
| Duty loops' least headroom at the end of the 300 ns run, 50% / worst of 45 and 55% (mV) | above 0 (project row) | 324 / 291 | 301 / 273 | 167 / 137 | 451 / 440 |
| Duty loops' least headroom over the 8 mismatch samples, same time (mV) | above 0 (project row) | 201 | | | |
| Output phase error 100 ns after injection, worst of 6 runs (deg) | at most 10 | 0.1725 | 0.05148 | 0.112 | 0.3882 |
| The same when EN starts the ring with REFCLK running, worst of 300 and 310 MHz (deg; CI run at e713025) | at most 10 (project row) | 0.5841 | 1.644 | 0.7418 | 0.6763 |
| On-resistance through the sense path against direct (%) | at most 10 | 0.33 | 0.29 | 0.29 | 0.41 |
| Test states that turn on another branch | 0 (project row) | 0 | 0 | 0 | 0 |
| Replica-bias phase margin (deg) | at least 45 | 80.2 | 75.7 | 70.9 | 82.1 |
| Start-up after the supply ramp (ns) | at most 1000 | 0 | 0 | 0 | 0 |
| Lock range, tested 6, 8, 10% each side (%) | at least 6 (project row) | 10 | **0, missed** | 10 | 10 |
| Model output power against the transistors (dB) | at most 0.5, at tt | 0.009 | | | |
| EVM of 1 MS/s BPSK on the model (%, stretch) | at most 3, at tt | not measured | | | |
| Driver edge into the core (ps) | at most 100, at tt (project row) | 71.65 | | | |
| Sequencer testbench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | |
| Sequencer routing violations, setup and hold slack (ns) | 0, at least 0 | 0, 4.557, 0.124 | | | |

The drawn core alone (`signoff run signoff/sultrio_core.toml`, same CI run)
ends in SIGNOFF PASS. It passes DRC in KLayout and Magic and LVS, and gives
12.36, 10.57 and 13.98 dBm at tt, ss_hot and ff_cold into the L-match and
50 ohm. It is 66,066 um2 with 8,768 fF of wiring capacitance. The transmitter's
run ends in SIGNOFF OPEN, with the four planted faults caught: a swap of two
force bits and a quarter-width driver PMOS in the circuits, a pull-down stack
out of rotation in the layout, and the state ring turned the wrong way in the
sequencer's RTL.

### Pending

signoff/pending holds these rows, and CI prints it:

| Row | Reason |
|---|---|
| lock_range | 0% at ss_hot against 6%: the ring does not lock 6% above 305 MHz at ss_hot since its second pairs began to switch on their inputs (CI runs at 3f6de2f and 91088f5). Met at the other corners. Not mended. |
| loop_overshoot | 115.9% at ss_hot against 20%. The sixteenth edge of A releases the duty loops before the ring has locked at ss_hot, and one loop first follows the ring's start. At tt, ss_cold and ff_cold the loops overshoot 10 to 16%. |
| loop_overshoot_refclk_duty | the same with REFCLK at 55% duty: 21.5% at tt, 33.1% at ss_hot and 28.4% at ff_cold. |
| enable_first_rise | a listed miss of the mode-change runs (design note "Mode changes"). At the first EN rise after power-up the stopped ring's phase buffers hold a static state until the ring's first edge, and the drivers pass it for about 12 ns at tt. Nothing shoots through. Holding the drivers forced until phases valid belongs to the sleep work. |
| spur_fi_samples32 | -26.86 dBc at tt against -30 dBc over 32 mismatch samples (sample 20; one more at -29.82): the phase buffers' slicer mirrors spread the centres of B and C. Three attempts were left out. The best, slicer mirrors at four times the width, gave -31.91 dBc, but it broke lock_en or loop_overshoot at ff_cold, depending on its tail, and a later release of the duty loops made the overshoot rows worse (spur note, "A wider draw"). |
| refclk_stop_windup | a listed miss of the mode-change runs. Phases valid stays high while REFCLK is stopped, so the duty loops wind up on the free-running ring, and 100 ns after REFCLK returns 2fi is -18.3 dBc at tt (run on the loops' first cells). |

The crossings of the ranges were run once outside CI on the transmitter
before its duty loops (design note "Crossings of the ranges") and met every
row; the transmitter as it is now has not been run there. The mode changes (EN, TEST, REFCLK) were run
once outside CI with `make modes`, on the duty loops' first cells (design note
"Mode changes").

## Commands

Run the transmitter at the typical corner and print its figures:

    make tx

Pass the tests. CI installs the Python packages, then builds from source side
by side (`make build`): it checks the generated centring values, draws,
extracts and folds the core, synthesises the sequencer and writes its gates as
SPICE, runs the sequencer's flow and compiles the Verilog-A model. It then runs
`signoff run` on every configuration in signoff/ and pytest:

    bash .ci/run

Every simulation of signoff/sultrio.toml loads the compiled Verilog-A output
stage (build/model/sultrio_stage.osdi), so `make model` must run before any
`signoff run` or `signoff sim` on it. It needs OpenVAF.

Other targets, each at `CORNER=tt` unless another is given:

| Target | What it does |
|---|---|
| `make lock FIN=310e6 PHASE=240` | one point of the lock sweep |
| `make sense`, `make bias_loop`, `make startup`, `make lock_range`, `make lock_en`, `make duty_loop`, `make valid` | one bench; `SAMPLES=8` adds the mismatch samples |
| `make phases` | ring, phase buffers and drivers over the eight mismatch seeds at tt: each part's skew and duty and the free-running spread |
| `make spurs-duty` | the tx bench's eight mismatch samples at tt with REFCLK at 55% duty and 200 ps edges, outside CI (spur note) |
| `make layout fold` | draws the core (build/layout/sultrio_core.gds), extracts it and folds the fingers back |
| `make core`, `make layout-plot` | the core bench on the drawn core; the layout picture |
| `make model` | compiles model/sultrio_stage.va with OpenVAF |
| `make model-bench` | fits the model from runs of the drawn core and a driver, and compares its output power with the transistors' |
| `make evm` | the BPSK record on the model at tt, with the ring's phase response from a transistor lock run |
| `make centring` | regenerates benches/vctrl.spice through the centring bench |
| `make centring-crossings`, `make crossings` | the same for the crossings of the ranges, and each block's shortest bench at those crossings (outside CI) |
| `make modes` | EN, TEST and REFCLK changes on sultrio_top, once outside CI after `make layout fold seq-netlist`, with shoot-through, static current, relock, and the duty loops' state and the spurs across each change (design note "Mode changes") |
| `make seq` | the sequencer's RTL testbench in Icarus |
| `make seq-netlist` | synthesises the sequencer and writes its gates as SPICE (build/seq/sultrio_seq.spice), which every bench on sultrio_top needs |
| `make flow` | places and routes the sequencer with the stock OpenROAD flow in build/flow and times it at the slow and fast corners |
| `make test`, `make plots` | pytest alone; the datasheet plots (after `make tx lock-plots evm`) |

## Sign-off

The project needs `signoff`, the sign-off command installed on the design
machines. signoff/sultrio.toml runs every bench at the four corners, with
eight fixed-seed mismatch samples for the spur rows, and holds each figure to
the specification's limits in signoff/sultrio.limits.toml. signoff/sultrio_core.toml
checks the drawn core alone: DRC in KLayout and Magic, LVS, and its output
power at three corners, against signoff/sultrio_core.limits.toml. Only a last line of
SIGNOFF PASS is signed off. The transmitter's CI run at 91088f5 ended in SIGNOFF OPEN: every row
that failed is in signoff/pending (lock_range at ss_hot and the two rows of the duty loops'
overshoot). The drawn core's run ended in SIGNOFF PASS, the centring check and pytest passed, and
the whole of `bash .ci/run` took 1605 s. The CI run at bd934b5, on the same circuits with the row
spur_fi_samples32 added, ended the same way with that row also failing and pending (-26.86 dBc),
in 1851 s, and the CI run at e713025, where lock_en shares the mode-change benches' fixture, the
same way in 1749 s. Every part of the specification is built.

## Contents

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, sizes explained beside the devices, and the top level |
| rtl/, tb/, flow/ | the SystemVerilog sequencer, its testbench, and its flow configuration, SDC and scripts |
| layout/ | the Magic script that draws the core, and the layout picture's generator |
| model/ | the Verilog-A output stage |
| benches/ | ngspice decks, their Python post-processing, the centring generator and its output |
| sultrio/ | measurements (power, spurs, efficiency, edges, lock, on-resistance, EVM), the model's fit, plots, the folding of the core's extraction, the sequencer's SPICE netlist and its flow figures |
| tests/ | pytest cases on synthetic waveforms, inputs in tests/cases/ |
| signoff/ | configurations, the locked limits and the pending list |
| doc/ | datasheet, design review, design notes |

Python 3.10 or later with numpy, and pytest and matplotlib for tests and plots
(`pip install ".[test]"`). ngspice 45, OpenVAF, Magic and the SKY130 kit under
`$PDK_ROOT`, and KLayout for the layout picture. The sequencer needs Icarus Verilog,
Yosys and the OpenROAD flow scripts under `$FLOW_HOME`.
