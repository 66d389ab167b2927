* sultrio ring lock range, 6 to 10 percent either side of 305 MHz
.include benches/vctrl.spice
.include cells/sultrio_ring.spice

.param fin=305e6 tedge=100p trun=40n

vda vdda 0 {vdd}
vdd vddd 0 {vdd}
ven en 0 pwl(0 0 1n 0 1.2n {vdd})
rten en ring_en 100
vvc vc 0 {vctrl}
rvc vc vctrl 1k

* clock idles low until the ring runs
vclk clk 0 pulse(0 {vdd} {trun} {tedge} {tedge} {0.5/fin-tedge} {1/fin})
rclk clk refclk 50

xinbuf refclk inj inj_b vdda 0 sultrio_inbuf
xring inj inj_b vctrl ring_en ap an bp bn cp cn vbn vdda 0 sultrio_ring
* the buffers' trim held at its zero, mid, as at power-up
xref ref mid vddd 0 sultrio_duty_ref
xpba ap an vbn mid mid pha vddd 0 sultrio_phase_buffer
xpbb bp bn vbn mid mid phb vddd 0 sultrio_phase_buffer
xpbc cp cn vbn mid mid phc vddd 0 sultrio_phase_buffer
xdrva pha 0 0 a vddd 0 sultrio_driver
xdrvb phb 0 0 b vddd 0 sultrio_driver
xdrvc phc 0 0 c vddd 0 sultrio_driver

* input of the core's final inverters
cla a 0 1.5p
clb b 0 1.5p
clc c 0 1.5p

.save v(pha)
.tran 10p 150n

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
foreach off -10 -8 -6 6 8 10
  let f = 305e6 * (1 + $off / 100)
  alterparam fin = $&f
  reset
  run
  set data = lock_range_$off
  wrdata $data v(pha)
  destroy all
end
.endc
.end
