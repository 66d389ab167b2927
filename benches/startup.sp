ring start-up from a supply ramp
.include benches/vctrl.spice
.include cells/sultrio_ring.spice

* supply ramps over 1 us, enable and idle clock follow it
vvss vss 0 0
vvdd vdd vss pwl(0 0 1u {vdd})
vctrl vctrl_source vss {vctrl}
rctrl vctrl_source vctrl 1k

xring vdd vss vctrl vdd ap an bp bn cp cn vbn vdd vss sultrio_ring
xbuffer_a ap an vbn a vdd vss sultrio_phase_buffer
xbuffer_b bp bn vbn b vdd vss sultrio_phase_buffer
xbuffer_c cp cn vbn c vdd vss sultrio_phase_buffer

* driver inputs (one NAND2 input each) and wire estimate
XNa vss a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPa vdd a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cwa a vss 10f
XNb vss b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPb vdd b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cwb b vss 10f
XNc vss c vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPc vdd c vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cwc c vss 10f

.save v(a) v(vbn) v(vdd)
.tran 20p 1.3u

.control
run
let ramp_end = 1u
let half = v(vdd)[length(v(vdd)) - 1] / 2

* rising edges of A after the ramp
let last_edge = -1
meas tran last_edge when v(a)=$&half rise=last
if last_edge < ramp_end
  echo "error: the ring does not run after the ramp"
  quit 1
end
let rises = vector(200) * 0
let count = 0
let edge = 0
let k = 1
while edge < last_edge
  meas tran edge when v(a)=$&half rise=$&k td=1u
  let rises[k - 1] = edge
  let count = k
  let k = k + 1
  if k > 200
    break
  end
end
if count < 12
  echo "error: only $&count rising edges after the ramp"
  quit 1
end

* final period from the last four, then the last period off by more than 1 %
let last = count - 1
let period_final = (rises[last] - rises[last - 4]) / 4
let settled = ramp_end
let k = 0
while k < last
  let period = rises[k + 1] - rises[k]
  if abs(period - period_final) > 0.01 * period_final
    let settled = rises[k + 1]
  end
  let k = k + 1
end

* last time vbn leaves its 1 % band
let vbn_final = v(vbn)[length(v(vbn)) - 1]
let band_high = 1.01 * vbn_final
let band_low = 0.99 * vbn_final
let leave_low = -1
meas tran leave_low when v(vbn)=$&band_low cross=last
if leave_low < 0
  echo "error: vbn never reached its final band"
  quit 1
end
if leave_low > settled
  let settled = leave_low
end
meas tran vbn_peak max v(vbn)
if vbn_peak > band_high
  meas tran leave_high when v(vbn)=$&band_high cross=last
  if leave_high > settled
    let settled = leave_high
  end
end

let start_ns = (settled - ramp_end) / 1n
if start_ns < 0
  let start_ns = 0
end
let period_final_ps = period_final / 1p
echo "start_ns = $&start_ns"
echo "period_final_ps = $&period_final_ps"
quit 0
.endc
.end
