replica bias loop gain
.include benches/vctrl.spice

vvss vss 0 0
vvdd vdd vss {vdd}
ven en vss {vdd}
vinj inj vss {vdd}
vinj_b inj_b vss 0
vctrl vctrl_source vss {vctrl}
rctrl vctrl_source vctrl 1k

* The amplifier senses vbp on its own pin, so the loop opens there. The inductor closes it at
* DC and the capacitor drives the sense side alone at AC, with the ring's loads on vbp.
xbias vctrl en vbp sense vbn tail_source vdd vss sultrio_replica_bias
lbreak vbp sense 1e6
cbreak sense stimulus 1e6
vstimulus stimulus vss dc 0 ac 1

* ring stages, wired as in the ring
xstage1 bn bp ap an inj inj_b vbp vctrl tail_source vdd vss sultrio_delay_cell
xstage2 ap an cn cp vdd vdd vbp vctrl tail_source vdd vss sultrio_delay_cell
xstage3 cn cp bp bn vdd vdd vbp vctrl tail_source vdd vss sultrio_delay_cell

.ac dec 40 1e3 1e10
.control
run
let loop = -v(vbp) / v(sense)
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
* The replica's path makes the return ratio's phase rise through 180 degrees below the
* crossover, so the margin is taken from the phase wrapped into -180 to 180 degrees.
let wrapped = phase - 360 * floor((phase + 180) / 360)
let pm = 180 + wrapped
let crossover_mhz = crossover / 1e6
echo "pm_deg = $&pm"
echo "crossover_mhz = $&crossover_mhz"
let dc_gain_db = loop_db[0]
echo "dc_loop_gain_db = $&dc_gain_db"
quit 0
.endc
.end
