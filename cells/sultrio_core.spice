* sultrio_core
.subckt sultrio_core a b c drn sel6 sel5 sel4 sel3 sel2 sel1 sel0 sns_mid sns_drn vddpa vddd vss

* final inverters
XM1 ab a vss vss sky130_fd_pr__nfet_01v8 w=440 l=0.15 nf=88 ad=63.8 as=65.25 pd=465.52 ps=476.1  $ fan-out 3 into 5 pF of stage gates
XM2 ab a vddd vddd sky130_fd_pr__pfet_01v8 w=880 l=0.15 nf=176 ad=127.6 as=129.05 pd=931.04 ps=941.62  $ twice the n width
XM3 bb b vss vss sky130_fd_pr__nfet_01v8 w=440 l=0.15 nf=88 ad=63.8 as=65.25 pd=465.52 ps=476.1  $ fan-out 3 into 5 pF of stage gates
XM4 bb b vddd vddd sky130_fd_pr__pfet_01v8 w=880 l=0.15 nf=176 ad=127.6 as=129.05 pd=931.04 ps=941.62  $ twice the n width
XM5 cb c vss vss sky130_fd_pr__nfet_01v8 w=440 l=0.15 nf=88 ad=63.8 as=65.25 pd=465.52 ps=476.1  $ fan-out 3 into 5 pF of stage gates
XM6 cb c vddd vddd sky130_fd_pr__pfet_01v8 w=880 l=0.15 nf=176 ad=127.6 as=129.05 pd=931.04 ps=941.62  $ twice the n width

* output stacks
* Each stack keeps the device that turns it on next to drn, in the same place in
* every stack and rotated A to B to C, so the three phases see equal loads and delays.

* pu1
XM11 drn ab mid_pu1 vddpa sky130_fd_pr__pfet_01v8 w=1500 l=0.15 nf=300 ad=217.5 as=218.95 pd=1587 ps=1597.58  $ half of 4.5 ohm at tt, 5.8 ohm at ss_hot
XM12 mid_pu1 cb vddpa vddpa sky130_fd_pr__pfet_01v8 w=1500 l=0.15 nf=300 ad=217.5 as=218.95 pd=1587 ps=1597.58  $ half of 4.5 ohm at tt, 5.8 ohm at ss_hot
* pd1
XM13 drn cb mid_pd1 vss sky130_fd_pr__nfet_01v8 w=500 l=0.15 nf=100 ad=72.5 as=73.95 pd=529 ps=539.58  $ half of 3.1 ohm at tt, 4.4 ohm at ss_hot, sized for ss_hot power
XM14 mid_pd1 bb vss vss sky130_fd_pr__nfet_01v8 w=500 l=0.15 nf=100 ad=72.5 as=73.95 pd=529 ps=539.58  $ half of 3.1 ohm at tt, 4.4 ohm at ss_hot, sized for ss_hot power

* pu2
XM15 drn bb mid_pu2 vddpa sky130_fd_pr__pfet_01v8 w=1500 l=0.15 nf=300 ad=217.5 as=218.95 pd=1587 ps=1597.58  $ half of 4.5 ohm at tt, 5.8 ohm at ss_hot
XM16 mid_pu2 ab vddpa vddpa sky130_fd_pr__pfet_01v8 w=1500 l=0.15 nf=300 ad=217.5 as=218.95 pd=1587 ps=1597.58  $ half of 4.5 ohm at tt, 5.8 ohm at ss_hot
* pd2
XM17 drn ab mid_pd2 vss sky130_fd_pr__nfet_01v8 w=500 l=0.15 nf=100 ad=72.5 as=73.95 pd=529 ps=539.58  $ half of 3.1 ohm at tt, 4.4 ohm at ss_hot, sized for ss_hot power
XM18 mid_pd2 cb vss vss sky130_fd_pr__nfet_01v8 w=500 l=0.15 nf=100 ad=72.5 as=73.95 pd=529 ps=539.58  $ half of 3.1 ohm at tt, 4.4 ohm at ss_hot, sized for ss_hot power

* pu3
XM19 drn cb mid_pu3 vddpa sky130_fd_pr__pfet_01v8 w=1500 l=0.15 nf=300 ad=217.5 as=218.95 pd=1587 ps=1597.58  $ half of 4.5 ohm at tt, 5.8 ohm at ss_hot
XM20 mid_pu3 bb vddpa vddpa sky130_fd_pr__pfet_01v8 w=1500 l=0.15 nf=300 ad=217.5 as=218.95 pd=1587 ps=1597.58  $ half of 4.5 ohm at tt, 5.8 ohm at ss_hot
* pd3
XM21 drn bb mid_pd3 vss sky130_fd_pr__nfet_01v8 w=500 l=0.15 nf=100 ad=72.5 as=73.95 pd=529 ps=539.58  $ half of 3.1 ohm at tt, 4.4 ohm at ss_hot, sized for ss_hot power
XM22 mid_pd3 ab vss vss sky130_fd_pr__nfet_01v8 w=500 l=0.15 nf=100 ad=72.5 as=73.95 pd=529 ps=539.58  $ half of 3.1 ohm at tt, 4.4 ohm at ss_hot, sized for ss_hot power

* sense gates
* The taps are read with no current, so the gates stay small to keep leakage
* and added capacitance off the middle nodes and drn.
XM31 sel0_b sel0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ local complement, light load
XM32 sel0_b sel0 vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ local complement, light load
XM33 sns_mid sel0 mid_pu1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ a few hundred ohms, settles the pad load within a state
XM34 sns_mid sel0_b mid_pu1 vddpa sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ passes taps near vddpa
XM35 sel1_b sel1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ local complement, light load
XM36 sel1_b sel1 vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ local complement, light load
XM37 sns_mid sel1 mid_pd1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ a few hundred ohms, settles the pad load within a state
XM38 sns_mid sel1_b mid_pd1 vddpa sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ passes taps near vddpa
XM39 sel2_b sel2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ local complement, light load
XM40 sel2_b sel2 vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ local complement, light load
XM41 sns_mid sel2 mid_pu2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ a few hundred ohms, settles the pad load within a state
XM42 sns_mid sel2_b mid_pu2 vddpa sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ passes taps near vddpa
XM43 sel3_b sel3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ local complement, light load
XM44 sel3_b sel3 vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ local complement, light load
XM45 sns_mid sel3 mid_pd2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ a few hundred ohms, settles the pad load within a state
XM46 sns_mid sel3_b mid_pd2 vddpa sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ passes taps near vddpa
XM47 sel4_b sel4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ local complement, light load
XM48 sel4_b sel4 vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ local complement, light load
XM49 sns_mid sel4 mid_pu3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ a few hundred ohms, settles the pad load within a state
XM50 sns_mid sel4_b mid_pu3 vddpa sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ passes taps near vddpa
XM51 sel5_b sel5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ local complement, light load
XM52 sel5_b sel5 vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ local complement, light load
XM53 sns_mid sel5 mid_pd3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ a few hundred ohms, settles the pad load within a state
XM54 sns_mid sel5_b mid_pd3 vddpa sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ passes taps near vddpa
XM55 sel6_b sel6 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ local complement, light load
XM56 sel6_b sel6 vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ local complement, light load
XM57 sns_drn sel6 drn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ a few hundred ohms, settles the pad load within a state
XM58 sns_drn sel6_b drn vddpa sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ passes taps near vddpa

.ends
