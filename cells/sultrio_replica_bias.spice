* sultrio_replica_bias
.subckt sultrio_replica_bias vctrl en vbp vbp_sense vbn tail_source vdda vss

* vctrl is the gate of every tail, so no mirror stands between the pin and the tail current
* and the tails see no switch. vbn copies it for the phase buffers and duty loops through a
* resistor that carries no DC, so vbn equals vctrl. With their bias gates it makes a low-pass of
* 3 to 4 ns at ss_cold: vbn follows vctrl back well within the lock time after en starts the
* ring, and the ring's and buffers' edges stay out of each other's bias (a direct tie moved B
* by 5 ps and fi by 5 dB at ss_cold). The poly resistor reads 2.0 to 2.3 kohm from 85 to -40 C,
* where a transmission gate near threshold at ss_cold, 27 kohm there, took 30 ns (design note
* "Bias after EN").
XR1 vbn vctrl vss sky130_fd_pr__res_high_po_0p35 l=1  $ 2.1 kohm at tt

* enable
* One switch returns the ring's tails, so en low stops the ring. The replica and amplifier
* stay on, so vbp is settled when en rises, and their own always-on switch has about the same drop.
XM3 tail_source en vss vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4
XM19 replica_source vdda vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32

* replica half-circuit, a copy of one stage's low side
* Same devices as a stage, so its loads match the ring's by construction. vbp takes the mean
* of their 3.1 mV errors (2.2 mV); a replica scaled N times would divide that by sqrt(N).
XM4 replica vdda replica_tail vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XM5 replica_tail vctrl replica_source vss sky130_fd_pr__nfet_01v8 w=160 l=2 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2
* half of a second pair, whose whole tail flows on the low side
XM6 replica vdda replica_itail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XM7 replica_itail vctrl replica_source vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* loads, and the cross-coupled device that is off on the low side
XM8 replica replica vdda vdda sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
XM9 replica vbp_sense vdda vdda sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
XM10 replica vdda vdda vdda sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74

* amplifier bias
XM11 amp_bias vctrl replica_source vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XM12 amp_bias amp_bias vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XM13 amp_tail amp_bias vdda vdda sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* amplifier, vbp follows the replica's low level
* The inputs sit one load Vsg below the supply, so they take the lowest-threshold length and
* run in weak inversion. 54 um2 each gives 0.8 mV (5.9 mV um slope).
XM14 amp_mirror replica amp_tail vdda sky130_fd_pr__pfet_01v8 w=360 l=0.15 nf=36 ad=52.2 as=55.1 pd=370.4 ps=391
XM15 vbp vbp_sense amp_tail vdda sky130_fd_pr__pfet_01v8 w=360 l=0.15 nf=36 ad=52.2 as=55.1 pd=370.4 ps=391
* 3 um2 gives 2 mV, which reaches the input scaled by the mirror's gm over the pair's
XM16 amp_mirror amp_mirror vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM17 vbp amp_mirror vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* compensation, 71 to 83 degrees of margin over the corners
XC1 vbp vdda sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends
