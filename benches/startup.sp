ring start-up from a supply ramp
.include benches/vctrl.spice
.include cells/sultrio_ring.spice

* supply ramps over 1 us, enable and idle clock follow it
vvss vss 0 0
vvdd vdd vss pwl(0 0 1u {vdd})
vctrl vctrl_source vss {vctrl}
rctrl vctrl_source vctrl 1k

xring vdd vss vctrl vdd ap an bp bn cp cn vbn vdd vss sultrio_ring
* the buffers' trim held at its zero, mid, as at power-up
xref ref mid vdd vss sultrio_duty_ref
xbuffer_a ap an vbn mid mid a vdd vss sultrio_phase_buffer
xbuffer_b bp bn vbn mid mid b vdd vss sultrio_phase_buffer
xbuffer_c cp cn vbn mid mid c vdd vss sultrio_phase_buffer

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

.save v(a) v(vdd) v(vbn) v(xring.vbp)
.tran 20p 1.3u

.control
run
let ramp_end = 1u
let n = length(time)
* The ring is judged after its phase buffer, because a ring that runs at a swing
* the buffer cannot resolve gives the drivers nothing.
let clock = v(a)
let half = v(vdd)[n - 1] / 2
let bias_n = v(vbn)
let bias_p = v(xring.vbp)

* Edges and settling come from loops over the vectors rather than meas, whose every
* result would be printed and recorded as a figure.

* rising crossings of A after the ramp
let rises = vector(400) * 0
let count = 0
let k = 1
while k < n
  if time[k] > ramp_end
    if clock[k - 1] < half
      if clock[k] >= half
        if count < 400
          let rises[count] = time[k - 1] + (half - clock[k - 1]) * (time[k] - time[k - 1]) / (clock[k] - clock[k - 1])
          let count = count + 1
        end
      end
    end
  end
  let k = k + 1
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

* last time vbn or vbp is outside 1 % of its final value
let vbn_final = bias_n[n - 1]
let vbp_final = bias_p[n - 1]
let k = n - 1
while k > 0
  if abs(bias_n[k] - vbn_final) > 0.01 * vbn_final
    break
  end
  if abs(bias_p[k] - vbp_final) > 0.01 * vbp_final
    break
  end
  let k = k - 1
end
if k = 0
  echo "error: the bias never left its final band"
  quit 1
end
if time[k] > settled
  let settled = time[k]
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
