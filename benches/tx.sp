* sultrio transmitter at 305 MHz in, 915 MHz out
.include benches/vctrl.spice
.include cells/sultrio_ring.spice
.include cells/sultrio_tx.spice
.include benches/tx_fixture.spice

* REFCLK's duty cycle is its high time at VDD/2 over the period
.param fin=305e6 tedge=100p duty=0.5

* ring_en rises after the operating point, as the sequencer gives it at EN
ven en 0 pwl(0 0 1n 0 1.2n {vdd})
rten en ring_en 100
vclk clk 0 pulse(0 {vdd} 0 {tedge} {tedge} {duty/fin-tedge} {1/fin})
vvc vc 0 {vctrl}

* The largest step is 20 ps: against 10 ps it moved pout by 0.01 dB and the spurs by 0.5 dB
* at most (design note "Time step of the whole-chain benches").
* 300 ns, the plan's limit for one whole-chain run: the duty loops are released about 62 ns in and
* are still moving at 300 ns; the spurs are read over the last 24 input cycles.
.save v(load) i(vpa) i(vdd) i(vda) v(xtx.a) v(xtx.b) v(xtx.c) v(xtx.valid) v(xtx.trim_a) v(xtx.trim_b) v(xtx.trim_c) v(xtx.mid)
.tran 20p 300n

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata tx.dat v(load) i(vpa) i(vdd) i(vda) v(xtx.a) v(xtx.b) v(xtx.c) v(xtx.valid) v(xtx.trim_a) v(xtx.trim_b) v(xtx.trim_c) v(xtx.mid)
.endc
.end
