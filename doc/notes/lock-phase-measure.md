# Output phase taken edge by edge

The first whole run missed the lock row at ss_cold: 13.566 deg at 310 MHz and
start phase 0, six of 24 points over 10 deg (`signoff run
signoff/sultrio.toml`, schematic). The tx bench at ss_cold read fout_mhz =
914.35 in the same run.

Cause: both figures came from single output edges. The three output cycles of
each input cycle are made by different pairs of phases, so with B and C about
60 ps late at ss_cold each output edge has its own offset. The edge-by-edge
phase track then swung by about 20 deg in a repeating pattern while the carrier
was locked. Taking the frequency from the first to the last rising edge of a
window mixed two places in that pattern and read 0.07% low. The pattern is real,
but it is the fi and 2fi spur, which its own rows measure. It is not a phase
error of the carrier.

Fix: the lock bench takes the carrier's phase as the Fourier phase at 3 fin over
each whole input cycle, and frequencies are counted over a whole number of input
cycles, from like edge to like edge. Applied by hand to the same run's
waveforms, the ss_cold point at 310 MHz and start phase 0 gives a phase error of
0.0002 deg and settles within 10 deg in 14.0 ns, and the ss_cold tx run reads
fout_mhz = 915.0000. The new measurements have pytest cases with a skew pattern
whose carrier phase is known to be flat.
