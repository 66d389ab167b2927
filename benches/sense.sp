* sultrio test mode: six branch states read through the sense gates
.include benches/vctrl.spice
.include cells/sultrio_ring.spice
.include cells/sultrio_tx.spice
.include cells/sultrio_top.spice

* TEST rises at 10 ns, then TCK rises every 20 ns from 30 ns, one state each
.param tedge=0.5n tperiod=20n

* supplies
vpa vddpa 0 {vdd}
vdd vddd 0 {vdd}
vda vdda 0 {vdd}
vcc vccd 0 {vdd}
vvc vc 0 {vctrl}
rvc vc vctrl 1k
vclk refclk 0 0

* tester drivers, 50 ohm each: reset released before TEST, EN low
vrst rst_src 0 pwl(0 0 2n 0 {2n+tedge} {vdd})
rrst rst_src rst_n 50
vtest test_src 0 pwl(0 0 {10n-tedge/2} 0 {10n+tedge/2} {vdd})
rtest test_src test 50
vtck tck_src 0 pulse(0 {vdd} {30n-tedge/2} {tedge} {tedge} {tperiod/2-tedge} {tperiod})
rtck tck_src tck 50
ven en_src 0 0
ren en_src en 50

xtop refclk vctrl tck rst_n test en rfout sns_mid sns_drn vddpa vddd vdda vccd 0 sultrio_top

* tester: forced current through RFOUT, reversed at each state, and its voltmeters
itest rfout tst pwl(0 0 10n 0m 11n 10m 30n 10m 31n -10m 50n -10m 51n 10m 70n 10m 71n -10m
+ 90n -10m 91n 10m 110n 10m 111n -10m 130n -10m 131n 10m)
vammeter tst 0 0
rsm sns_mid 0 10meg
csm sns_mid 0 1p
rsd sns_drn 0 10meg
csd sns_drn 0 1p

.save v(tck) v(test) v(sns_mid) v(sns_drn) v(vddpa) i(vammeter) v(xtop.xtx.drn)
+ v(xtop.xtx.xcore.mid_pu1) v(xtop.xtx.xcore.mid_pd1) v(xtop.xtx.xcore.mid_pu2)
+ v(xtop.xtx.xcore.mid_pd2) v(xtop.xtx.xcore.mid_pu3) v(xtop.xtx.xcore.mid_pd3)
+ v(xtop.xtx.xcore.ab) v(xtop.xtx.xcore.bb) v(xtop.xtx.xcore.cb)
.tran 50p 132n

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata sense.dat v(tck) v(test) v(sns_mid) v(sns_drn) v(vddpa) i(vammeter) v(xtop.xtx.drn)
+ v(xtop.xtx.xcore.mid_pu1) v(xtop.xtx.xcore.mid_pd1) v(xtop.xtx.xcore.mid_pu2)
+ v(xtop.xtx.xcore.mid_pd2) v(xtop.xtx.xcore.mid_pu3) v(xtop.xtx.xcore.mid_pd3)
+ v(xtop.xtx.xcore.ab) v(xtop.xtx.xcore.bb) v(xtop.xtx.xcore.cb)
.endc
.end
