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
 TEST, TCK, RST_N, EN ─► sequencer (not built) ┘ ring_en, force, sel        SNS_MID, SNS_DRN
```

## Results

RESULTS_TABLE

## Commands

Run the transmitter at the typical corner and print its figures:

    make tx

Pass the tests (installs the Python packages, checks the generated centring
values, runs `signoff run` on every configuration in signoff/ and pytest):

    bash .ci/run

Other targets: `make lock FIN=310e6 PHASE=240`, `make sense`, `make bias_loop`,
`make startup`, `make lock_range` (each at `CORNER=tt` unless another is given,
and `SAMPLES=8` adds the mismatch samples of the spur rows), `make centring`
(regenerates benches/vctrl.spice), `make test` (pytest alone), `make plots`
(after `make tx lock-plots`).

## Sign-off

The project needs `signoff`, the sign-off command installed on the design
machines. It runs every bench at the four corners, with eight fixed-seed
mismatch samples for the spur rows, and holds each figure to the
specification's limits in signoff/sultrio.limits.toml. Only a last line of
SIGNOFF PASS is signed off. Today the run ends in SIGNOFF OPEN: everything that
fails is on the list in signoff/pending, which CI prints, together with every
part of the specification that is not built yet.

## Contents

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, sizes explained beside the devices |
| benches/ | ngspice decks, their Python post-processing, the centring generator and its output |
| sultrio/ | measurements (power, spurs, efficiency, edges, lock, on-resistance) and plots |
| tests/ | pytest cases on synthetic waveforms, inputs in tests/cases/ |
| signoff/ | configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, design notes |

Python 3.10 or later with numpy, and pytest and matplotlib for tests and plots
(`pip install ".[test]"`). ngspice 45 and the SKY130 kit under `$PDK_ROOT`.
