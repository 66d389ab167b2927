* sultrio test mode: six branch states read through the sense gates
.include benches/vctrl.spice
.include cells/sultrio_ring.spice
.include cells/sultrio_tx.spice

* supplies; ring stopped and drivers forced, as the sequencer sets them in test mode
vpa vddpa 0 {vdd}
vdd vddd 0 {vdd}
vda vdda 0 {vdd}
vcc vccd 0 {vdd}
rten ring_en 0 100
rtfe force_en vccd 100
vvc vc 0 {vctrl}
rvc vc vctrl 1k
vclk refclk 0 0

* sequencer outputs, 20 ns a state (bench sources until the sequencer exists)
vforce2 force2 0 pwl(0 {vdd} 10n {vdd} 10.2n {vdd} 30n {vdd} 30.2n {vdd} 50n {vdd} 50.2n {vdd} 70n {vdd} 70.2n 0 90n 0 90.2n 0 110n 0 110.2n 0)
vforce1 force1 0 pwl(0 0 10n 0 10.2n 0 30n 0 30.2n 0 50n 0 50.2n {vdd} 70n {vdd} 70.2n {vdd} 90n {vdd} 90.2n {vdd} 110n {vdd} 110.2n 0)
vforce0 force0 0 pwl(0 0 10n 0 10.2n {vdd} 30n {vdd} 30.2n 0 50n 0 50.2n 0 70n 0 70.2n 0 90n 0 90.2n {vdd} 110n {vdd} 110.2n {vdd})
vsel0 sel0 0 pwl(0 0 10n 0 10.2n {vdd} 30n {vdd} 30.2n 0 50n 0 50.2n 0 70n 0 70.2n 0 90n 0 90.2n 0 110n 0 110.2n 0)
vsel1 sel1 0 pwl(0 0 10n 0 10.2n 0 30n 0 30.2n {vdd} 50n {vdd} 50.2n 0 70n 0 70.2n 0 90n 0 90.2n 0 110n 0 110.2n 0)
vsel2 sel2 0 pwl(0 0 10n 0 10.2n 0 30n 0 30.2n 0 50n 0 50.2n {vdd} 70n {vdd} 70.2n 0 90n 0 90.2n 0 110n 0 110.2n 0)
vsel3 sel3 0 pwl(0 0 10n 0 10.2n 0 30n 0 30.2n 0 50n 0 50.2n 0 70n 0 70.2n {vdd} 90n {vdd} 90.2n 0 110n 0 110.2n 0)
vsel4 sel4 0 pwl(0 0 10n 0 10.2n 0 30n 0 30.2n 0 50n 0 50.2n 0 70n 0 70.2n 0 90n 0 90.2n {vdd} 110n {vdd} 110.2n 0)
vsel5 sel5 0 pwl(0 0 10n 0 10.2n 0 30n 0 30.2n 0 50n 0 50.2n 0 70n 0 70.2n 0 90n 0 90.2n 0 110n 0 110.2n {vdd})
vsel6 sel6 0 {vdd}

xtx refclk vctrl ring_en force_en force2 force1 force0
+ sel6 sel5 sel4 sel3 sel2 sel1 sel0 rfout sns_mid sns_drn vddpa vddd vdda 0 sultrio_tx

* tester: forced current through RFOUT, reversed at each state, and its voltmeters
itest rfout tst pwl(0 0 10n 0m 11n 10m 30n 10m 31n -10m 50n -10m 51n 10m 70n 10m 71n -10m 90n -10m 91n 10m 110n 10m 111n -10m)
vammeter tst 0 0
rsm sns_mid 0 10meg
csm sns_mid 0 1p
rsd sns_drn 0 10meg
csd sns_drn 0 1p

.save v(sns_mid) v(sns_drn) v(vddpa) i(vammeter) v(xtx.drn)
+ v(xtx.xcore.mid_pu1) v(xtx.xcore.mid_pd1) v(xtx.xcore.mid_pu2)
+ v(xtx.xcore.mid_pd2) v(xtx.xcore.mid_pu3) v(xtx.xcore.mid_pd3)
+ v(xtx.xcore.ab) v(xtx.xcore.bb) v(xtx.xcore.cb)
.tran 10p 130n

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata sense.dat v(sns_mid) v(sns_drn) v(vddpa) i(vammeter) v(xtx.drn)
+ v(xtx.xcore.mid_pu1) v(xtx.xcore.mid_pd1) v(xtx.xcore.mid_pu2)
+ v(xtx.xcore.mid_pd2) v(xtx.xcore.mid_pu3) v(xtx.xcore.mid_pd3)
+ v(xtx.xcore.ab) v(xtx.xcore.bb) v(xtx.xcore.cb)
.endc
.end
