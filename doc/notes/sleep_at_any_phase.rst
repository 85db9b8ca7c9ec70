Sleep falling at any phase of clk
=================================

What failed
   The sequencer bench listed two known misses: sleep falling, or pulsing low, in the low
   phase of clk let the shell release the core's reset before the core's rail was up, so the
   core came up unknown. The pin table gave sleep a setup of 0.10 ns and a hold of 0 ns, so a
   user driving sleep from a falling-edge flop or an asynchronous power controller, as that
   table allows, could get a macro that never raises ready (review of the repairs after the
   second sleep design, finding 2).

Cause
   The release latch was set by a nor of core_off, asleep and clk. An unpowered core's
   outputs sit near 0 V, and asleep at 0 V reads as "not asleep", so nothing in the release
   waited for the rail. What held the release back was core_off, taken from dormant_n, which
   the dormant latch's set input holds low while awake is low in a low phase of clk, and the
   order of clk falling against that path. At the falling edge after a fall of sleep late in
   the high phase, clk reaches the release latch one gate after it falls, and core_off rises
   three gates later, so the latch is set by a glitch while the rail is still coming up. The
   bench's old model left the unpowered core's outputs at X, which hid this and showed the
   low-phase cases instead.

Fix
   - The release latch takes awake_n, the core's awake output inverted on vdd, in place of
     asleep. awake is driven from the core's own rail and is high only once the rail is up
     and the core's reset state has reached its output, so the release waits for the rail in
     any phase. The latch is still set only in a low phase of clk, so a rail that comes up in
     the high phase is released at the next falling edge and the clock hold clears in that low
     phase, as before.
   - core_off is taken from dormant itself (the header's gate, through a nor with tied
     inputs), so it falls with the header turning on. Taken from dormant_n it waited in a low
     phase for awake to clear the dormant latch's set input, three more gates on the wake's
     path. An o21ai on dormant_n and wake would have done the same in one gate but leaked
     6.1 nA at ff and 100 C against 0.73 nA for the nand3 (single-cell operating points).
   - The wake's path is shorter: wake is a nor2 in place of a nor3, the release latch's set
     gate a nor3 in place of a nor4 and its output a nor2 in place of a nor3. Each keeps two
     off transistors in series in sleep.
   - The sequencer bench holds an unpowered core's awake and asleep at 0 V (they are nets in
     the RTL for this), and its reference model starts the wake at the first edge after the
     bench's rail is up. The two former known misses are ordinary cases, and sleep falls and
     rises at eight phases of the period. The planted fault "shell_release_ignores_rail" (the
     release reading asleep, as before) fails the cases with sleep falling or pulsing low in a
     low phase and every eight-phase case, and no case that the bench counted before this
     change (the two low-phase cases were known misses then).

Phase at which the wake slips by an edge
   scripts/sequencer_wake.py runs the sequencer alone (schematic) from a collapsed core rail,
   with sleep falling at a chosen time after a rising edge (source time; the sleep pin follows
   about 0.19 ns later). At ss, 1.08 V and -20 C (runs of 2026-12-26 on the sequencer netlist
   of commit 8a85de6, schematic, while the CI run of ab723a6 shared the machine):

   =====  =========  =======  ===============  =========  ==============
   Phase  Sleep pin  Release  vdds at release  clk_gated  Wake starts at
   =====  =========  =======  ===============  =========  ==============
   0.50   0.690      4.288    1.088 V          7.446      next edge
   3.50   3.691      5.698    1.077 V          7.452      next edge
   3.90   4.091      6.098    1.077 V          7.683      next edge
   4.00   4.191      6.198    1.077 V          14.113     edge after
   4.10   4.291      6.298    1.077 V          14.113     edge after
   =====  =========  =======  ===============  =========  ==============

   From the sleep pin the header turns on after 0.46 ns, awake rises after 0.93 ns and the
   release follows 2.0 ns after the pin; the clock hold then needs about 0.6 ns before the
   edge. A fall 3.90 ns after the edge still starts the wake at the next edge, its gated edge
   0.24 ns late because the hold clears after clk rises; one at 4.00 ns waits for the edge
   after. At ss and 100 C the boundary is between 3.9 and 4.1 ns, and at ff, 1.32 V and -20 C
   between 5.0 and 5.5 ns. So at ss sleep falling at least 2.6 ns before a rising edge (at
   the pin) is taken at that edge, one 2.4 ns or less before it at the edge after, and one
   in between at either.

   The wake from sleep's worst phase is a fall just too late for the next edge. The settled
   case of the sleep bench now drops sleep 4.1 ns after an edge (SETTLED_SLEEP_FALL_NS in
   scripts/gen_benches.py), 0.1 to 0.2 ns past the boundary at ss and -20 C, so the worst
   phase lies at most 0.2 ns before it and its wake at most 0.2 ns above the figure. The
   written case still drops sleep 0.5 ns after an edge. A fall inside the window at the
   boundary can leave the clock hold latch or the clock gate's latch deciding as clk rises;
   the core's state is gray coded, so an edge that is cut short moves it by at most one step,
   to asleep or to the first wake step, and the wake goes on from either.

Cost
   The shell gains a nor2 and a nand2. The sequencer in the sleep state, alone at ff, 1.32 V
   and 100 C with clk held low, leaks 38.9 nA against 34.0 nA before (one ngspice run each,
   schematic, the sequencer of commit 8a85de6 and of ab723a6). The whole macro's sleep current
   at ff rose from 280.5 nA (CI run of ab723a6) to 288.7 nA (CI run of dc42f26), extracted
   column, against at most 300 nA.

   On the whole macro (extracted column) the settled case's wake at ss, from sleep falling
   4.1 ns after an edge, is 39.03 ns, and the written case's, from 0.5 ns after an edge,
   35.98 ns (CI run of dc42f26).
