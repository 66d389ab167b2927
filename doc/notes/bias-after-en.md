# Bias after EN

## Fault

When EN starts a burst with REFCLK already running, injection starts with EN, because the ring's
tails are off while EN is low. At ss_cold the carrier phase was 10.64 deg from its final value
100 ns after EN at 310 MHz and 9.22 deg at 300 MHz, against the lock row's 10 deg. The lock
bench starts REFCLK on a ring that has run since 1 ns, and met the row there (2.34 deg at worst).

The row lock_en now runs this start: REFCLK from time zero with a rising edge at 40 ns, EN rising
then through the sequencer's gates with TEST low, VCTRL through 1 kohm, 400 ns, at 300 and
310 MHz and every corner (benches/lock_en.sp, one start phase: in the lock bench's own start
with en_start tried at ss_cold, the three phases gave 8.52 to 8.75 deg at 300 MHz and 9.88 to
9.98 deg at 310 MHz).

## Cause

When EN rises, the ring's tail return switches on and the tails' channels form. Their charge
comes from VCTRL, which at ss_cold dips from 0.787 to 0.661 V through its 1 kohm source
(mean over 3.2 ns, 5 ns after EN) and is back within 2 mV 60 ns after EN. vbn, the phase buffers' and duty loops' bias, followed
VCTRL through an always-on transmission gate of 4/0.15 um devices. At ss_cold, with VCTRL near
0.79 V on a 1.62 V supply, both devices sit near threshold: the gate measured 27 kohm there
(DC, 1 mV across it, against 0.53 kohm at tt, 2.1 kohm at ss_hot and 0.20 kohm at ff_cold). With
the bias gates on vbn it gave a time constant of 17 ns 25 ns after EN, growing to 30 ns 50 ns
after EN as the gap closed (the gap over the rate at which vbn moves, per input cycle), and vbn was still 5.3 mV low 100 ns after EN
(0.7815 against 0.7868 V). The phase buffers' delay, common to the three phases, follows vbn,
and the carrier phase with it.

| ss_cold, 100 ns after EN | VCTRL (V) | vbn (V) |
|---|---|---|
| before EN | 0.7867 | 0.7867 |
| 5 ns after | 0.6609 | 0.7545 |
| 60 ns after | 0.7854 | 0.7723 |
| 100 ns after | 0.7865 | 0.7815 |
| final | 0.7870 | 0.7868 |

## Attempts

All at ss_cold, 310 MHz, with `signoff sim signoff/sultrio.toml lock_en --corner ss_cold`,
and the tx bench at the same corner for the spur cost.

| Change | lock_en (deg) | tx spur_fi, skew of B (dBc, ps) |
|---|---|---|
| none (transmission gate 4/0.15 um) | 10.64 | -38.15, -10.3 (CI run at 3f6de2f) |
| gate devices 40/0.15 um | 0.505 | -38.55, -9.81 |
| vbn tied to VCTRL, no gate | 0.211 | -33.57, -14.77 |
| poly resistor, res_high_po_0p35 l = 1 um (taken) | 0.753 | -38.44, -10.01 |

The direct tie settles fastest but moved B's centre by 5 ps and fi by 5 dB at ss_cold (-42.57
against -43.91 dBc at tt): the ring's tails and the buffers' bias devices each kick their gates
at every edge, and with no resistance between them each bias carries the other's edges, which
land at a different point of each phase. The gate isolated them, but only as far as its
threshold allowed, and its resistance spans over two decades across the corners. A 40 um gate
still spans 18 ohm to 2.8 kohm.

## Fix

vbn follows VCTRL through a high-resistance poly resistor, res_high_po_0p35 of 1 um: 2.13 kohm
at 27 C, 2.00 kohm at 85 C and 2.30 kohm at -40 C (DC, 1 mV across the resistor alone, with the
kit's tt and ss model sections in ngspice; not committed), and it moves further with the passives'
corners. It carries no DC, so vbn equals VCTRL, and
with the bias gates it makes a low-pass of 3 to 4 ns at ss_cold (the gap over vbn's rate, read
as above in the lock_en run). 100 ns after EN vbn is within 0.3 mV of its final value at
ss_cold. The resistor keeps the ring's and the buffers' edges out of each other's bias as the
gate did at tt.

Figures after the fix, no mismatch, from the CI run at 91088f5:

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| lock_en at 300 / 310 MHz (deg; CI run at e713025, with the shared top-level fixture) | 0.390 / 0.584 | 0.309 / 1.644 | 0.677 / 0.742 | 0.676 / 0.416 |
| lock, worst of six runs (deg) | 0.173 | 0.051 | 0.112 | 0.388 |
| startup (ns) | 0 | 0 | 0 | 0 |
| tx spur_fi / spur_2fi (dBc) | -44.55 / -73.84 | -35.04 / -46.62 | -38.44 / -38.72 | -44.28 / -54.32 |

The lock bench's own start gained too: at ss_cold it raises ring_en at 1 ns and starts REFCLK at
40 ns, when vbn behind the gate was still recovering, and gave 2.338 deg in the CI run at 3f6de2f.
The startup bench read the same slow recovery after the supply ramp as 147.6 ns at ss_cold.

The fix moved the centred VCTRL at tt by 0.1 mV (0.7089 V), and the centring values were
regenerated. The mode-change runs (`make modes`), which give the listed misses enable_first_rise
and refclk_stop_windup, were not rerun on this change.
