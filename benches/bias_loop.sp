replica bias loop gain
.include benches/vctrl.spice
.include cells/sultrio_ring.spice

vvss vss 0 0
vvdd vdd vss {vdd}
ven en vss {vdd}
vinj inj vss {vdd}
vinj_b inj_b vss 0

* vctrl source with a real output resistance, AC stimulus on it
vctrl vctrl_source vss dc {vctrl} ac 1
rctrl vctrl_source vctrl 1k

xring inj inj_b vctrl en ap an bp bn cp cn vbn vdd vss sultrio_ring

.ac dec 40 1e3 1e10
.control
run
* vctrl only enters at the amplifier, so the replica output closes a unity-gain loop
let closed = v(xring.xbias.replica) / v(vctrl)
let loop = closed / (1 - closed)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)

* A failed meas keeps its old value, so start from impossible ones.
let crossover = -1
let phase = 1000
meas ac crossover when loop_db=0 fall=1
meas ac phase find loop_phase at=crossover
if crossover < 0
  echo "error: no unity-gain crossover"
  quit 1
end
if phase > 999
  echo "error: no phase at crossover"
  quit 1
end
let pm = 180 + phase
let crossover_mhz = crossover / 1e6
echo "pm_deg = $&pm"
echo "crossover_mhz = $&crossover_mhz"
let dc_gain_db = loop_db[0]
echo "dc_loop_gain_db = $&dc_gain_db"
quit 0
.endc
.end
