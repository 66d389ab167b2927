* sultrio mode change: TEST entered and left with REFCLK running and EN high
.include benches/vctrl.spice
.include cells/sultrio_ring.spice
.include cells/sultrio_tx.spice
.include cells/sultrio_top.spice
.include benches/top_fixture.spice
.include benches/modes_fixture.spice

* TCK steps state 1 to 4 at 95, 115 and 135 ns and keeps running after TEST falls
.param fin=305e6 tedge=100p tpin=0.5n
.param ton=1n tentry=80n tstep=95n tperiod=20n texit=150n

vclk clk 0 pulse(0 {vdd} 0 {tedge} {tedge} {0.5/fin-tedge} {1/fin})
vrst rst_source 0 pwl(0 0 2n 0 {2n+tpin} {vdd})
ven en_source 0 pwl(0 0 {ton} 0 {ton+tpin} {vdd})
vtest test_source 0 pwl(0 0 {tentry} 0 {tentry+tpin} {vdd} {texit} {vdd} {texit+tpin} 0)
vtck tck_source 0 pulse(0 {vdd} {tstep-tpin/2} {tpin} {tpin} {tperiod/2-tpin} {tperiod})

* The loops settle against each other within about 130 ns of valid rising again, and the
* spurs are read over the last 24 input cycles after that.
.tran 10p 420n
.end
