* Top-level fixture shared by the mode-change benches. The deck that includes it drives
* rst_source, test_source, tck_source, en_source and the clock at node clk, and sets .tran.

* supplies
vpa vddpa 0 {vdd}
vdd vddd 0 {vdd}
vda vdda 0 {vdd}
vcc vccd 0 {vdd}
vvc vc 0 {vctrl}
rvc vc vctrl 1k

* bench clock and tester drivers, 50 ohm each
rclk clk refclk 50
rrst rst_source rst_n 50
rtest test_source test 50
rtck tck_source tck 50
ren en_source en 50

xtop refclk vctrl tck rst_n test en rfout sns_mid sns_drn vddpa vddd vdda vccd 0 sultrio_top

* sense pads idle, tester voltmeters
rsm sns_mid 0 10meg
csm sns_mid 0 1p
rsd sns_drn 0 10meg
csd sns_drn 0 1p

* AC-coupled 50 ohm load
cc rfout load 100p
rl load 0 50

.save v(en) v(test) v(tck) v(refclk) v(load) i(vpa) i(vdd) i(vda) i(vcc)
+ i(l.xtop.xtx.xlmatch.l1) v(xtop.xtx.drn) v(xtop.xtx.a) v(xtop.xtx.b) v(xtop.xtx.c)
+ v(xtop.xtx.xcore.ab) v(xtop.xtx.xcore.bb) v(xtop.xtx.xcore.cb)
+ v(xtop.xtx.xcore.mid_pu1) v(xtop.xtx.xcore.mid_pd1) v(xtop.xtx.xcore.mid_pu2)
+ v(xtop.xtx.xcore.mid_pd2) v(xtop.xtx.xcore.mid_pu3) v(xtop.xtx.xcore.mid_pd3)
+ v(xtop.xtx.pha) v(xtop.xtx.ap) v(xtop.xtx.an)
+ v(xtop.xtx.valid) v(xtop.xtx.trim_a) v(xtop.xtx.trim_b) v(xtop.xtx.trim_c) v(xtop.xtx.mid)
+ v(xtop.xtx.ref)

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata modes.dat v(en) v(test) v(tck) v(refclk) v(load) i(vpa) i(vdd) i(vda) i(vcc)
+ i(l.xtop.xtx.xlmatch.l1) v(xtop.xtx.drn) v(xtop.xtx.a) v(xtop.xtx.b) v(xtop.xtx.c)
+ v(xtop.xtx.xcore.ab) v(xtop.xtx.xcore.bb) v(xtop.xtx.xcore.cb)
+ v(xtop.xtx.xcore.mid_pu1) v(xtop.xtx.xcore.mid_pd1) v(xtop.xtx.xcore.mid_pu2)
+ v(xtop.xtx.xcore.mid_pd2) v(xtop.xtx.xcore.mid_pu3) v(xtop.xtx.xcore.mid_pd3)
+ v(xtop.xtx.pha) v(xtop.xtx.ap) v(xtop.xtx.an)
+ v(xtop.xtx.valid) v(xtop.xtx.trim_a) v(xtop.xtx.trim_b) v(xtop.xtx.trim_c) v(xtop.xtx.mid)
+ v(xtop.xtx.ref)
.endc
