* sultrio mode change on the schematic core: stack device currents beside the node voltages
.include benches/vctrl.spice
.include cells/sultrio_ring.spice
.include cells/sultrio_tx.spice

* Run with --schematic, because the drawn core's devices are renumbered and their currents
* can't be read. The sequencer has no schematic, so its outputs with TEST low come from EN
* and its complement here, and the transmitter keeps the top level's instance names.
.param fin=305e6 tedge=100p tpin=0.5n
.param ton=1n toff=60n trestart=80n

.subckt modes_check_top refclk vctrl en en_b rfout sns_mid sns_drn vddpa vddd vdda vss
rten en ring_en 100
rtfe en_b force_en 100
rtf2 force2 vddd 100
rtf1 force1 vss 100
rtf0 force0 vss 100
rts6 sel6 vss 100
rts5 sel5 vss 100
rts4 sel4 vss 100
rts3 sel3 vss 100
rts2 sel2 vss 100
rts1 sel1 vss 100
rts0 sel0 vss 100
xtx refclk vctrl ring_en force_en force2 force1 force0
+ sel6 sel5 sel4 sel3 sel2 sel1 sel0 rfout sns_mid sns_drn vddpa vddd vdda vss sultrio_tx
.ends

* supplies
vpa vddpa 0 {vdd}
vdd vddd 0 {vdd}
vda vdda 0 {vdd}
vcc vccd 0 {vdd}
vvc vc 0 {vctrl}
rvc vc vctrl 1k

* bench clock through 50 ohm, EN and its complement
vclk clk 0 pulse(0 {vdd} 0 {tedge} {tedge} {0.5/fin-tedge} {1/fin})
rclk clk refclk 50
ven en 0 pwl(0 0 {ton} 0 {ton+tpin} {vdd} {toff} {vdd} {toff+tpin} 0
+ {trestart} 0 {trestart+tpin} {vdd})
ven_b en_b 0 pwl(0 {vdd} {ton} {vdd} {ton+tpin} 0 {toff} 0 {toff+tpin} {vdd}
+ {trestart} {vdd} {trestart+tpin} 0)
vtest test 0 0
vtck tck 0 0

xtop refclk vctrl en en_b rfout sns_mid sns_drn vddpa vddd vdda 0 modes_check_top

* sense pads idle, tester voltmeters
rsm sns_mid 0 10meg
csm sns_mid 0 1p
rsd sns_drn 0 10meg
csd sns_drn 0 1p

* AC-coupled 50 ohm load
cc rfout load 100p
rl load 0 50

.save v(en) v(test) v(tck) v(refclk) v(load) i(vpa) i(vdd) i(vda) i(vcc)
+ i(l.xtop.xtx.xlmatch.l1) v(xtop.xtx.drn) v(xtop.xtx.a) v(xtop.xtx.b) v(xtop.xtx.c)
+ v(xtop.xtx.xcore.ab) v(xtop.xtx.xcore.bb) v(xtop.xtx.xcore.cb)
+ v(xtop.xtx.xcore.mid_pu1) v(xtop.xtx.xcore.mid_pd1) v(xtop.xtx.xcore.mid_pu2)
+ v(xtop.xtx.xcore.mid_pd2) v(xtop.xtx.xcore.mid_pu3) v(xtop.xtx.xcore.mid_pd3)
+ v(xtop.xtx.pha) v(xtop.xtx.ap) v(xtop.xtx.an)
.save @m.xtop.xtx.xcore.xm11.msky130_fd_pr__pfet_01v8[id] @m.xtop.xtx.xcore.xm12.msky130_fd_pr__pfet_01v8[id]
+ @m.xtop.xtx.xcore.xm13.msky130_fd_pr__nfet_01v8[id] @m.xtop.xtx.xcore.xm14.msky130_fd_pr__nfet_01v8[id]
+ @m.xtop.xtx.xcore.xm15.msky130_fd_pr__pfet_01v8[id] @m.xtop.xtx.xcore.xm16.msky130_fd_pr__pfet_01v8[id]
+ @m.xtop.xtx.xcore.xm17.msky130_fd_pr__nfet_01v8[id] @m.xtop.xtx.xcore.xm18.msky130_fd_pr__nfet_01v8[id]
+ @m.xtop.xtx.xcore.xm19.msky130_fd_pr__pfet_01v8[id] @m.xtop.xtx.xcore.xm20.msky130_fd_pr__pfet_01v8[id]
+ @m.xtop.xtx.xcore.xm21.msky130_fd_pr__nfet_01v8[id] @m.xtop.xtx.xcore.xm22.msky130_fd_pr__nfet_01v8[id]

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata modes.dat v(en) v(test) v(tck) v(refclk) v(load) i(vpa) i(vdd) i(vda) i(vcc)
+ i(l.xtop.xtx.xlmatch.l1) v(xtop.xtx.drn) v(xtop.xtx.a) v(xtop.xtx.b) v(xtop.xtx.c)
+ v(xtop.xtx.xcore.ab) v(xtop.xtx.xcore.bb) v(xtop.xtx.xcore.cb)
+ v(xtop.xtx.xcore.mid_pu1) v(xtop.xtx.xcore.mid_pd1) v(xtop.xtx.xcore.mid_pu2)
+ v(xtop.xtx.xcore.mid_pd2) v(xtop.xtx.xcore.mid_pu3) v(xtop.xtx.xcore.mid_pd3)
+ v(xtop.xtx.pha) v(xtop.xtx.ap) v(xtop.xtx.an)
wrdata devices.dat @m.xtop.xtx.xcore.xm11.msky130_fd_pr__pfet_01v8[id] @m.xtop.xtx.xcore.xm12.msky130_fd_pr__pfet_01v8[id]
+ @m.xtop.xtx.xcore.xm13.msky130_fd_pr__nfet_01v8[id] @m.xtop.xtx.xcore.xm14.msky130_fd_pr__nfet_01v8[id]
+ @m.xtop.xtx.xcore.xm15.msky130_fd_pr__pfet_01v8[id] @m.xtop.xtx.xcore.xm16.msky130_fd_pr__pfet_01v8[id]
+ @m.xtop.xtx.xcore.xm17.msky130_fd_pr__nfet_01v8[id] @m.xtop.xtx.xcore.xm18.msky130_fd_pr__nfet_01v8[id]
+ @m.xtop.xtx.xcore.xm19.msky130_fd_pr__pfet_01v8[id] @m.xtop.xtx.xcore.xm20.msky130_fd_pr__pfet_01v8[id]
+ @m.xtop.xtx.xcore.xm21.msky130_fd_pr__nfet_01v8[id] @m.xtop.xtx.xcore.xm22.msky130_fd_pr__nfet_01v8[id]
.endc

.tran 10p 140n
.end
