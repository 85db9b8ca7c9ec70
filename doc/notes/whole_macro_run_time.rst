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

Step pacer in the sleep deck (2026-12-27)
   ngspice holds one step ceiling for a whole run (the fourth argument of tran). The 0.05 ns
   that the reads, the header turn-off and the core's reset release need (design note
   "Whole-macro runs stopped with 'timestep too small'") held the written case's stopped clock
   (893 ns) at about 17,900 timepoints in the sleep runs of the CI run of dc42f26, in which nothing but the array rails' slow settling moves. The
   sleep deck now runs with a 1 ns ceiling and a step pacer: six 1 pF capacitors on nodes of
   their own, each driven by a B source at one of six phases of a 1.6 GHz sine, whose charge
   holds every step under 0.05 ns through ngspice's own truncation-error control. A
   piecewise-linear window takes their drive to zero from edge 88 to edge 219, inside the
   stopped clock (edges 87 to 221), so that only there the step grows to the 1 ns ceiling. The
   pacer carries no current into the macro.

   ================================  ===========  ===================  ========
   Pacer alone, no macro (ngspice,   Steps tried  Accepted step, ns    Rejected
   gear, 100 ns, 10 ns ceiling,                   (mean, largest)
   1 ns in the last row, 12-27)
   ================================  ===========  ===================  ========
   one phase, 2 GHz                  2,541        0.050, 0.074         533
   two phases (quadrature), 2 GHz    3,422        0.040, 0.048         917
   six phases, 2 GHz                 2,653        0.038, 0.040         0
   six phases, 1.6 GHz, drive off    1,565        0.047, 0.0494        about 50
   from 41 to 70 ns                               (drive on)
   ================================  ===========  ===================  ========

   The sleep bench at tt with the pacer (signoff sim, extracted column, 2026-12-27) and a copy
   of the same deck with the 0.05 ns ceiling in place of the pacer (ngspice outside CI), run
   side by side with two other ngspice runs on the machine:

   ==========================  ===============  ===========
   At tt                       0.05 ns ceiling  Pacer
   ==========================  ===============  ===========
   Iterations                  103,186          70,297
   Timepoints                  37,379           21,218
   Analysis time               5,544 s          3,623 s
   Errors (both cases)         0                0
   Wake (written case)         34.837 ns        34.830 ns
   Settled sleep current       28.24 nA         26.27 nA
   ==========================  ===============  ===========

   Both gave vdda 1.06803 V, vssa 0.420044 V, level 0.64799 V and drift 0.0225 mV/us.
   The stopped stretch took 911 timepoints, and outside the window no step was longer than
   0.0496 ns (the run's time vector, written by a copy of the deck). The settled sleep current
   is the one figure that moved beyond the fourth digit. It is the average of the supply
   current over edges 20 to 40, where the clock still runs at the pin, and it rests on the
   steps over the clock's edges: 33.37 nA with the coarser steps of the window below, 28.24 nA
   with the 0.05 ns ceiling (steps of 0.05 ns between the edges) and 26.27 nA with the pacer
   (0.042 ns on average), at tt. At ff, where the row sleep_current judges it, the CI run of
   3465ac8 with the pacer gave 289.75 nA, against 288.7 nA in the CI run of dc42f26 with the
   ceiling, whose sequencer still had its older state register. With the ceiling and the
   present sequencer the ff deck never ran to its end (the CI run of 3c01964 stopped it at the
   bench's time-out), so the pacer's own share of that difference at ff is not known. The figure is not shown to be
   settled in the step: no run with a finer step than the pacer's was made at any corner
   (signoff/pending, sleep_current_step).

   In the CI run of 3465ac8 (clean clone, extracted column, 2026-12-27) the five sleep runs ran to their end at
   every corner with the pacer, in 68,078 (fs) to 75,492 (ff) iterations for 20,316 to 22,912
   timepoints, against 99,900 to 107,229 for about 37,000 in the CI run of dc42f26, and every
   sleep row was met (README).

   Not taken: a second window over the settled case's sleep (drive off from edge 3 to edge 38,
   where the clock runs with the periphery off). A copy of the same deck at tt with it (ngspice
   outside CI, extracted column, one run) took 61,989 iterations for 17,132 timepoints, 12% fewer, with the same
   errors, wake, rail levels and drift, but its settled sleep current read 33.37 nA against
   26.27 nA: the window's average current rests on the steps over the clock's edges, so it
   needs the fine step.

Shorter benches (2026-12-28)
   The CI run of 3465ac8 spent, in run time summed over its runs (the run folders' file
   times), 18,621 s on the five sleep runs, 17,761 s on the six pattern runs, 7,172 s on the
   400 write time runs, 3,232 s on the 200 sense amplifier offset runs and 5,168 s on the
   rest, about 52,000 s in all, which eight cores took 6,570 s to clear; the second round of
   pattern runs and the write time runs set its end. Each cut below keeps its bench's figures:

   ================================  ============================================  ==========================
   Change                            Evidence (ngspice on the decks of that run,   Saved
                                     extracted column, 2026-12-28)
   ================================  ============================================  ==========================
   write time trials alter the       five samples at ss and sf gave the same       about a third of a run
   wordline source (no reset) and    figures to the last digit
   end 0.1 ns after their check
   offset trials alter the bitline   one sample at tt gave 13.3008 mV both ways;   about a third of a run,
   sources (no reset); eight         eight steps leave 0.47 mV, under 0.1% of the  and 2 of 12 transients
   bisection steps                   row's sigma
   first access at edge 9 in the     ready rises at edge 6.15 at tt (the           3 of 76 and 3 of 19 edges
   pattern and access decks; one     sequencer steps once an edge); access at ss   (access: 10,534 against
   idle edge after the last read     and 100 C gave the same figures               12,292 iterations)
   step pacer also off in the        tt and ff: the same errors, wake, levels and  8% and 7% of the
   settled case's edges 3 to 18 and  drift, sleep current within 0.03 nA           iterations
   until one edge before the
   written case's sleep falls
   column alone: tstep 50 ps in      0 errors at every corner, figures within      46% of the iterations at
   place of 10 ps                    0.5% at tt and 2.5% at ss                     tt
   ================================  ============================================  ==========================

   In the CI run of e801080 (clean clone, extracted column, 2026-12-28), every row and fault
   passed with the same figures to their fourth digit, but for the offset sigma, 5.94 mV
   against 5.93 mV with ten bisection steps; the whole-macro runs took 3 to 14% fewer iterations, and the
   column configuration's spec took 160 s against 302 s. The run still took 133 minutes of wall
   time and 908 minutes of user CPU, against 127 and 909 for the run of 3465ac8: the machine
   was slower that day, and its speed moved within the day (one write time deck took 13.2 s
   at midnight and 21.4 s at 03:20). The README's run times give every whole-macro run.

   The column bench of the macro configuration (bench/column_rw.sp, default reltol) keeps its
   10 ps: with 50 ps its figures at tt moved by 2 to 10% (wordline 0.927 against 0.894 ns,
   split 551 against 500 mV).

   Looked at and not taken:

   - (Each item ngspice on the pattern deck of the CI run of 3465ac8, extracted column,
     2026-12-28.) The transient's operating point of the pattern deck, with its 512 cell
     nodes set by .ic, took about 190 s of a 12-edge copy at tt (470 s in all), where an op analysis of
     the same deck, which ignores .ic, took 27 s. The same transient operating point took 146 s
     with source stepping in place of gmin stepping and still went to gmin stepping with 500
     direct iterations. A .nodeset in place of the .ic took 47 s but left all 256 cells at
     one level; an .ic on the high node alone at 0.55 of vdd took 122 s and left every cell
     inverted. An .ic on the high node alone at vdd, with the low node free, took 95 s at tt,
     119 s at ss and 115 s at sf (three copies at a time, against about 200 s for the deck's
     form, also three at a time) and left all 256 cells in their stored state, at least 0.50 V
     apart. It is not taken: it was made after the CI run of e801080, and its effect on the
     whole-macro runs after the operating point was not run.
     Nothing was changed.
   - A 1 ns step ceiling over the first 22 edges of the pattern deck at tt took 13,122
     iterations against 14,870 with 0.05 ns: the truncation-error control holds the step at
     20 to 70 ps over about 5 ns of each 6.67 ns cycle, so the ceiling is not where a pattern
     run's time goes. The 0.05 ns that the reads need stays.
