* sultrio_ring
.subckt sultrio_ring inj inj_b vctrl en ap an bp bn cp cn vbn vdda vss
xbias vctrl en vbp vbp vbn tail_source vdda vss sultrio_replica_bias

* Each stage adds 60 degrees: stage 1 gives A, stage 2 inverted gives C, stage 3 gives B.
xstage1 bn bp ap an inj inj_b vbp vctrl tail_source vdda vss sultrio_delay_cell
xstage2 ap an cn cp vdda vdda vbp vctrl tail_source vdda vss sultrio_delay_cell
xstage3 cn cp bp bn vdda vdda vbp vctrl tail_source vdda vss sultrio_delay_cell
.ends
