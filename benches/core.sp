* sultrio output stage alone, three 305 MHz phases into the L-match and 50 ohm
.include cells/sultrio_lmatch.spice

.param fin=305e6 tedge=100p aligned=0

* Each phase comes through the output resistance of the last driver stage (XM21 and
* XM22 of sultrio_driver), taken as 3/4 VDD / Idsat at tt and 1.8 V: 18.4 ohm for the
* nfet at 73.4 mA and 19.7 ohm for the pfet at 68.5 mA.
.param rdrv=19

* supplies
vpa vddpa 0 {vdd}
vdd vddd 0 {vdd}

* phases at 0, 120 and 240 degrees, or all at 0 for the bus skew run
va srca 0 pulse(0 {vdd} 0 {tedge} {tedge} {0.5/fin-tedge} {1/fin})
vb srcb 0 pulse(0 {vdd} {(1-aligned)/(3*fin)} {tedge} {tedge} {0.5/fin-tedge} {1/fin})
vc srcc 0 pulse(0 {vdd} {2*(1-aligned)/(3*fin)} {tedge} {tedge} {0.5/fin-tedge} {1/fin})
ra srca a {rdrv}
rb srcb b {rdrv}
rc srcc c {rdrv}

* test mode off, sense pads idle
rs6 sel6 0 100
rs5 sel5 0 100
rs4 sel4 0 100
rs3 sel3 0 100
rs2 sel2 0 100
rs1 sel1 0 100
rs0 sel0 0 100
rsm sns_mid 0 10meg
rsd sns_drn 0 10meg

xcore a b c drn sel6 sel5 sel4 sel3 sel2 sel1 sel0 sns_mid sns_drn vddpa vddd 0 sultrio_core
xlmatch drn rfout 0 sultrio_lmatch

* AC-coupled 50 ohm load
cc rfout load 100p
rl load 0 50

.save v(load) i(vpa) i(vdd) v(a) v(b) v(c) v(xcore.ab) v(xcore.bb) v(xcore.cb)
.tran 10p 60n

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata core.dat v(load) i(vpa) i(vdd)

* aligned phases: each bus's delay from its own input edge
alterparam aligned=1
reset
tran 5p 8n
wrdata core_skew.dat v(a) v(b) v(c) v(xcore.ab) v(xcore.bb) v(xcore.cb)
.endc
.end
