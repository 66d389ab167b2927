duty loop, open: filter gain, integrator rate, input error, ripple, hold steps, droop, range, supply
.include benches/vctrl.spice

.param fin=305e6 period={1/fin} edge=80p
.param high={period/2} amp={vdd}
.param rel=10n hold=340n back=390n

vvdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vlp vddl vdd 0
vrf vddr vdd 0

* phase: a driver with real edges into the core's 2.4 pF, high time set by high
vsrc src 0 pulse(0 {amp} 0 {edge} {edge} {high-edge} {period})
rsrc src in 1k
xdrv in 0 0 phase vdrv 0 sultrio_driver
cload phase 0 2.4p

* valid from the valid cell's output inverter
vval val_s 0 pwl(0 0 {rel} 0 {rel+200p} {vdd} {hold} {vdd} {hold+200p} 0 {back} 0 {back+200p} {vdd})
rval val_s valid 500

* the ring's tail-mirror gate follows vctrl through a transmission gate
vvbn vbn_s 0 {vctrl}
rvbn vbn_s vbn 1k

* Two loops share the phase and the reference. Their difference is free of the reference's error,
* which is common to the three loops of the transmitter.
vph1 phase ph1 0
xl1 ph1 valid ref mid vbn trim1 vddl 0 sultrio_duty_loop
xl2 phase valid ref mid vbn trim2 vddl 0 sultrio_duty_loop
xref ref mid vddr 0 sultrio_duty_ref

* the phase buffer's trim input and its wire (estimate)
ct1 trim1 0 20f
ct2 trim2 0 20f

.save v(vdd) v(phase) v(ref) v(trim1) v(trim2) v(xl1.f3) v(xl2.f3) v(xl1.f1) i(vlp) i(vrf) i(vph1)

.control
let t = 1 / 305e6

* runs 1 and 2: two high times 10 ps apart, released at 10 ns and read 300 to 340 ns later,
* once the filter has settled
foreach run 1 2
  if $run = 2
    alterparam high = 1.6494n
    alterparam hold = 600n
    reset
  end
  tran 10p 340n 0 10p
  let half = v(vdd)[0] / 2
  let t0 = 300n
  let t1 = 340n - t

  * high time of the phase over four periods
  let sum = 0
  let k = 1
  while k <= 4
    meas tran tr when v(phase)=$&half rise=$&k td=$&t0
    meas tran tf when v(phase)=$&half fall=1 td=$&tr
    let sum = sum + tf - tr
    let k = k + 1
  end
  let x = sum / 4
  set high_$run = "$&x"

  * filter level against ref and integrator rate of both loops
  meas tran lvl avg v(xl1.f3) from=$&t0 to=$&t1
  meas tran r avg v(ref) from=$&t0 to=$&t1
  let x = lvl - r
  set lvl_$run = "$&x"
  let t0e = t0 + t
  let t1s = t1 - t
  meas tran a1 avg v(trim1) from=$&t0 to=$&t0e
  meas tran b1 avg v(trim1) from=$&t1s to=$&t1
  meas tran a2 avg v(trim2) from=$&t0 to=$&t0e
  meas tran b2 avg v(trim2) from=$&t1s to=$&t1
  let x = (b1 - a1) / (t1s - t0)
  set rate1_$run = "$&x"
  let x = (b2 - a2) / (t1s - t0)
  set rate2_$run = "$&x"
end

* run 1 again: power-up state, ripple, supply, and a hold from 340 to 390 ns
alterparam high = 1.6394n
alterparam hold = 340n
reset
tran 10p 430n 0 10p
let t0 = 300n
let t1 = 340n - t
let t1s = t1 - t
meas tran trim0 find v(trim1) at=0
meas tran ref0 find v(ref) at=0
let trim0_mv = (trim0 - ref0) / 1m
let ref_v = ref0
meas tran rmax max v(xl1.f3) from=$&t1s to=$&t1
meas tran rmin min v(xl1.f3) from=$&t1s to=$&t1
let ripple_mv = (rmax - rmin) / 1m
meas tran fmax max v(xl1.f1) from=$&t1s to=$&t1
meas tran fmin min v(xl1.f1) from=$&t1s to=$&t1
let f1_ripple_mv = (fmax - fmin) / 1m
meas tran il avg i(vlp) from=$&t0 to=$&t1
meas tran ir avg i(vrf) from=$&t0 to=$&t1
let pwr = v(phase) * i(vph1)
meas tran pph avg pwr from=$&t0 to=$&t1
let idd_ua = -il / 2 / 1u
let iref_ua = -ir / 1u
let phase_uw = pph / 1u

