* sultrio_ring
.subckt sultrio_ring inj inj_b vctrl en ap an bp bn cp cn vbn vdda vss
xbias vctrl en vbp vbp vbn tail_source vdda vss sultrio_replica_bias

* Each stage adds 60 degrees: stage 1 gives A, stage 2 inverted gives C, stage 3 gives B.
* The second pair of stages 2 and 3 switches on their own inputs, as the injection pair of stage 1
* switches on the clock, which a locked ring lines up with that stage's inputs. Every stage then
* steers the same current, and A's waveform matches B's and C's. With the second pairs held on
* both sides, stage 1 alone swung further and A lagged by 20 ps at tt and 52 ps at ss_cold.
xstage1 bn bp ap an inj inj_b vbp vctrl tail_source vdda vss sultrio_delay_cell
xstage2 ap an cn cp ap an vbp vctrl tail_source vdda vss sultrio_delay_cell
xstage3 cn cp bp bn cn cp vbp vctrl tail_source vdda vss sultrio_delay_cell
.ends
