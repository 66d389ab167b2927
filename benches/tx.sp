* sultrio transmitter at 305 MHz in, 915 MHz out
.include benches/vctrl.spice
.include cells/sultrio_ring.spice
.include cells/sultrio_tx.spice
.include benches/tx_fixture.spice

.param fin=305e6 tedge=100p

rten ring_en vccd 100
vclk clk 0 pulse(0 {vdd} 0 {tedge} {tedge} {0.5/fin-tedge} {1/fin})
vvc vc 0 {vctrl}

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
