* sultrio lock from three start phases
.include benches/vctrl.spice
.include cells/sultrio_ring.spice
.include cells/sultrio_tx.spice
.include benches/tx_fixture.spice

* ring_en rises at 1 ns; the ring runs on its own by 40 ns at every corner,
* and injection starts inj_phase degrees of the input period later
.param tedge=100p trun=40n
.param start_deg={inj_phase}
.param tinj={trun + start_deg / 360 / fin}

ven en 0 pwl(0 0 1n 0 1.2n {vdd})
rten en ring_en 100

* clock idles low until injection starts
vclk clk 0 pulse(0 {vdd} {tinj} {tedge} {tedge} {0.5/fin-tedge} {1/fin})
vvc vc 0 {vctrl}

.save v(load)
.tran 20p 200n

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata lock.dat v(load)
.endc
.end
