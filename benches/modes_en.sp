* sultrio mode change: EN falls during transmission and rises again
.include benches/vctrl.spice
.include cells/sultrio_ring.spice
.include cells/sultrio_tx.spice
.include cells/sultrio_top.spice
.include benches/top_fixture.spice
.include benches/modes_fixture.spice

.param fin=305e6 tedge=100p tpin=0.5n
.param ton=1n toff=100n trestart=150n

vclk clk 0 pulse(0 {vdd} 0 {tedge} {tedge} {0.5/fin-tedge} {1/fin})
vrst rst_source 0 pwl(0 0 2n 0 {2n+tpin} {vdd})
vtest test_source 0 0
vtck tck_source 0 0
ven en_source 0 pwl(0 0 {ton} 0 {ton+tpin} {vdd} {toff} {vdd} {toff+tpin} 0
+ {trestart} 0 {trestart+tpin} {vdd})

* The loops settle against each other within about 100 ns of valid rising again, and the
* spurs are read over the last 24 input cycles after that.
.tran 10p 380n
.end
