* sultrio lock from three start phases
.include benches/vctrl.spice
.include cells/sultrio_ring.spice
.include cells/sultrio_tx.spice

* ring_en rises at 1 ns; the ring runs on its own by 40 ns at every corner,
* and injection starts inj_phase degrees of the input period later
.param tedge=100p trun=40n
.param start_deg={inj_phase}
.param tinj={trun + start_deg / 360 / fin}

vpa vddpa 0 {vdd}
vdd vddd 0 {vdd}
vda vdda 0 {vdd}
vcc vccd 0 {vdd}
ven en 0 pwl(0 0 1n 0 1.2n {vdd})
rten en ring_en 100
rtfe force_en 0 100
rtf2 force2 0 100
rtf1 force1 0 100
rtf0 force0 0 100
rts6 sel6 0 100
rts5 sel5 0 100
rts4 sel4 0 100
rts3 sel3 0 100
rts2 sel2 0 100
rts1 sel1 0 100
rts0 sel0 0 100

* clock idles low until injection starts
vclk clk 0 pulse(0 {vdd} {tinj} {tedge} {tedge} {0.5/fin-tedge} {1/fin})
rclk clk refclk 50
vvc vc 0 {vctrl}
rvc vc vctrl 1k

xtx refclk vctrl ring_en force_en force2 force1 force0
+ sel6 sel5 sel4 sel3 sel2 sel1 sel0 rfout sns_mid sns_drn vddpa vddd vdda 0 sultrio_tx

rsm sns_mid 0 1meg
rsd sns_drn 0 1meg
cc rfout load 100p
rl load 0 50

.save v(load)
.tran 10p 200n

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata lock.dat v(load)
.endc
.end
