* sultrio_phase_buffer
.subckt sultrio_phase_buffer inp inn vbn trim mid out vddd vss

* input coupling and clamps
* The ring crosses at 0.7 V at ss_cold, below any pair's common-mode range at 1.62 V, so the
* inputs are AC coupled. Each side's bottom is clamped one Vgs below its clamp gate, and the
* sinks pull it back down between clamps. A difference of the clamp gates is an input offset.
XC1 inp inp_ac sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ 50 fF, so the ring sees about 12 fF in series with the pair
XC2 inn inn_ac sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ as XC1
XK1 vddd clamp_p inp_ac vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ sigma Vt 2.4 mV, an offset the duty loop removes
XK2 vddd clamp_n inn_ac vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XK1
XD1 inp_ac vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ about 0.2 uA, sigma Vt 1.9 mV, sets how fast a clamp level can fall
XD2 inn_ac vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as XD1

* trim
* trim above mid lowers clamp_p, so inp_ac sits lower and out rises later and falls earlier.
* The tail current comes from a saturated PMOS of the loads' kind, so the clamp swing follows
* the loads' threshold rather than vbn. A share from vbn was tried and dropped, because at
* vctrl = 1 V (the centring search's top point) it pulled the clamps down until out stopped.
XA1 clamp_p trim trim_src_p vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16  $ weak inversion at mid 0.81 V (ss_cold), sigma Vt 0.85 mV
XA2 clamp_n mid trim_src_n vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16  $ as XA1
XE1 trim_src_p vddd trim_tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=14 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ degeneration, about 120 kohm, sets the trim gain near 0.5 ps per mV
XE2 trim_src_n vddd trim_tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=14 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as XE1
XT2 trim_tail trim_bias vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=1 ad=0.203 as=0.203 pd=1.98 ps=1.98  $ 0.7 of XT5's current, sets the trim range
XT3 trim_bias trim_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ mirror input for XT5
XT5 trim_bias vss vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ saturated, tracks the loads' mobility and threshold
XR1 clamp_p vss vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ triode load, sigma Vt 6.4 mV is about 1% of its resistance
XR2 clamp_n vss vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as XR1
XC3 clamp_p vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4  $ holds the clamp gate against the clamp's kick
XC4 clamp_n vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4  $ as XC3

* first stage
* The loads are diodes through a follower, so the outputs sit near vddd - 0.3 V, where the
* slicer's NMOS pair still has headroom at ss_cold.
XM1 amp_n inp_ac tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ sigma Vt 2.4 mV
XM2 amp_p inn_ac tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as XM1
XT1 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=1 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16  $ 58 uA at tt, sigma Vt 0.8 mV
XL1 amp_p shift_p vddd vddd sky130_fd_pr__pfet_01v8 w=2.5 l=0.3 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ gain about 1.4, sigma Vt 6.8 mV
XL2 amp_n shift_n vddd vddd sky130_fd_pr__pfet_01v8 w=2.5 l=0.3 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ as XL1
XF1 vddd amp_p shift_p vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ sigma Vt 3.4 mV, adds to XL1's
XF2 vddd amp_n shift_n vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XF1
XS1 shift_p vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 10 uA, sigma Vt 2 mV
XS2 shift_n vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ as XS1

* slicer, slice follows inp
XQ1 mirror_p amp_p slicer_tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16  $ weak inversion for a narrow linear range, sigma Vt 3.6 mV
XQ2 mirror_n amp_n slicer_tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16  $ as XQ1
XT4 slicer_tail vbn vss vss sky130_fd_pr__nfet_01v8 w=36 l=2 nf=2 ad=5.22 as=10.44 pd=36.58 ps=73.16  $ 58 uA at tt, sigma Vt 0.4 mV, its current sets the slicer's delay
* Minimum length because a longer PMOS diode pulls mirror_p below the pair's headroom at ss_cold.
XP1 mirror_p mirror_p vddd vddd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ sigma Vt 5.4 mV
XP2 mirror_n mirror_n vddd vddd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ as XP1
XP3 slice mirror_p vddd vddd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74  $ twice XP1 to speed slice, sigma Vt 3.8 mV
XP4 sink mirror_n vddd vddd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ sigma Vt 5.4 mV
XN1 sink sink vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ sigma Vt 6.2 mV
XN2 slice sink vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ twice XN1, sigma Vt 4.4 mV

* output
XI1 slice_n slice vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ small to keep slice fast
XI2 slice_n slice vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XI1
XI3 out slice_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives one NAND2 input of the force mux
XI4 out slice_n vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XI3
.ends
