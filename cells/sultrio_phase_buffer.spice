* sultrio_phase_buffer
.subckt sultrio_phase_buffer inp inn vbn out vddd vss

* main amplifier, amp follows inp
XM1 mirror inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ long for matching, light load on the ring
XM2 amp inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ pair of XM1
XM3 mirror mirror vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load, L 0.5 for matching
XM4 amp mirror vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pair of XM3
* Tail gate on the supply; this sets about 60 uA at tt with the ring common mode on the pair.
XM5 tail vddd vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* mirrored amplifier, amp_b follows inn
XM6 mirror_b inn tail_b vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ as XM1, loads inn as XM1 loads inp
XM7 amp_b inp tail_b vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ as XM2
XM8 mirror_b mirror_b vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XM3
XM9 amp_b mirror_b vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XM4
XM10 tail_b vddd vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XM5

* first inverters, amp_n and amp_bn are complements
XM11 amp_n amp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on amp
XM12 amp_n amp vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x for equal edges
XM15 amp_bn amp_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XM11
XM16 amp_bn amp_b vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XM12

* Each mirror amplifier stretches one half-cycle by an amount that depends on the ring's swing,
* and stage 1 swings more than stages 2 and 3 because it carries the injection. The two
* amplifiers stretch opposite half-cycles, so the weak cross-coupled pair that holds amp_n and
* amp_bn complementary sets their crossing halfway and cancels the stretch.
XM17 amp_bn amp_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half of XM11, so it never latches
XM18 amp_bn amp_n vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half of XM12
XM19 amp_n amp_bn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as XM17
XM20 amp_n amp_bn vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XM18

* output inverter into the driver's mux, and its twin on amp_bn for equal loads
XM13 out amp_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one NAND2 input and its wire
XM14 out amp_n vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x for equal edges
XM21 out_b amp_bn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XM13
XM22 out_b amp_bn vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XM14
Cw1 out_b vss 14f $ stands in for the driver input and wire that out sees
.ends
