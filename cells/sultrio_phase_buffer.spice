* sultrio_phase_buffer
.subckt sultrio_phase_buffer inp inn vbn trim mid out vddd vss
* Currents below are for 4 uA/um on vbn at L 1. The ring gives 3.25 uA/um at tt and 1.76 uA/um
* at ff_cold, so every branch here runs about 20% and 55% lower there.

* level shift
* The ring's outputs sit at the top of the supply. An NMOS pair there leaves no room for PMOS loads
* at ss_cold, so followers move both sides down by one Vgs and a PMOS pair compares them.
XF1 vddd inp inp_src vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16  $ sigma Vt 1.7 mV, adds to the pair offset
XF2 vddd inn inn_src vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16  $ as XF1
XS1 inp_src vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=2.175 as=2.175 pd=16.16 ps=16.16  $ 40 uA, sigma Vt 1.1 mV, biases the follower
XS2 inn_src vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=2.175 as=2.175 pd=16.16 ps=16.16  $ as XS1

* duty trim
* A pair on trim and mid steers its tail between the two sides, and PMOS sources return half the
* tail to each, so only the difference flows, through each follower and the transmission gate
* after it. trim - mid so moves the two sides apart: an offset at the buffer's input, where the
* ring's edges are slow, which moves both edges of out by the same amount, opposite ways.
* trim above mid lowers inp_shift, so out rises later and falls earlier.
XG1N inp_src vddd inp_shift vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ with XG1P about 2 kohm
XG1P inp_src vss inp_shift vddd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ holds the resistance where XG1N's gate drive falls
XG2N inn_src vddd inn_shift vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XG1N
XG2P inn_src vss inn_shift vddd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XG1P
XH1 inp_shift vbp vddd vddd sky130_fd_pr__pfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ half of XT3's current
XH2 inn_shift vbp vddd vddd sky130_fd_pr__pfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ as XH1
XA1 inp_shift trim trim_sp vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ weak inversion at mid 0.81 V (ss_cold)
XA2 inn_shift mid trim_sn vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ as XA1
XE1 trim_sp vddd trim_tail vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ degeneration, sets the linear range
XE2 trim_sn vddd trim_tail vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XE1
XT3 trim_tail vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ trim tail

* tail bias
XB1 vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16  $ 32 uA, sigma Vt 1.2 mV, moves both tails
XB2 vbp vbp vddd vddd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.9 as=2.9 pd=21.74 ps=21.74  $ sigma Vt 1.5 mV
XT1 tail vbp vddd vddd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=8 ad=6.525 as=6.525 pd=47.9 ps=47.9  $ 80 uA, sigma Vt 0.9 mV
XT2 tail_b vbp vddd vddd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=8 ad=6.525 as=6.525 pd=47.9 ps=47.9  $ as XT1

* amplifier, amp follows inp
* Minimum L because a longer PMOS needs about 1.4 V of Vsg at ss_cold.
XP1 mirror inp_shift tail vddd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16  $ sigma Vt 5.4 mV
XP2 amp inn_shift tail vddd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16  $ as XP1
XN1 mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ sigma Vt 3.4 mV
XN2 amp mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XN1

* mirrored amplifier, amp_b follows inn
XP3 mirror_b inn_shift tail_b vddd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16  $ as XP1
XP4 amp_b inp_shift tail_b vddd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16  $ as XP1
XN3 mirror_b mirror_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XN1
XN4 amp_b mirror_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XN1

* first inverters
* Equal n and p widths put the trip low in the swing of amp, which centres the output duty cycle.
XM11 amp_n amp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ sigma Vt 6.2 mV
XM12 amp_n amp vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ sigma Vt 10.8 mV
XM13 amp_bn amp_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XM11
XM14 amp_bn amp_b vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XM12

* merge
* Each amplifier answers one edge through its mirror and the other directly, on opposite edges.
* The cross-coupled pair holds amp_n and amp_bn complementary, so both edges switch near the
* average of the two amplifiers. Its nfets are half as wide as the first inverters', and it has
* not latched at any corner or mismatch sample run so far.
XM15 amp_bn amp_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ sigma Vt 8.8 mV
XM16 amp_bn amp_n vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ sigma Vt 10.8 mV
XM17 amp_n amp_bn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XM15
XM18 amp_n amp_bn vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XM16

* output and its twin
XM19 out amp_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ sigma Vt 8.8 mV, drives one NAND2 input of the force mux
XM20 out amp_n vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ sigma Vt 10.8 mV
XM21 out_b amp_bn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XM19
XM22 out_b amp_bn vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XM20
XM23 vss out_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ NAND2 input as on out
XM24 vddd out_b vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XM23
Cw1 out_b vss 10f  $ wire estimate as on out
.ends
