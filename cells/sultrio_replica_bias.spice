* sultrio_replica_bias
.subckt sultrio_replica_bias vctrl en vbp vbn vbi vdda vss

* loop replica, output held at vctrl
XM1 replica replica vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2 replica vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3 replica vdda replica_tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XM4 replica_tail vbn vss vss sky130_fd_pr__nfet_01v8 w=48 l=1 nf=8 ad=6.96 as=8.7 pd=51.48 ps=64.35
* half of the dummy pair, one tail unit
XM5 replica vdda replica_itail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM6 replica_itail vbi vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* vbp replica, both loads diode-connected
XM7 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM9 vbp vdda buffer_tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XM10 buffer_tail vbn vss vss sky130_fd_pr__nfet_01v8 w=48 l=1 nf=8 ad=6.96 as=8.7 pd=51.48 ps=64.35
XM11 vbp vdda buffer_itail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM12 buffer_itail vbi vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* amplifier
* The inputs sit at vctrl, only a load's Vsg below the supply, so the tail keeps about 0.1 V and
* runs in triode. The loop still has about 40 dB of gain.
XM13 amp_mirror replica amp_tail vdda sky130_fd_pr__pfet_01v8 w=12 l=0.2 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XM14 vbn vctrl amp_tail vdda sky130_fd_pr__pfet_01v8 w=12 l=0.2 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
* tail on vbp, a copy of two ring loads
XM15 amp_tail vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* mirror at the ring tails' current density, so its diode sits near vbn
XM16 amp_mirror amp_mirror vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XM17 vbn amp_mirror vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* injection tail bias, a copy of vbn while enabled
XM18 vbi en vbn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM19 vbi en_b vbn vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* disable
XM20 en_b en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM21 en_b en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM22 vbn en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM23 vbi en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM24 vbp en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start-up
* The amplifier's tail hangs on vbp, so with no current anywhere nothing conducts. XM25 copies
* one ring load, so alive rises only while the loads carry current. Until then XM29 lifts vbn.
XM25 alive vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM26 alive vdda vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM27 kick alive vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM28 kick en_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM29 vdda kick vbn vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM30 kick en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* compensation, about 80 degrees of margin at every corner
XC1 vbn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends
