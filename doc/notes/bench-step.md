# Time step of the whole-chain benches

The tx bench at 5 ps steps took 160 s of CPU for 200 ns at tt on a quiet
machine, and 3.4 CPU minutes when the machine was loaded.
That is too close to the 5 minute limit for one run. The same deck at 10 ps and 20 ps
steps took 99 s and 90 s. Over the last 100 ns the output's rms voltage and
the supply power of the three runs agree within 0.1% (5 ps: 0.84330 V and
68.967 mW; 10 ps: 0.84314 V and 68.981 mW; 20 ps: 0.84370 V and 68.916 mW).
These were plain ngspice runs of the deck that `signoff sim ... tx --corner tt`
assembled, at an early ring that was not yet centred.

The whole-chain benches (tx, lock) now use a 10 ps step. ngspice still cuts the
step at every edge, so the limit only matters between edges.

The sense bench first ran at the same 10 ps step, and took 158 s of CPU at tt
and 228 s at ss_hot once it simulated the sequencer's gates. In test mode the
ring is stopped and every node is static between the tester's edges, so the
step limit only slowed the flat parts. At 50 ps the run takes 88 s at tt and at
ss_hot, and ron_error_pct moves from 0.323 to 0.331% at tt and from 0.288 to
0.289% at ss_hot (`signoff sim signoff/sultrio.toml sense --corner CORNER
--samples 0`, both steps). The sense bench now uses 50 ps.
