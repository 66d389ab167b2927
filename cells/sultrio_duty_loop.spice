* sultrio_duty_loop
.subckt sultrio_duty_loop phase valid ref mid vbn trim vddd vss

* hold control
XI1 valid_b valid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ static select, slow edge is fine
XI2 valid_b valid vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ twice the n width

* filter
* The first resistor is the switch that opens on hold. Its high-side (PMOS) and low-side (NMOS)
* conductances set the filtered average, and its finger is the unit that sultrio_duty_ref copies.
XR1N phase valid f1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=5.6 nf=4 ad=0.2436 as=0.3654 pd=2.84 ps=4.26  $ sigma Vt 1.1 mV (3.4 mV um), and this W/L puts f1 where its own offset nearly cancels
XR1P phase valid_b f1 vddd sky130_fd_pr__pfet_01v8 w=6.72 l=5.6 nf=4 ad=0.9744 as=1.4616 pd=7.88 ps=11.82  $ sigma Vt 0.96 mV (5.9 mV um), 1.3 ps of high time per mV, about 1.3 ps here
XC1 f1 vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8  $ 0.4 V of ripple on f1 at tt

* XR2 rectifies the ripple on f1 unless its gate follows f1, so its gate rides on about half of
* f1 through XCG1 and XCG2, and XG holds the gate's average at vddd.
XCG1 f1 g2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ with XCG2, about 0.55 of the ripple on the gate
XCG2 g2 vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XG g2 vss vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ about 0.5 Mohm, 0.2 us on the gate
XR2 f1 g2 f2 vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ about 8 kohm, second pole
XC2 f2 vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XR3 f2 vddd f3 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ about 16 kohm into the gate of XM2, third pole

* A locked loop holds f3 at ref, so this bleed carries no current while it runs. It sets the
* filter at ref in the operating point and pulls it there during a hold.
XFB f3 vddd ref vss sky130_fd_pr__nfet_01v8 w=0.5 l=15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ about 250 kohm

* bias
XB1 pbias vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 3.3 uA at tt from the ring's tail mirror
XB2 pbias pbias vddd vddd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* first stage
* It runs through a hold too, so the slow mirror on the ref side never restarts. While valid is
* low its output y1 is parked on the mirror node x instead of the integrator.
XT cs pbias vddd vddd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ 6.6 uA
XM1 x ref cs cs sky130_fd_pr__pfet_01v8 w=25 l=2 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74  $ sigma Vt 0.83 mV (5.9 mV um), held small because its gate loads f3
XM2 y1 f3 cs cs sky130_fd_pr__pfet_01v8 w=25 l=2 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74  $ as XM1, own well on cs for headroom at ss_cold
XL1 x x vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ sigma Vt 0.43 mV (3.4 mV um), about 0.3 mV at the input
XL2 y1 x vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ as XL1
XS1N y1 valid y vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, small injection into y
XS1P y1 valid_b y vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS2N y1 valid_b x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS2P y1 valid x vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* second stage
XO1 trim y vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16  $ small gate on y, gm about 150 uS
XO2 trim pbias vddd vddd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ 6.6 uA
XZ y vddd z vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ a little above 1/gm of XO1, puts the Miller zero in the left half plane
XCM z trim sky130_fd_pr__cap_mim_m3_1 w=18 l=18  $ 0.7 pF, trim moves 0.085 V/us per mV at tt

* bleed
* A transconductor pulls trim to mid, the buffers' zero, through y. Its tail is tens of pA from two
* subthreshold mirrors, so it sets the operating point and barely moves a held trim.
XK1 k1 pbias vddd vddd sky130_fd_pr__pfet_01v8 w=0.5 l=15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 1/120 of XB2's current
XK2 k1 k1 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ subthreshold diode
XK3 kt k1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 1/1200 of XK2
XQ1 q1 trim kt vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQ2 y mid kt vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP1 q1 q1 vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2 y q1 vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
