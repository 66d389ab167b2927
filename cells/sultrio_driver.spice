* sultrio_driver
.subckt sultrio_driver in force force_en out vddd vss

* force mux
XM1 force_en_b force_en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ static select, minimum
XM2 force_en_b force_en vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ static select, minimum
XM3 pass_b in pass_s vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ one NAND2 input load on the phase buffer
XM4 pass_s force_en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum
XM5 pass_b in vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ one NAND2 input load on the phase buffer
XM6 pass_b force_en_b vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum
XM7 force_b force force_s vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same as the in path
XM8 force_s force_en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same as the in path
XM9 force_b force vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same as the in path
XM10 force_b force_en vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same as the in path
XM11 mux pass_b mux_s vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ fan-out 3 into the first inverter
XM12 mux_s force_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ fan-out 3 into the first inverter
XM13 mux pass_b vddd vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ fan-out 3 into the first inverter
XM14 mux force_b vddd vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ fan-out 3 into the first inverter

* taper 3, even count keeps the polarity of in
XM15 stage1 mux vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ fan-out 3
XM16 stage1 mux vddd vddd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16  $ twice the n width
XM17 stage2 stage1 vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16  $ fan-out 3
XM18 stage2 stage1 vddd vddd sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32  $ twice the n width
XM19 stage3 stage2 vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48  $ fan-out 3
XM20 stage3 stage2 vddd vddd sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54  $ 2.4x n, for the wide p that follows
XM21 out stage3 vss vss sky130_fd_pr__nfet_01v8 w=145 l=0.15 nf=29 ad=21.75 as=21.75 pd=158.7 ps=158.7  $ fan-out 3 into the final inverter
XM22 out stage3 vddd vddd sky130_fd_pr__pfet_01v8 w=400 l=0.15 nf=80 ad=58 as=59.45 pd=423.2 ps=433.78  $ 2.8x n, rising edge under 100 ps into the core at every corner (95 ps at ss_cold)

Cw1 out vss 50f  $ wire load estimate, route to the core
.ends
