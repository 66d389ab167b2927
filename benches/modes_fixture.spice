* What the mode-change benches save and write, after benches/top_fixture.spice

.save v(en) v(test) v(tck) v(refclk) v(load) i(vpa) i(vdd) i(vda) i(vcc)
+ i(l.xtop.xtx.xlmatch.l1) v(xtop.xtx.drn) v(xtop.xtx.a) v(xtop.xtx.b) v(xtop.xtx.c)
+ v(xtop.xtx.xcore.ab) v(xtop.xtx.xcore.bb) v(xtop.xtx.xcore.cb)
+ v(xtop.xtx.xcore.mid_pu1) v(xtop.xtx.xcore.mid_pd1) v(xtop.xtx.xcore.mid_pu2)
+ v(xtop.xtx.xcore.mid_pd2) v(xtop.xtx.xcore.mid_pu3) v(xtop.xtx.xcore.mid_pd3)
+ v(xtop.xtx.pha) v(xtop.xtx.ap) v(xtop.xtx.an)
+ v(xtop.xtx.valid) v(xtop.xtx.trim_a) v(xtop.xtx.trim_b) v(xtop.xtx.trim_c) v(xtop.xtx.mid)
+ v(xtop.xtx.ref)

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
+ v(xtop.xtx.valid) v(xtop.xtx.trim_a) v(xtop.xtx.trim_b) v(xtop.xtx.trim_c) v(xtop.xtx.mid)
+ v(xtop.xtx.ref)
.endc
