phases-valid timing: reset from ring_en and force_en, release after sixteen clock edges
* Unused here, but every corner names its ring centring value.
.include benches/vctrl.spice

.param fin=305e6 period={1/fin} edge=80p ramp=100p

vvdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vval vddv vdd 0

* clock is core input a: a driver into the core's 2.4 pF
vsrc src 0 pulse(0 {vdd} {period/4} {edge} {edge} {period/2-edge} {period})
rsrc src in 1k
xdrv in 0 0 a vdrv 0 sultrio_driver
cload a 0 2.4p

* sequencer outputs through a gate's output resistance
ven en_s 0 pwl(0 0 10n 0 {10n+ramp} {vdd} 250n {vdd} {250n+ramp} 0)
vfo fo_s 0 pwl(0 {vdd} 29n {vdd} {29n+ramp} 0 100n 0 {100n+ramp} {vdd} 108.4n {vdd} {108.4n+ramp} 0)
ren en_s ring_en 1k
rfo fo_s force_en 1k
cen ring_en 0 5f
cfo force_en 0 5f

xdut a ring_en force_en valid vddv 0 sultrio_valid

* three loops' valid inputs and wire
cvl valid 0 300f

.save v(vdd) v(a) v(valid) v(ring_en) v(force_en) i(vval)
.tran 5p 260n 0 5p

.control
run
let half = v(vdd)[0] / 2

meas tran valid_op find v(valid) at=0
meas tran valid_forced max v(valid) from=0 to=29n

* rising clock edges from force_en falling to valid rising, twice, each release half a period
* from the nearest edge (a release close to an edge may count it or not)
let k = 0
foreach t0 28.9n 108.3n
  let k = k + 1
  meas tran t_release when v(force_en)=$&half fall=1 td=$t0
  meas tran t_valid when v(valid)=$&half rise=1 td=$t0
  let n = 0
  let e = 1
  while e <= 20
    meas tran t_edge when v(a)=$&half rise=$&e td=$&t_release
    if t_edge < t_valid
      let n = n + 1
    end
    let e = e + 1
  end
  if k = 1
    let edges_first = n
    let release_first_ns = (t_valid - t_release) / 1n
  else
    let edges_second = n
  end
end

* valid falls at once
meas tran t_force when v(force_en)=$&half rise=1 td=90n
meas tran t_fall when v(valid)=$&half fall=1 td=90n
let fall_force_ps = (t_fall - t_force) / 1p
meas tran t_stop when v(ring_en)=$&half fall=1 td=240n
meas tran t_fall when v(valid)=$&half fall=1 td=240n
let fall_ring_ps = (t_fall - t_stop) / 1p

* supply while valid is high and the clock is gated
meas tran i_idle avg i(vval) from=90n to=99n
let idle_ua = -i_idle / 1u

echo "valid_op = $&valid_op"
echo "valid_forced = $&valid_forced"
echo "edges_first = $&edges_first"
echo "edges_second = $&edges_second"
echo "release_first_ns = $&release_first_ns"
echo "fall_force_ps = $&fall_force_ps"
echo "fall_ring_ps = $&fall_ring_ps"
echo "idle_ua = $&idle_ua"
quit 0
.endc
.end
