* sultrio_tx
.subckt sultrio_tx refclk vctrl ring_en force_en force2 force1 force0
+ sel6 sel5 sel4 sel3 sel2 sel1 sel0 rfout sns_mid sns_drn vddpa vddd vdda vss

xinbuf refclk inj inj_b vdda vss sultrio_inbuf
xring inj inj_b vctrl ring_en ap an bp bn cp cn vbn vdda vss sultrio_ring

* phase buffers, one per ring stage, each with its duty trim
xpba ap an vbn trim_a mid pha vddd vss sultrio_phase_buffer
xpbb bp bn vbn trim_b mid phb vddd vss sultrio_phase_buffer
xpbc cp cn vbn trim_c mid phc vddd vss sultrio_phase_buffer

* drivers, force[2:0] = {A, B, C}
xdrva pha force2 force_en a vddd vss sultrio_driver
xdrvb phb force1 force_en b vddd vss sultrio_driver
xdrvc phc force0 force_en c vddd vss sultrio_driver

* duty loops: each holds its phase's high time at the core's input to the shared reference,
* and runs only while the phases are valid (ring enabled, not forced, sixteen edges of a counted)
xref ref mid vddd vss sultrio_duty_ref
xvalid a ring_en force_en valid vddd vss sultrio_valid
xloopa a valid ref mid vbn trim_a vddd vss sultrio_duty_loop
xloopb b valid ref mid vbn trim_b vddd vss sultrio_duty_loop
xloopc c valid ref mid vbn trim_c vddd vss sultrio_duty_loop

xcore a b c drn sel6 sel5 sel4 sel3 sel2 sel1 sel0 sns_mid sns_drn vddpa vddd vss sultrio_core
xlmatch drn rfout vss sultrio_lmatch
.ends
