Design review
=============

The plan was reviewed twice before circuit design, its ring bias and
drawn core a third time after the first transistor run, and its edge accuracy
a fourth time after the spur rows missed over three attempts. Both reviews worked concrete
cases by hand and ran no simulation. The tables below keep each finding, how
bad it was, what we changed, and the row or run of this project that now
covers it. Figures quoted here come from the reviews' arithmetic, not from our
simulations.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 14 26 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With 3 ps one-sigma delay error in each ring stage, phase buffer and
       driver chain and 0.5% frequency spread, the worst of 8 mismatch samples
       puts the fi spur above -30 dBc for about one seed in six. The old budget
       also left out the duty-cycle term and used too small a load factor.
     - blocks spur_fi
     - 2 ps delay and 2 ps duty sigma per block, 0.25% frequency sigma. The
       spur is computed from the Fourier series of the majority waveform with
       the duty term.
     - spur_fi and spur_2fi rows (8 samples at tt); skew and duty figures of
       the tx bench
   * - 2
     - Dummy pairs with their tails off leave stage 1's loads carrying 8 to
       16% more current, so stage 1 is slower and every die gets about 9.5 ps
       of skew.
     - degrades spur margin
     - The dummy pairs in stages 2 and 3 carry the same tail current as the
       injection pair, with both gates at one DC level.
     - skew figures of the nominal tx run at tt
   * - 3
     - Unstated phase order and driver polarity: a straight-wired ring puts C
       at 60 degrees and the stage outputs 305 MHz; inverted driver labels
       turn on the wrong branch in test state 1.
     - blocks tripling and ron
     - Phase angles fixed (A 0, B 120, C 240 degrees), drivers keep polarity,
       the core's final inverters make the inverted phases.
     - tripled_typical and tripled rows; sense_branch row
   * - 4
     - Injection starting at one fixed time tests one accidental start phase,
       and starting before the ring runs tests only the easy case.
     - false pass of lock
     - Injection starts after the ring runs at the slowest corner, from three
       start phases 120 degrees apart.
     - lock row at 300 and 310 MHz, three start phases, four corners
   * - 5
     - ss_hot with the MIM at its high value helps output power and hides a
       miss (10.9 against 10.5 dBm).
     - hides a pout miss
     - ss_hot takes res and cap low, the cold corners take them high.
     - pout and se rows at ss_hot
   * - 6
     - The sense bench at a 1 MHz tester clock on the whole top level runs for
       about 7 us of simulated time, far past CI's budget.
     - blocks CI
     - TCK is specified up to 50 MHz and the sense bench uses 20 ns a state,
       reversing the forced current at each state.
     - sense bench on sultrio_top with the sequencer's gates, 132 ns and
       88 s of CPU a run at tt and ss_hot (design note "Time step of the
       whole-chain benches"); the flow is constrained at 50 MHz
   * - 7
     - On-resistance at ss_hot is 1.45 to 1.6 times that at tt, so a 5 ohm
       branch gives about 10.3 dBm there before any metal.
     - degrades pout margin
     - Branches sized for about 4.7 ohm at tt (7 ohm at ss_hot).
     - pout row at ss_hot; on-resistance figures of the sense bench
   * - 8
     - 5 ohm branches need about 13 pF of stage gates, so gates and drivers
       take 23 to 25 mW, not 20 mW.
     - minor
     - Supply budget 70 mW and efficiency 24% at tt, 20% worst.
     - pdc and se rows

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 14 26 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Output power and efficiency are bound on the extracted core, but the
       tx bench simulates the schematic core, so 0.5 dB of layout loss at
       ss_hot would pass unseen.
     - hides a pout miss
     - Closed. The core is drawn by layout/sultrio_core.tcl and has its own
       configuration of kind analog (DRC in KLayout and Magic, LVS, and the
       core_pout row on the extracted core). The transmitter configuration
       gives the core its layout, so tx, lock, lock_range and sense simulate
       the extracted core, and pout and se are extracted figures.
     - pout and se rows on the extracted core at every corner; core_pout row
   * - 2
     - With force[2:0] wired in the wrong order, four of six test states turn
       on a branch of the right type but not the named one, and the drain
       reading still matches. Swapped sel bits pass the same way.
     - false pass of ron
     - force[2:0] is {A, B, C} and sel[k-1] selects the middle node of test
       state k's branch (sel6 the drain). The sense bench compares the rail
       device, the drain device and the whole branch through SNS_MID and
       SNS_DRN with the named branch's own nodes, and counts states in which
       the branch turned on is not the named one. With the A and C force
       bits swapped, four states turned on another branch and sense_branch
       read 4. With sel[0] and sel[2] swapped in the core, ron read 102%
       (both at tt, on a patched copy).
     - ron row; sense_branch row; planted fault swapped_force_bits
   * - 3
     - At a 3% lock range a start near the unstable phase misses 100 ns, and
       three starts 120 degrees apart can all miss that window.
     - false pass of lock
     - A lock_range bench injects 6, 8 and 10% either side of 305 MHz at
       every corner and the row fails below 6%. ss_cold reaches 10% below
       and 6% above.
     - lock_range row

Third review
------------

The third review read the revised ring bias and the drawn core's
configuration, after the first transistor cut.

.. list-table::
   :header-rows: 1
   :widths: 4 36 14 26 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - Magic extracts every gate finger as a device, about 3,200 in the core
       against 245 devices in the whole schematic chain, so a tx run could
       grow from about 100 CPU-s to over 20 CPU-min and a lock run past its
       time-out.
     - blocks CI and the lock row
     - One tx run was timed on the first extraction (3,227 transistors)
       before the core's layout key went in. signoff stopped it at its
       30-minute limit after 30.5 CPU-min, so the benches simulate the core
       with Magic's fingers folded back into the schematic's 46 devices and
       every one of Magic's capacitors kept (``make fold``, the core's
       ``extracted`` key). A tx run on it takes about 136 CPU-s at tt.
     - layout note (timing of both extractions); run times in the sign-off
       report; tests of the folding script
   * - 10
     - The revised bias counted only the mirrors in the frequency spread. The
       stages' own terms already give 0.32%, and the replica's vbp error
       reaches every stage unaveraged: 0.46% with the first cut's 4.8 mV
       amplifier offset and 0.65% with 2/0.15 um replica loads.
     - degrades spur margin
     - One 0.25% budget: mirror 0.15%, tails 0.2%, loads 0.2% a stage, vbp
       0.1% (1.6 mV). VCTRL drives the tails directly, so there is no mirror
       term, and the amplifier inputs are 54 um2 each (0.8 mV). The replica
       loads stay at the ring's 24/0.15 um (3.1 mV), and the measured spread
       is 0.59% one sigma, so the budget is not met (spur note, attempts 2
       and 3).
     - spur_fi and spur_2fi rows; ``make phases`` prints the free-running
       spread and each part's skew and duty sigma
   * - 11
     - A capacitance-only extraction shows none of the gate buses'
       resistance. C's bus on met1 against A and B on met3 would put C's far
       stack about 19 ps late, and no row would see it.
     - false pass of spur_fi
     - The three gate buses are drawn by one procedure as rotated copies on
       the same layers, widths and lengths. The layout note gives each bus's
       resistance from its squares.
     - bus skew printed by the core bench (0.25 ps at tt, capacitance
       only); the layout note's estimate from squares (about 2 ps more on
       C's far gates); spur rows on the extracted core
   * - 12
     - The ring draws about 5.4 times a stage's current, so 1 mA a stage
       would take 9.8 mW and pull se at ss_hot from 24.7% to about 21%.
     - minor
     - About 0.4 mA a stage, ring and bias within about 4 mW at tt.
     - se row at ss_hot; pdc row; ring power printed by the phases bench

