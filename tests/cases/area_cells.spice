* area estimate test cells
.subckt leaf a b vss
XM1 a b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC1 a vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
.ends

.subckt stage a b vss
XM1 a b vss vss sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2
+ ad=1.45 as=2.9 pd=10.58 ps=21.16
.ends

.subckt top a b vss
x1 a b vss leaf
x2 b a vss leaf
x3 a b vss stage
.ends
