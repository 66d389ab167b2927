* Output resistance of the last driver stage (sultrio_driver XM21 and XM22), which the
* core bench puts between each phase source and the core. We take 3/4 VDD / Idsat at
* tt, 1.8 V: 18.4 ohm for the nfet (73.4 mA) and 19.7 ohm for the pfet (68.5 mA).
.param rdrv=19
