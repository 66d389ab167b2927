* two-stage fragment in the form Magic extracts, one transistor a finger
.subckt pair in mid out vdd vss
X0 mid in vss vss sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=1.55 ps=10.62 w=5 l=0.15
X1 vss in mid vss sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X2 mid in vss vss sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X3 vss in mid vss sky130_fd_pr__nfet_01v8 ad=1.55 pd=10.62 as=0.825 ps=5.33 w=5 l=0.15
X4 mid in vdd vdd sky130_fd_pr__pfet_01v8 ad=0.6 pd=4.5 as=0.6 ps=4.5
+ w=4 l=0.15
X5 vdd in mid vdd sky130_fd_pr__pfet_01v8 ad=0.6 pd=4.5 as=0.6 ps=4.5 w=4 l=0.15
X6 out mid vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
C0 mid vss 1.5e-15
C1 out vss 2.25e-15
.ends
