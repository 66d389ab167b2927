* sultrio_delay_cell
.subckt sultrio_delay_cell inp inn outp outn injp injn vbp vbn vbi vdda vss

* input pair
* Its gate area is most of the node capacitance that sets the 546 ps stage delay.
XM1 outn inp tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XM2 outp inn tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* tail
* Wide, so it saturates with the 0.3 V left below vctrl at ss_cold. In triode it gives the
* three stages a common-mode gain above 2, and the ring oscillates in common mode.
XM3 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=48 l=1 nf=8 ad=6.96 as=8.7 pd=51.48 ps=64.35

* symmetric loads
* Minimum length on purpose: |Vt| is about 0.85 V here at ss_cold against 1.0 V from L=0.35 up,
* and the swing must stay below 1.62 V minus the pair and tail. Narrow, so the loads stay in
* strong inversion at ff_cold; in weak inversion the stage gain at balance falls below 2.
XM4 outp outp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM5 outp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6 outn outn vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM7 outn vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* injection or dummy pair
* Its tail is two units of 1/16 of the main tail each, and each replica uses one unit.
XM8 outn injp itail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM9 outp injn itail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM10 itail vbi vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM11 itail vbi vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

Cw1 outp vss 5f  $ wire load estimate
Cw2 outn vss 5f  $ wire load estimate
.ends
