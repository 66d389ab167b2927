* sultrio supply power block by block, transmitting at 305 MHz in
.include benches/vctrl.spice
.include cells/sultrio_ring.spice

* REFCLK's duty cycle is its high time at VDD/2 over the period
.param fin=305e6 tedge=100p duty=0.5

* one supply a block group, all at vdd
vin vin 0 {vdd}
vring vring 0 {vdd}
vbuffers vbuffers 0 {vdd}
vloops vloops 0 {vdd}
vdrivers vdrivers 0 {vdd}
vcore vcore 0 {vdd}
vpa vddpa 0 {vdd}
vcc vccd 0 {vdd}

* sequencer outputs at their EN-high levels, ring_en rising after the operating point
ven en 0 pwl(0 0 1n 0 1.2n {vdd})
rten en ring_en 100
rtfe force_en 0 100
rtf force 0 100
rts sel 0 100

* bench clock through 50 ohm, control voltage through 1 kohm
vclk clk 0 pulse(0 {vdd} 0 {tedge} {tedge} {duty/fin-tedge} {1/fin})
rclk clk refclk 50
vvc vc 0 {vctrl}
rvc vc vctrl 1k

* the transmitter's blocks, wired as in sultrio_tx
xinbuf refclk inj inj_b vin 0 sultrio_inbuf
xring inj inj_b vctrl ring_en ap an bp bn cp cn vbn vring 0 sultrio_ring
xref duty_ref mid vloops 0 sultrio_duty_ref
xvalid a ring_en force_en valid vloops 0 sultrio_valid
xpba ap an vbn trim_a mid pha vbuffers 0 sultrio_phase_buffer
xpbb bp bn vbn trim_b mid phb vbuffers 0 sultrio_phase_buffer
xpbc cp cn vbn trim_c mid phc vbuffers 0 sultrio_phase_buffer
xdrva pha force force_en a vdrivers 0 sultrio_driver
xdrvb phb force force_en b vdrivers 0 sultrio_driver
xdrvc phc force force_en c vdrivers 0 sultrio_driver
xloopa a valid duty_ref mid vbn trim_a vloops 0 sultrio_duty_loop
xloopb b valid duty_ref mid vbn trim_b vloops 0 sultrio_duty_loop
xloopc c valid duty_ref mid vbn trim_c vloops 0 sultrio_duty_loop
xcore a b c drn sel sel sel sel sel sel sel sns_mid sns_drn vddpa vcore 0 sultrio_core
xlmatch drn rfout 0 sultrio_lmatch

* sense pads idle, AC-coupled 50 ohm load
rsm sns_mid 0 10meg
rsd sns_drn 0 10meg
cc rfout load 100p
rl load 0 50

.save v(load) i(vin) i(vring) i(vbuffers) i(vloops) i(vdrivers) i(vcore) i(vpa)
.tran 20p 300n

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata power.dat v(load) i(vin) i(vring) i(vbuffers) i(vloops) i(vdrivers) i(vcore) i(vpa)
.endc
.end
