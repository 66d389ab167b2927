* Transmitter fixture shared by the tx and lock benches. The deck that includes it
* drives ring_en, the clock at node clk and vctrl at node vc.

* supplies
vpa vddpa 0 {vdd}
vdd vddd 0 {vdd}
vda vdda 0 {vdd}
vcc vccd 0 {vdd}

* sequencer outputs other than ring_en at their EN-high levels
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
rclk clk refclk 50
rvc vc vctrl 1k

xtx refclk vctrl ring_en force_en force2 force1 force0
+ sel6 sel5 sel4 sel3 sel2 sel1 sel0 rfout sns_mid sns_drn vddpa vddd vdda 0 sultrio_tx

* sense pads idle, tester probe
rsm sns_mid 0 10meg
rsd sns_drn 0 10meg

* AC-coupled 50 ohm load
cc rfout load 100p
rl load 0 50
