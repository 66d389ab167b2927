* Top-level fixture shared by the mode-change benches and lock_en: sultrio_top with its supplies,
* VCTRL through 1 kohm, 50 ohm tester drivers, the sense pads' voltmeters and the 50 ohm load. The
* deck that includes it drives rst_source, test_source, tck_source, en_source and the clock at
* node clk, and sets what it saves and .tran.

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
