* sultrio_lmatch
.subckt sultrio_lmatch drn rfout vss

* series inductor
* The kit has no inductor model, so the series inductor is a lumped L with its
* loss as a series resistor (Q 15 at 915 MHz). It sits outside the drawn core.
L1 drn loss 4.35n
R1 loss rfout 1.67

* shunt MIM
XC1 rfout vss sky130_fd_pr__cap_mim_m3_1 w=21 l=21  $ 0.89 pF each, 3.58 pF at tt, 3.16 pF at cap low
XC2 rfout vss sky130_fd_pr__cap_mim_m3_1 w=21 l=21
XC3 rfout vss sky130_fd_pr__cap_mim_m3_1 w=21 l=21
XC4 rfout vss sky130_fd_pr__cap_mim_m3_1 w=21 l=21
.ends