* steps on trim and f3 at valid's falling (340 ns) and rising (390 ns) edges, read 3 ns
* either side and corrected for the integrator's rate before the edge
let s = 3n
foreach edge 1 2
  if $edge = 1
    let te = 340n
  else
    let te = 390n
  end
  let tb0 = te - s - t
  let tb1 = te - s
  let ta0 = te + s
  let ta1 = te + s + t
  let tc0 = tb0 - 10n
  let tc1 = tb1 - 10n
  meas tran tc avg v(trim1) from=$&tc0 to=$&tc1
  meas tran tb avg v(trim1) from=$&tb0 to=$&tb1
  meas tran ta avg v(trim1) from=$&ta0 to=$&ta1
  meas tran fb avg v(xl1.f3) from=$&tb0 to=$&tb1
  meas tran fa avg v(xl1.f3) from=$&ta0 to=$&ta1
  if $edge = 1
    let step_trim_hold_mv = (ta - tb - (tb - tc) * 0.6) / 1m
    let step_f3_hold_mv = (fa - fb) / 1m
  else
    let step_trim_release_mv = (ta - tb) / 1m
    let step_f3_release_mv = (fa - fb) / 1m
  end
end
meas tran hb avg v(trim1) from=345n to=348n
meas tran he avg v(trim1) from=382n to=385n
let hold_drift_mv = (he - hb) / 1m

* filter gain, integrator rate per mV at its input, and the high time at which trim stops
let h_1 = $high_1
let h_2 = $high_2
let l_1 = $lvl_1
let l_2 = $lvl_2
let r1_1 = $rate1_1
let r1_2 = $rate1_2
let r2_1 = $rate2_1
let r2_2 = $rate2_2
let gain_mv_per_ps = (l_2 - l_1) / (h_2 - h_1) * 1e-9
let rate_vus_per_mv = (r1_2 - r1_1) / (l_2 - l_1) * 1e-9
let z1 = h_1 - r1_1 * (h_2 - h_1) / (r1_2 - r1_1)
let z2 = h_1 - r2_1 * (h_2 - h_1) / (r2_2 - r2_1)
let err_ps = (z1 - t / 2) / 1p
let err_own_ps = (z1 - z2) / sqrt(2) / 1p
let err_own_mv = err_own_ps * gain_mv_per_ps
echo "trim0_mv = $&trim0_mv"
echo "ref_v = $&ref_v"
echo "gain_mv_per_ps = $&gain_mv_per_ps"
echo "rate_vus_per_mv = $&rate_vus_per_mv"
echo "err_ps = $&err_ps"
echo "err_own_ps = $&err_own_ps"
echo "err_own_mv = $&err_own_mv"
echo "ripple_mv = $&ripple_mv"
echo "f1_ripple_mv = $&f1_ripple_mv"
echo "step_trim_hold_mv = $&step_trim_hold_mv"
echo "step_trim_release_mv = $&step_trim_release_mv"
echo "step_f3_hold_mv = $&step_f3_hold_mv"
echo "step_f3_release_mv = $&step_f3_release_mv"
echo "hold_drift_mv = $&hold_drift_mv"
echo "idd_ua = $&idd_ua"
echo "iref_ua = $&iref_ua"
echo "phase_uw = $&phase_uw"

* runs 4 and 5: a long and a short phase drive trim to either end of its range
foreach run 1 2
  if $run = 1
    alterparam high = 1.8394n
  else
    alterparam high = 1.4394n
  end
  alterparam hold = 600n
  reset
  tran 10p 500n 0 10p
  meas tran r avg v(ref) from=450n to=490n
  meas tran lim avg v(trim1) from=450n to=490n
  let x = (lim - r) / 1m
  set range_$run = "$&x"
  * the last level reached while the 10 ns slope was still above half its largest value
  let best = 0
  let edge_mv = 0
  let k = 2
  while k < 48
    let ta = k * 10n
    let tb = ta + 10n
    meas tran va find v(trim1) at=$&ta
    meas tran vb find v(trim1) at=$&tb
    let sl = abs(vb - va)
    if sl > best
      let best = sl
    end
    if sl > best / 2
      let edge_mv = (vb - r) / 1m
    end
    let k = k + 1
  end
  set edge_$run = "$&edge_mv"
end

* run 6: trim slews on a stopped phase for 30 ns, then is held for 10 us
alterparam amp = 0
alterparam high = 1.6394n
alterparam hold = 40n
alterparam back = 20u
reset
tran 10p 10.05u 0 1n
meas tran r avg v(ref) from=10.03u to=10.04u
meas tran d0 find v(trim1) at=45n
meas tran d1 find v(trim1) at=10.045u
let droop_mv = (d1 - d0) / 1m
let droop_from_mv = (d0 - r) / 1m
let bleed_tau_us = -(d0 - r) / ((d1 - d0) / 10u) / 1u

echo "range_up_mv = $range_1"
echo "range_down_mv = $range_2"
echo "slope_half_up_mv = $edge_1"
echo "slope_half_down_mv = $edge_2"
echo "droop_mv = $&droop_mv"
echo "droop_from_mv = $&droop_from_mv"
echo "bleed_tau_us = $&bleed_tau_us"
quit 0
.endc
.end