Fourth review
-------------

The fourth review read the plan's edge-accuracy and sleep sections after the
spur rows had missed over three attempts. The loops, the phases-valid signal
and the rows below were built against it. Case 14 belongs to the sleep work
and is not built yet.

"Untrimmed" in the specification's spur rows is read as the review reads it:
no setting is made per part at test, and nothing is kept across power cycles.
The duty loops are part of the circuit. They start from their power-up state
in every run (each integrator's bleed puts trim at mid in the operating
point), settle while the macro transmits, and hold their state only while it
stays powered.

.. list-table::
   :header-rows: 1
   :widths: 4 36 14 26 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - A loop held by ring_en and force_en alone integrates the static phases
       of the first nanoseconds after EN, rails, and starts the burst with a
       large 2fi spur. A filter that tracks while held is just as wrong.
     - fails the spur rows after every mode change
     - sultrio_valid releases the loops sixteen rising edges of a after
       ring_en rises with force_en low, and resets at once on ring_en low or
       force_en high. A held loop opens its filter's input gate and parks its
       integrator's input stage, so integrator and filter node both keep
       their state.
     - each tx run prints the release time and each loop's step, overshoot,
       settling and state; ``make modes`` prints each integrator's state
       before and after every mode change and the spurs after each restart
       (mode-change note, run on the loops' first cells). It found that
       valid stays high while REFCLK is stopped, and the loops wind up;
       refclk_stop_windup stands in the pending list for it
   * - 14
     - After an EN rise, TEST exit or wake the drivers pass 1 1 1 for about
       12 ns, and nothing keeps them in one branch until the phases run.
     - reliability of every burst start
     - Not built here. It belongs to the sleep work, which extends phases
       valid to hold the drivers forced until the phases run.
     - enable_first_rise stays in the pending list with its reason
   * - 15
     - REFCLK at 55% duty alone puts tens of picoseconds of high-time error
       on one phase, and a loop whose range only covers the CI runs at 50%
       saturates in the field.
     - false pass of the spur rows
     - Each tx run prints each integrator's headroom to its rails. Rows of our
       own hold the nominal spurs and the headroom at every corner with
       REFCLK at 45% and 55% duty and 200 ps edges, and the headroom over the
       spur rows' mismatch samples. ``make spurs-duty`` runs those samples at
       55% duty.
     - spur_fi_refclk_duty, spur_2fi_refclk_duty, loop_headroom,
       loop_headroom_refclk_duty and loop_headroom_samples rows; the 55%
       sample run in the spur note
   * - 16
     - Whole-chain runs for loop settling and margin at four corners could
       push CI past 30 minutes, and slow loops would need tx runs far longer
       than 300 ns.
     - blocks CI
     - The tx bench runs 300 ns, the loops are released about 62 ns in, and
       the spurs are read over the last 24 input cycles. Each loop's overshoot
       after release stands in for a step response, judged at every corner.
     - loop_overshoot and loop_overshoot_refclk_duty rows; CI time in the
       closing note of the issue

Found in use
------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 14 26 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - The datasheet read the loops' trims at 300 ns as settled, start-up as
       if the loops' references followed the ring, and VCTRL as one setting
       per corner.
     - misleads the user
     - the datasheet says what holds
     - datasheet
   * - 18
     - When EN starts a burst with REFCLK running, the buffers' bias recovered
       through a transmission gate near threshold, and lock missed 10 deg at
       ss_cold.
     - misses the lock row
     - a poly resistor joins vbn to VCTRL
     - lock_en row
   * - 19
     - The fi spur under mismatch missed -30 dBc in about one sample in
       ten at typical, beyond the sign-off's eight samples.
     - misses the specification row
     - not mended: three slicer sizings broke lock_en or the loops'
       overshoot rows
     - spur_fi_samples32 row, pending
