* sultrio_duty_ref
.subckt sultrio_duty_ref ref mid vddd vss

* Each half copies one finger of the loops' first resistor in the state it has while the phase is
* high (XU1, XU2) or low (XD1, XD2), so ref sits where a 50% phase leaves the filter at every corner.
* The copies are longer than the finger, which cuts their current, and the PMOS is 10% narrower,
* which centres the loops' ripple-induced offset at tt.
XU1 vddd vddd ref vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ finger width of XR1N, L kept below the ss model's trouble at 0.42/19.6
XU2 ref vss vddd vddd sky130_fd_pr__pfet_01v8 w=1.512 l=15 ad=0.4385 as=0.4385 pd=3.604 ps=3.604  $ 0.9 of the finger width of XR1P
XD1 ref vddd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as XU1
XD2 vss vss ref vddd sky130_fd_pr__pfet_01v8 w=1.512 l=15 ad=0.4385 as=0.4385 pd=3.604 ps=3.604  $ as XU2

* holds ref against the kick of the loops' input pairs and the buffers
XC1 ref vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* mid, the zero of the buffers' trim and the level the loops' bleed pulls trim to
* Two equal diodes in series, each with its body on its own source, split the supply in half at
* every corner, so trim has as much range below its zero as above it. Mismatch here is common to
* the three phases: it moves where each trim settles, not the phases.
XM1 vddd mid mid vddd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ sigma Vt 2.4 mV (5.9 mV um), about 1.7 mV on mid
XM2 mid vss vss mid sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as XM1, in its own well
XC2 mid vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ holds mid against the trim pairs' kick
.ends
