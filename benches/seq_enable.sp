* sultrio enable: ring_en and force_en from the sequencer's gates on an EN pulse
.include benches/vctrl.spice
.include cells/sultrio_ring.spice
.include cells/sultrio_tx.spice
.include cells/sultrio_top.spice

.param tedge=0.5n

* supplies
vpa vddpa 0 {vdd}
vdd vddd 0 {vdd}
vda vdda 0 {vdd}
vcc vccd 0 {vdd}
vvc vc 0 {vctrl}
rvc vc vctrl 1k
vclk refclk 0 0

* tester drivers, 50 ohm each: transmit mode, EN high from 5 to 25 ns
vrst rst_src 0 {vdd}
rrst rst_src rst_n 50
vtest test_src 0 0
rtest test_src test 50
vtck tck_src 0 0
rtck tck_src tck 50
ven en_src 0 pwl(0 0 {5n-tedge/2} 0 {5n+tedge/2} {vdd} {25n-tedge/2} {vdd} {25n+tedge/2} 0)
ren en_src en 50

xtop refclk vctrl tck rst_n test en rfout sns_mid sns_drn vddpa vddd vdda vccd 0 sultrio_top
rload rfout 0 50

.save v(vccd) v(xtop.ring_en) v(xtop.force_en) v(xtop.xtx.a) v(xtop.xtx.b) v(xtop.xtx.c)
.tran 5p 40n

.control
run
let half = v(vccd)[0] / 2
meas tran ring_on when v(xtop.ring_en)=$&half rise=1
meas tran force_off when v(xtop.force_en)=$&half fall=1
meas tran ring_off when v(xtop.ring_en)=$&half fall=1
meas tran force_on when v(xtop.force_en)=$&half rise=1
* EN rising: drivers released ahead of ring_en; EN falling: drivers forced ahead of its fall
let released_early = (ring_on - force_off) * 1e12
let forced_early = (ring_off - force_on) * 1e12
echo "release_before_ring_ps = $&released_early"
echo "force_before_stop_ps = $&forced_early"

* The stopped ring gives every phase buffer a high, so the drivers pass 111 until the ring's
* first edge reaches one of them.
meas tran a_falls when v(xtop.xtx.a)=$&half fall=1
meas tran b_falls when v(xtop.xtx.b)=$&half fall=1
meas tran c_falls when v(xtop.xtx.c)=$&half fall=1
let first_edge = a_falls
if b_falls < first_edge
  let first_edge = b_falls
end
if c_falls < first_edge
  let first_edge = c_falls
end
let idle = (first_edge - force_off) * 1e9
echo "idle_code_ns = $&idle"
.endc
.end
