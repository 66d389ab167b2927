* sultrio_delay_cell
.subckt sultrio_delay_cell inp inn outp outn injp injn vbp vbn tail_source vdda vss

* input pair
* 6 um2 gives 1.4 mV (3.4 mV um slope); its offset moves an edge, not the frequency.
XM1 outn inp tail vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XM2 outp inn tail vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* tail
* The delay follows this current. 320 um2 gives 0.19 mV (3.4 mV um slope), about 0.15% of
* the current, and the ring averages the three.
XM3 tail vbn tail_source vss sky130_fd_pr__nfet_01v8 w=160 l=2 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2

* symmetric loads
* Minimum length for the lowest PMOS threshold, which the swing needs at ss_cold.
* 3.6 um2 gives 3.1 mV (5.9 mV um slope), which moves that side's low level.
XM4 outp outp vdda vdda sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
XM5 outp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
XM6 outn outn vdda vdda sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
XM7 outn vbp vdda vdda sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74

* cross-coupled pair
* Twice a load, so it cancels the diode's conductance at balance and the ring swings fully;
* with loads alone it sat at balance at tt. Off on the low side, so the replica still holds.
XM11 outp outn vdda vdda sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
XM12 outn outp vdda vdda sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74

* second pair, tail a quarter of the main one
* The injection pair in stage 1, and a second input pair on the stage's own inputs in stages 2
* and 3, so that every stage steers the same current. 2 um2 gives 2.4 mV (3.4 mV um slope) on a
* quarter of the current, about 0.6 mV at the stage's input beside the main pair's 1.4 mV.
XM8 outn injp itail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XM9 outp injn itail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XM10 itail vbn tail_source vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* delay capacitance
* Linear and free of threshold mismatch; sets 305 MHz at about 0.35 mA of tail at tt.
XC1 outp vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC2 outn vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8

Cw1 outp vss 5f  $ wire load estimate
Cw2 outn vss 5f  $ wire load estimate
.ends
