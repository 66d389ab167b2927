# Spurs under mismatch: the ring's control law

## What was seen

At tt with no mismatch the transmitter gives spur_fi_dbc = -37.28 and
spur_2fi_dbc = -54.58, with skew_b_ps = 0.79 and skew_c_ps = -7.94
(`signoff sim signoff/sultrio.toml tx --corner tt --samples 8`, schematic).
Over the 8 fixed-seed mismatch samples of the same run the worst spurs are
-13.7 dBc at fi and -14.13 dBc at 2fi. The skews spread with a sigma near
100 ps and fout ranges from 914.75 to 916.7 MHz, so some samples do not lock
at all.

## Cause

The ring's free-running frequency moves about 0.6% per mV of VCTRL at tt
(centring runs: 330.5 MHz at 0.8486 V, 207.5 MHz at 0.9051 V). VCTRL is set
per corner, not per die, so every millivolt of offset between VCTRL and the
ring's real swing becomes detuning. Two sources are large:

- the replica amplifier's PMOS input pair (12/0.2 um, two fingers), whose
  offset is a few mV one sigma;
- the replica's loads against each ring stage's loads (2/0.15 um PMOS), whose
  threshold mismatch is near 10 mV one sigma.

A locked ring takes up the detuning in the injected stage, so B and C move by
a third and a sixth of the period error. That is about 33 ps for a 3%
detuning, and lock is lost where the detuning passes the lock range.

The loads sit close to threshold because of headroom. At ss_cold (1.62 V,
-40 C) the PMOS threshold is near 1 V and the NMOS pair and tail need about
0.6 V, so the swing cannot give the loads much overdrive. The centring run at
ss_cold found the ring stopped at 0.58 V and centred at 0.5607 V.

## Status

The spur rows stand in signoff/pending with these figures. Bringing them to
-30 dBc needs larger ring loads and tails, an amplifier of much lower offset,
and more capacitance per stage so that the ring runs at higher current.
That is the mismatch work that follows this first cut. Nothing here was
attempted against the row yet, so none of the three recorded attempts for an
out-of-reach row has been made.
