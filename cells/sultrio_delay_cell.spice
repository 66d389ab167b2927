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
* Their conductance near balance sets the delay, so they carry the ring's matching. L 0.25
* keeps the threshold low enough for ss_cold, and 10 um2 gives 1.9 mV (5.9 mV um slope).
XM4 outp outp vdda vdda sky130_fd_pr__pfet_01v8 w=40 l=0.25 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XM5 outp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=40 l=0.25 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XM6 outn outn vdda vdda sky130_fd_pr__pfet_01v8 w=40 l=0.25 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XM7 outn vbp vdda vdda sky130_fd_pr__pfet_01v8 w=40 l=0.25 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* cross-coupled pair
* Twice a load, so it cancels the diode's conductance at balance and the ring swings fully;
* with loads alone it sat at balance at tt. Off on the low side, so the replica still holds.
* 20 um2 gives 1.3 mV, at the loads' length.
XM11 outp outn vdda vdda sky130_fd_pr__pfet_01v8 w=80 l=0.25 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74
XM12 outn outp vdda vdda sky130_fd_pr__pfet_01v8 w=80 l=0.25 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74

* injection or dummy pair, tail 3/8 of the main one
* Long, so a threshold error splits a dummy's current evenly enough: 2 um2 gives 2.4 mV
* (3.4 mV um slope), 1.6 uA between the two sides at 0.46 mS, 0.3% of the main tail at tt.
XM8 outn injp itail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XM9 outp injn itail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* The lock range follows this current over the main tail's. A quarter left ss_cold unlocked 6%
* above 305 MHz, and 5/16 held ss_hot to 6%. 120 um2 gives 0.31 mV.
XM10 itail vbn tail_source vss sky130_fd_pr__nfet_01v8 w=60 l=2 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74

* delay capacitance
* Linear and free of threshold mismatch; with the loads it sets 305 MHz at tt.
XC1 outp vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC2 outn vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8

Cw1 outp vss 5f  $ wire load estimate
Cw2 outn vss 5f  $ wire load estimate
.ends
