* sultrio_top
.subckt sultrio_top refclk vctrl tck rst_n test en rfout sns_mid sns_drn vddpa vddd vdda vccd vss
xseq tck rst_n test en ring_en force_en force2 force1 force0
+ sel6 sel5 sel4 sel3 sel2 sel1 sel0 vccd vss sultrio_seq
xtx refclk vctrl ring_en force_en force2 force1 force0
+ sel6 sel5 sel4 sel3 sel2 sel1 sel0 rfout sns_mid sns_drn vddpa vddd vdda vss sultrio_tx
.ends
