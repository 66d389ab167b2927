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
