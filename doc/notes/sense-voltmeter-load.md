# Sense reading pulled by the tester's voltmeter

The first sense run at tt read the pull-up branches 1.7% high and their rail
devices 3.4% high (ron_error_pct = 3.405, `signoff sim signoff/sultrio.toml
sense --corner tt --samples 0`). The bench loaded each sense pad with 1 Mohm,
which draws about 1.8 uA through the transmission gate when the pad sits near
VDDPA. Across a gate of a few hundred ohms that is close to 1 mV, against a
45 mV drop across the branch at 10 mA.

Fix: the bench now models the tester's DC voltmeter as 10 Mohm and 1 pF, and
the datasheet asks for at least 10 Mohm. The same run then gives
ron_error_pct = 0.358. The pull-down branches were never affected because their
pads sit near ground.
