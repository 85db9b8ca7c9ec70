Whole-macro run time
====================

What was seen
   The 12 whole-macro runs of CI (pattern at five corners and at 200 MHz, access, sleep at
   five corners) took 382 minutes of ngspice analysis time in the CI run of 2026-12-24 on
   commit 6ac8bd2, against about 200 minutes for the whole sign-off run. A sleep run takes
   about 2,700 s (93,000 Newton iterations) and a pattern run about 1,600 s (54,000).

Cost of one iteration
   A 4-cycle copy of the access deck at tt (ngspice outside CI, schematic, one run alone on
   the machine, rusage all, 2026-12-24) took 1,006 transient iterations in 25.7 s, of which 23.6 s (92%) was loading
   the matrix, that is evaluating the devices, and 1.2 s factoring and solving it. The macro
   has 3,871 transistors and 13,328 equations, so one iteration costs about 25 ms, or 6 us
   per transistor. The plan assumed 4 us and 3,000 transistors. The control block alone holds
   1,026 transistors (22 input flip-flops of 32 each and their 22 hold delay cells). In CI, with
   eight runs on eight cores, an iteration takes about 29 ms.

Where the sleep bench spends its iterations
   Three 40-cycle copies of the sleep deck at tt, all asleep (ngspice outside CI, schematic,
   one run each, 2026-12-24):

   ==============================  ==========  ==========  ===========
   Copy                            Timepoints  Iterations  Analysis (s)
   ==============================  ==========  ==========  ===========
   as in CI (0.25 ns ceiling)      2,130       6,169       170
   1 ns step ceiling               1,577       5,188       136
   clk held low (diagnosis only)   1,090       2,227       66
   ==============================  ==========  ==========  ===========

   With the periphery off, the edges of clk at the pin still cost about 25 timepoints and 100
   iterations a cycle, two thirds of the sleeping run. Every iteration evaluates all 3,871
   transistors, because ngspice's loader for compiled (OSDI) models has no bypass of devices
   whose bias has not moved (read in ngspice's source, the OSDI load routine). The 300 cycles of sleep
   in the bench therefore cost about as much as its 63 active cycles.

Levers
   - A 1 ns step ceiling saves about 16% of the iterations in sleep and a few percent of a
     pattern run. The 0.25 ns ceiling was set for a power-up stop at ff and sf in an older
     deck, and a larger one was not run at every corner, so it is unchanged.
   - A settled case that starts at its DC sleep state (note "Settled sleep window still
     drifting") does not need its 150 cycles of sleep for settling. That start is now taken
     and the case sleeps 40 cycles; the written case keeps its 1 us. The sleep bench at tt
     took 79,709 iterations for 20,244 timepoints against 96,146 for 26,086 before (signoff
     sim, extracted column, 2026-12-25), 17% fewer.
   - Accuracy (reltol, trtol, tolerances) and the patterns stay as they are.

   These do not bring the whole run near 200 CPU minutes. The evaluation of every
   transistor in every iteration bounds it, so the item ci_time stays open.
