* sultrio phases: ring, phase buffers and drivers into the core's final inverters
.include benches/vctrl.spice
.include cells/sultrio_ring.spice

.param fin=305e6 tedge=100p duty=0.5 locked=0 dtrim=0
.param rlink={locked ? 1 : 1g}
.param rfree={locked ? 1g : 1}

vda vdda 0 {vdd}
vdd vddd 0 {vdd}
ven en 0 pwl(0 0 1n 0 1.2n {vdd})
rten en ring_en 100
vvc vc 0 {vctrl}
rvc vc vctrl 1k

* clock through the input buffer while locked
vclk clk 0 pulse(0 {vdd} 0 {tedge} {tedge} {duty/fin-tedge} {1/fin})
rclk clk refclk 50
xinbuf refclk inj_buffer inj_b_buffer vdda 0 sultrio_inbuf
rlp inj_buffer inj {rlink}
rln inj_b_buffer inj_b {rlink}

* Free-running, the injection pair switches on stage 1's own inputs as the other stages'
* second pairs do. A balanced ring can sit at its DC point for ever, so a current pulse
* into ap at 40 ns kicks it.
rfp bn inj {rfree}
rfn bp inj_b {rfree}
ikick 0 ap pwl(0 0 40n 0 40.1n {locked ? 0 : 50u} 41n {locked ? 0 : 50u} 41.1n 0)

xring inj inj_b vctrl ring_en ap an bp bn cp cn vbn vdda 0 sultrio_ring
* the buffers' trim at its zero, mid, plus dtrim (make phases sweeps it for the trim's gain)
xref ref mid vddd 0 sultrio_duty_ref
vtrim trim mid {dtrim}
xpba ap an vbn trim mid pha vddd 0 sultrio_phase_buffer
xpbb bp bn vbn trim mid phb vddd 0 sultrio_phase_buffer
xpbc cp cn vbn trim mid phc vddd 0 sultrio_phase_buffer
xdrva pha 0 0 a vddd 0 sultrio_driver
xdrvb phb 0 0 b vddd 0 sultrio_driver
xdrvc phc 0 0 c vddd 0 sultrio_driver

* the core's final inverters, each into the gates of two PU and two PD stacks
XNa ab a 0 0 sky130_fd_pr__nfet_01v8 w=440 l=0.15 nf=88 ad=63.8 as=65.25 pd=465.52 ps=476.1
XPa ab a vddd vddd sky130_fd_pr__pfet_01v8 w=880 l=0.15 nf=176 ad=127.6 as=129.05 pd=931.04 ps=941.62
XCa ab 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XNb bb b 0 0 sky130_fd_pr__nfet_01v8 w=440 l=0.15 nf=88 ad=63.8 as=65.25 pd=465.52 ps=476.1
XPb bb b vddd vddd sky130_fd_pr__pfet_01v8 w=880 l=0.15 nf=176 ad=127.6 as=129.05 pd=931.04 ps=941.62
XCb bb 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XNc cb c 0 0 sky130_fd_pr__nfet_01v8 w=440 l=0.15 nf=88 ad=63.8 as=65.25 pd=465.52 ps=476.1
XPc cb c vddd vddd sky130_fd_pr__pfet_01v8 w=880 l=0.15 nf=176 ad=127.6 as=129.05 pd=931.04 ps=941.62
XCc cb 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

.save v(ap) v(an) v(bp) v(bn) v(cp) v(cn) v(pha) v(phb) v(phc) v(a) v(b) v(c) i(vda)
.tran 10p 120n

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
run
wrdata phases_free.dat v(ap) v(an)
destroy all
alterparam locked = 1
reset
tran 10p 150n
wrdata phases_locked.dat v(ap) v(an) v(bp) v(bn) v(cp) v(cn) v(pha) v(phb) v(phc) v(a) v(b) v(c) i(vda)
.endc
.end
