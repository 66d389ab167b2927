* sultrio transmitter at 305 MHz in, 915 MHz out
.include benches/vctrl.spice
.include cells/sultrio_ring.spice
.include cells/sultrio_tx.spice

.param fin=305e6 tedge=100p

* supplies and sequencer outputs at their EN-high levels
vpa vddpa 0 {vdd}
vdd vddd 0 {vdd}
vda vdda 0 {vdd}
vcc vccd 0 {vdd}
rten ring_en vccd 100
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

* bench clock through 50 ohm, control voltage through 1 kohm
vclk clk 0 pulse(0 {vdd} 0 {tedge} {tedge} {0.5/fin-tedge} {1/fin})
rclk clk refclk 50
vvc vc 0 {vctrl}
rvc vc vctrl 1k

xtx refclk vctrl ring_en force_en force2 force1 force0
+ sel6 sel5 sel4 sel3 sel2 sel1 sel0 rfout sns_mid sns_drn vddpa vddd vdda 0 sultrio_tx

* sense pads idle, tester probe
rsm sns_mid 0 1meg
rsd sns_drn 0 1meg

* AC-coupled 50 ohm load
cc rfout load 100p
rl load 0 50

.save v(load) i(vpa) i(vdd) i(vda) v(xtx.a) v(xtx.b) v(xtx.c)
.tran 10p 200n

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata tx.dat v(load) i(vpa) i(vdd) i(vda) v(xtx.a) v(xtx.b) v(xtx.c)
.endc
.end
