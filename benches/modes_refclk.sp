* sultrio mode change: REFCLK stops during transmission and starts again
.include benches/vctrl.spice
.include cells/sultrio_ring.spice
.include cells/sultrio_tx.spice
.include cells/sultrio_top.spice
.include benches/top_fixture.spice
.include benches/modes_fixture.spice

* The clock is three pulse sources in series. The second cancels the first from its 30th
* cycle on, so the clock stops low after a whole cycle, and the third starts it again at a
* phase unrelated to the free-running ring's.
.param fin=305e6 tedge=100p tpin=0.5n
.param ton=1n tstop={30/fin} trestart=166n

vclk clk clk_stop pulse(0 {vdd} 0 {tedge} {tedge} {0.5/fin-tedge} {1/fin})
vclk_stop clk_stop clk_restart pulse(0 {-vdd} {tstop} {tedge} {tedge} {0.5/fin-tedge} {1/fin})
vclk_restart clk_restart 0 pulse(0 {vdd} {trestart} {tedge} {tedge} {0.5/fin-tedge} {1/fin})
vrst rst_source 0 pwl(0 0 2n 0 {2n+tpin} {vdd})
vtest test_source 0 0
vtck tck_source 0 0
ven en_source 0 pwl(0 0 {ton} 0 {ton+tpin} {vdd})

* The loops run on through the gap and take about 370 ns to settle after REFCLK returns, and
* the spurs are read over the last 24 input cycles after that.
.tran 10p 660n
.end
