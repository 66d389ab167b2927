* sultrio mode change on the schematic core: stack device currents beside the node voltages
.include benches/vctrl.spice
.include cells/sultrio_ring.spice
.include cells/sultrio_tx.spice
.include cells/sultrio_top.spice
.include benches/modes_fixture.spice

* Run with --schematic: the drawn core's devices are renumbered and their currents are not
* reachable, so this bench checks the currents that the post reads from the node voltages.
.param fin=305e6 tedge=100p tpin=0.5n
.param ton=1n toff=60n trestart=80n

vclk clk 0 pulse(0 {vdd} 0 {tedge} {tedge} {0.5/fin-tedge} {1/fin})
vrst rst_source 0 pwl(0 0 2n 0 {2n+tpin} {vdd})
vtest test_source 0 0
vtck tck_source 0 0
ven en_source 0 pwl(0 0 {ton} 0 {ton+tpin} {vdd} {toff} {vdd} {toff+tpin} 0
+ {trestart} 0 {trestart+tpin} {vdd})

.save @m.xtop.xtx.xcore.xm11.msky130_fd_pr__pfet_01v8[id] @m.xtop.xtx.xcore.xm12.msky130_fd_pr__pfet_01v8[id]
+ @m.xtop.xtx.xcore.xm13.msky130_fd_pr__nfet_01v8[id] @m.xtop.xtx.xcore.xm14.msky130_fd_pr__nfet_01v8[id]
+ @m.xtop.xtx.xcore.xm15.msky130_fd_pr__pfet_01v8[id] @m.xtop.xtx.xcore.xm16.msky130_fd_pr__pfet_01v8[id]
+ @m.xtop.xtx.xcore.xm17.msky130_fd_pr__nfet_01v8[id] @m.xtop.xtx.xcore.xm18.msky130_fd_pr__nfet_01v8[id]
+ @m.xtop.xtx.xcore.xm19.msky130_fd_pr__pfet_01v8[id] @m.xtop.xtx.xcore.xm20.msky130_fd_pr__pfet_01v8[id]
+ @m.xtop.xtx.xcore.xm21.msky130_fd_pr__nfet_01v8[id] @m.xtop.xtx.xcore.xm22.msky130_fd_pr__nfet_01v8[id]

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata devices.dat @m.xtop.xtx.xcore.xm11.msky130_fd_pr__pfet_01v8[id] @m.xtop.xtx.xcore.xm12.msky130_fd_pr__pfet_01v8[id]
+ @m.xtop.xtx.xcore.xm13.msky130_fd_pr__nfet_01v8[id] @m.xtop.xtx.xcore.xm14.msky130_fd_pr__nfet_01v8[id]
+ @m.xtop.xtx.xcore.xm15.msky130_fd_pr__pfet_01v8[id] @m.xtop.xtx.xcore.xm16.msky130_fd_pr__pfet_01v8[id]
+ @m.xtop.xtx.xcore.xm17.msky130_fd_pr__nfet_01v8[id] @m.xtop.xtx.xcore.xm18.msky130_fd_pr__nfet_01v8[id]
+ @m.xtop.xtx.xcore.xm19.msky130_fd_pr__pfet_01v8[id] @m.xtop.xtx.xcore.xm20.msky130_fd_pr__pfet_01v8[id]
+ @m.xtop.xtx.xcore.xm21.msky130_fd_pr__nfet_01v8[id] @m.xtop.xtx.xcore.xm22.msky130_fd_pr__nfet_01v8[id]
.endc

.tran 10p 140n
.end
