# Crossings of the ranges

The sign-off corners pair slow transistors with the low supply and both
temperatures, and fast transistors with the high supply and cold. We ran each
block's shortest bench once at the crossings that those corners leave out,
outside CI, with `make centring-crossings` and `make crossings`. Both use
benches/crossings.toml, which includes the transmitter configuration and adds
the four corners below with their own centring values
(benches/vctrl_crossings.spice). Every run is on the schematic, with the core
as its folded extraction, and with no mismatch. The tx run at fast_cold_low was
repeated on its own, because its first run found files of an earlier run in
its folder and stopped.

| Crossing | Process | VDD (V) | Temperature (C) | Passives | VCTRL (V) |
|---|---|---|---|---|---|
| slow_cold_low | ss | 1.62 | -40 | res and cap low | 0.7730 |
| fast_hot_low | ff | 1.62 | 85 | typical | 0.6481 |
| slow_hot_high | ss | 1.62 | 85 | res and cap high | 0.7195 |
| fast_cold_low | ff | 1.98 | -40 | res and cap low | 0.6785 |

The benches were bias_loop (replica bias), startup (ring, bias and phase
buffers from a supply ramp), phases (input buffer, ring, phase buffers and
drivers), sense (core sense gates), tx (the whole chain) and lock_range.

## Results

These runs are of the transmitter before its duty loops, centred then at 0.7627, 0.6529, 0.7352
and 0.6784 V. The VCTRL values in the table above are a full `make centring-crossings` run on the
present transmitter, with vbn's poly resistor. `make crossings` has not
been run on it.


| Figure | slow_cold_low | fast_hot_low | slow_hot_high | fast_cold_low |
|---|---|---|---|---|
| bias_pm (deg) | 70.0 | 82.7 | 75.9 | 78.8 |
| startup, start_ns | 0 | 0 | 0 | 0 |
| ron_error_pct, wrong_branch_states | 0.295, 0 | 0.675, 0 | 0.287, 0 | 0.349, 0 |
| pout (dBm) | 10.79 | 11.15 | 11.15 | 13.27 |
| se (%) | 22.24 | 21.42 | 21.76 | 23.77 |
| fout (MHz) | 915.00 | 915.00 | 915.00 | 915.00 |
| spur fi / 2fi, no mismatch (dBc) | -36.07 / -32.11 | -38.89 / -33.63 | -42.45 / -30.52 | -51.21 / -35.61 |
| B / C skew at the core (ps) | -10.9 / 14.5 | -0.1 / 14.7 | -8.4 / 12.8 | -5.6 / 7.5 |
| lock_range, low / high side (%) | 10 / 8 | 10 / 10 | 8 / 8 | 10 / 10 |
| ring swing a side (V), free-running error (%) | 0.98, 0.20 | 0.53, 0.004 | 0.84, 0.002 | 0.36, 0.008 |

Every figure meets its row at every crossing, the spurs with no mismatch
included. The thinnest margins are the 2fi spur at slow_hot_high (0.5 dB) and
the phase buffers' skew at slow_cold_low, where B and C leave the buffers
45 and 47 ps later than A does. At fast_cold_low the ring swings only 0.36 V
a side, as at the sign-off corner ff_cold, and the buffers still resolve it.

## First run, on the longer ring loads (not taken)

The crossing centring values of that run were 0.8568, 0.7629, 0.8059 and
0.7929 V.

| Figure | slow_cold_low | fast_hot_low | slow_hot_high | fast_cold_low |
|---|---|---|---|---|
| bias_pm (deg) | 68.7 | 77.5 | 70.6 | 77.8 |
| startup, start_ns | 178.45 | 0 | 0 | 0 |
| ron_error_pct, wrong_branch_states | 0.295, 0 | 0.675, 0 | 0.287, 0 | 0.349, 0 |
| pout (dBm) | 10.54 | 11.08 | 11.04 | not finished |
| se (%) | 19.65 | 19.85 | 20.43 | not finished |
| fout (MHz) | 914.98 | 915.00 | 915.00 | not finished |
| spur fi / 2fi, no mismatch (dBc) | **-26.78** / -33.31 | -30.05 / -31.29 | -30.92 / -30.45 | not finished |
| B / C skew at the core (ps) | -29.7 / 12.4 | 13.4 / 33.1 | 4.9 / 34.3 | not finished |
| lock_range, low / high side (%) | 10 / 6 | 10 / 6 | 10 / **0** | not finished |

The tx and lock_range runs at fast_cold_low were stopped when these sizes were
dropped. The first bias_loop run at slow_cold_low printed pm_deg = 428.68, because the
bench added 180 degrees to an unwrapped phase; the 68.7 degrees above is the
rerun after that fix (ring note, "Phase margin read through a wrapped phase").

### What failed there

At slow_cold_low the fi spur with no mismatch is -26.78 dBc, against the
project's own -30 dBc row, and the output sits at 914.98 MHz. B reaches the
core 30 ps early and all three phases are high about 60 ps longer than half a
period. The ring swings 1.32 V a side there, the most of any corner, and the
phase buffers add 46 to 55 ps of duty and 75 ps of C skew. Their followers are
sized for swings of 0.5 to 0.9 V.

At slow_hot_high the ring does not lock 6% above 305 MHz (lock_range_pct 0),
while ss_hot, with the passives low, locks at least 6% above. The only
difference is the passives: the ring's MIM delay capacitors are at their high
value there. The cause has not been analysed further.

These two failures, with lock_range at ss_cold in the sign-off run, are why
the longer loads were not taken. Every other figure met its row at every
crossing.
