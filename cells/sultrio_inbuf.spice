* sultrio_inbuf
.subckt sultrio_inbuf refclk inj inj_b vdda vss

* first inverter, light load on the 50 ohm clock source
XM1 inj_b refclk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 3 fF of input with XM2
XM2 inj_b refclk vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x for equal edges

* second inverter, fan-out 3 to the injection pair gates
XM3 inj inj_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ fan-out 3 from XM1/XM2
XM4 inj inj_b vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ 2x for equal edges

Cw1 inj_b vss 5f $ wire load estimate
Cw2 inj vss 5f $ wire load estimate
.ends
