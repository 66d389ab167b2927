phase buffer delay, duty, input charge and supply current at 305 MHz
* Unused here, but every corner names its ring centring value.
.include benches/vctrl.spice

.param fin=305e6 period={1/fin} swing=0.7 edge=150p
.param ramp={edge/0.8} low={vdd-swing} mid={vdd-swing/2}

vvdd vdd 0 {vdd}
vbuf vddd vdd 0

* ring tail bias: diode-connected nfet at 4 uA/um, large so its own mismatch stays out
ibias vdd vbn 800u
xbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=200 l=1 nf=40 ad=29.7 as=29.7 pd=221.6 ps=221.6

* complementary ring outputs with real edges, starting from the mid level as the ring does
vsp sp 0 pwl(0 {mid} {period/4-ramp/2} {mid} {period/4+ramp/2} {vdd} {3*period/4-ramp/2} {vdd}
+ {3*period/4+ramp/2} {low} {5*period/4-ramp/2} {low} {5*period/4+ramp/2} {vdd}) r={period/4+ramp/2}
vsn sn 0 pwl(0 {mid} {period/4-ramp/2} {mid} {period/4+ramp/2} {low} {3*period/4-ramp/2} {low}
+ {3*period/4+ramp/2} {vdd} {5*period/4-ramp/2} {vdd} {5*period/4+ramp/2} {low}) r={period/4+ramp/2}
rsp sp inp 2k
rsn sn inn 2k
cwp inp 0 5f
cwn inn 0 5f
bdiff diff 0 v=v(inp)-v(inn)

* the trim held at its zero, as at power-up
xref ref trim_zero vddd 0 sultrio_duty_ref
xdut inp inn vbn trim_zero trim_zero out vddd 0 sultrio_phase_buffer

* one NAND2 input of the force mux and its wire
xloadn 0 out 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xloadp vdd out vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwo out 0 10f

.save v(diff) v(out) v(vdd) v(sp) i(vbuf) i(vsp) i(vsn)
.tran 2p 30n 0 2p

.control
run
let period = 1 / 305e6
let start = 5 * period
let half = v(vdd)[length(v(vdd)) - 1] / 2
let rise_sum = 0
let fall_sum = 0
let k = 1
while k <= 4
  meas tran t_in when v(diff)=0 rise=$&k td=$&start
  meas tran t_out when v(out)=$&half rise=$&k td=$&start
  let rise_sum = rise_sum + t_out - t_in
  meas tran t_in when v(diff)=0 fall=$&k td=$&start
  meas tran t_out when v(out)=$&half fall=$&k td=$&start
  let fall_sum = fall_sum + t_out - t_in
  let k = k + 1
end
let rise_ps = rise_sum / 4 / 1p
let fall_ps = fall_sum / 4 / 1p
let duty_ps = fall_ps - rise_ps

let stop = start + 4 * period
meas tran sp_max max v(sp) from=$&start to=$&stop
meas tran sp_min min v(sp) from=$&start to=$&stop
let swing = sp_max - sp_min

* charge into each input over one falling edge, less the bench wire
meas tran t_fall when v(diff)=0 fall=2 td=$&start
let t_begin = t_fall - period / 4
let t_end = t_fall + period / 4
meas tran q_inp integ i(vsp) from=$&t_begin to=$&t_end
meas tran q_inn integ i(vsn) from=$&t_begin to=$&t_end
let cin_inp_ff = abs(q_inp) / swing / 1f - 5
let cin_inn_ff = abs(q_inn) / swing / 1f - 5

meas tran i_avg avg i(vbuf) from=$&start to=$&stop
let idd_ua = -i_avg / 1u
meas tran out_max max v(out) from=$&start to=$&stop
meas tran out_min min v(out) from=$&start to=$&stop

echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "duty_ps = $&duty_ps"
echo "cin_inp_ff = $&cin_inp_ff"
echo "cin_inn_ff = $&cin_inn_ff"
echo "idd_ua = $&idd_ua"
echo "out_max = $&out_max"
echo "out_min = $&out_min"
quit 0
.endc
.end
