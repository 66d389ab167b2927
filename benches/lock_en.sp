* sultrio lock when EN starts a burst with REFCLK running
.include benches/vctrl.spice
.include cells/sultrio_ring.spice
.include cells/sultrio_tx.spice
.include cells/sultrio_top.spice
.include benches/top_fixture.spice

* The clock runs from the beginning with a rising edge at trun, and EN rises inj_phase degrees of
* the input period later through the sequencer's gates with TEST low, as a host starts a burst:
* the ring's tails switch on and injection starts together, at tinj.
.param tedge=100p tpin=0.5n trun=40n
.param start_deg={inj_phase}
.param tinj={trun + start_deg / 360 / fin}

vclk clk 0 pulse(0 {vdd} {trun - floor(trun * fin) / fin} {tedge} {tedge} {0.5/fin-tedge} {1/fin})
vrst rst_source 0 pwl(0 0 2n 0 {2n+tpin} {vdd})
vtest test_source 0 0
vtck tck_source 0 0
ven en_source 0 pwl(0 0 {tinj} 0 {tinj+tpin} {vdd})

* The bias recovers over tens of nanoseconds after EN, so the run is twice the lock bench's and
* the final phase, read over its last 20 ns, is settled.
.save v(load)
.tran 20p 400n

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata lock.dat v(load)
.endc
.end
