Whole-macro runs stopped with "timestep too small"
==================================================

What failed
   Before the shorter read wordline (below), the whole-macro benches stopped partway with
   "Timestep too small ... trouble with node vdd", at a step of 3e-22 s. The pattern bench
   stopped at tt (428.114 ns, read of the last words) and at ss (288.971 ns, read of word
   8), and the sleep bench at tt (1.081 us) and ss (2.382 us). The pattern, access and sleep
   benches ran to their end at ff, sf and fs. An earlier deck also stopped at ff (22 ns,
   vddp coming up through 0.45 V) and sf (40 ns), which the 0.25 ns step ceiling and the
   stored power-up contents fixed.

Where it stops
   Both pattern stops are the same event. The sleep stops were not read back. The kit's
   models were used unchanged, every node was saved and the runs were read back (ngspice,
   schematic, 2026-12-24). The last accepted point is a read with sae at 0.70 V and rising,
   so the 16 sense-amplifier latches have just started to regenerate. At ss the sense nodes
   of column 9 are at 1.047 V and 0.984 V and the tail at 0.55 V. The bitline is 1.138 V,
   which is 93 mV above vddp (1.045 V) and 58 mV above vdd, because pre_n rising and sae
   rising each couple it up by a few tens of millivolts. At tt the picture is the same (sae
   0.71 V, bl 1.258 V against vddp 1.163 V and vdd 1.2 V).

   The Newton iterate that fails was printed with a compile of the kit's PSP Verilog-A that
   reports any terminal beyond 30 V (OpenVAF on this machine, diagnosis only). At the same
   read of the ss run, 289.05 ns into a trajectory that differs slightly because of the
   compile, one iterate puts the sense nodes of column 9 at -141 V and +87 V, its tail at
   7.6 V and vddp at 0.71 V, and the other 15 sense amplifiers likewise. So the update blows
   up in the linearised latches of all 16 columns at once, where the cross-coupled pairs
   give negative conductance against the capacitance of the step. Nothing in the compiled
   PSP limits a junction or gate voltage between iterations (the Verilog-A has no $limit),
   so the iterate is not pulled back.

Why the run cannot recover
   The JUNCAP SRH term of such an iterate takes the square root of a number just below zero
   (-7.8e-10), so the device returns NaN. ngspice then cuts the step eight times over and
   over, down to 3e-22 s, and every attempt fails. A compile of the same Verilog-A source
   made here (OpenVAF on this machine, diagnosis only) behaves the same way. It moves the ss
   stop from 288.971 ns to 468.9 ns and stops the tt pattern run at the same 428.114 ns and
   the tt sleep run at the same 1.081 us, so the compiled code is not the cause. A copy with
   1 pS across every junction stopped at 288.971 ns. A copy without the induced-gate-noise
   node went past 300 ns at ss, where that run was ended, as the plain copy did. The cause
   is the Newton iteration that diverges at the regenerating latches.

   Cold makes the solve harder. At ss and -20 C the run takes 5.1 Newton
   iterations a timepoint over its first 133 ns (wake and the first writes, 12,053 for
   2,379) and 14.5 from there to the stop (the last writes and the reads), and 159 nodes
   (ss) go below -0.2 V at some point, down to -0.49 V. The lowest of them, read one by one, are inner nodes of series NMOS stacks in kit cells and in the project's own gates, most likely pushed negative by channel charge when the upper device turns off, with a junction too cold to clamp them. 315 nodes
   rise more than 50 mV above vdd, the highest 1.34 V inside the sequencer's clock gate.
   None of this harms the circuit. Each forward-biased junction is taken to cost Newton
   iterations, since nothing limits its voltage between iterations, but that was not
   measured node by node.

What was tried on the ss pattern run
   - step ceiling 1 ns and 0.25 ns, abstol 1e-10 with vntol 1e-5, reltol 1e-4, itl4 = 40, a
     20 pF capacitor on vdd: stopped at 288.971 ns, or at the initial time point (reltol
     1e-4, sleep).
   - the kit's induced-gate-noise switch set to 0 on all 3869 transistor copies with
     altermod: stopped at 288.971 ns, the trajectory unchanged.
   - trapezoidal integration: went past 289 ns, stopped at 455 ns; at tt and 200 MHz it
     stopped at 287 ns.
   - Backward Euler (gear, maxord 1): still running after 68 minutes, too slow for CI.
   - KLU replaced by Sparse 1.3, or rshunt = 1e12: stopped at 288.971 ns after the same
     62,956 iterations. rshunt = 1e10: stopped at 288.971 ns. cshunt = 1e-16: stopped at
     382.3 ns.
   - rshunt = 1e9 (1 nS from every node, about 20 uA in all, which changes the circuit):
     ran to its end with 0 errors in 5.1 iterations a timepoint.
   - a 2 pF capacitor on vdd, a 20 pF capacitor on vddp or a 1 mOhm feed in place of 1 Ohm:
     went past 289 ns. These change nothing that should matter, so they show how sensitive
     the failure is, not a cause.
   - saving every node (save all) at ss and tt with the kit's models, for the read-back
     above: stopped at 288.971 ns and 428.114 ns, as the plain decks do. An earlier note
     had a save-every-node run going past 289 ns; that deck was not kept.

Shorter read wordline
   The read wordline now falls just after sae instead of 0.7 ns later (design review F4), so
   the read bitline no longer runs to ground, and below it at -20 C. This was made as a
   design fix, before its effect on the solver was known. With it the tt pattern run goes
   through with 0 errors in 4.79 iterations a timepoint (54,364 for 11,357, 1591 s of
   analysis time), against 9.8 and the stop at 428 ns before. The ss pattern run still
   stops, now at 195.647 ns, 2.3 ns after read edge 29, where sae fires, with 10.8
   iterations a timepoint (signoff's decks run by ngspice outside CI, schematic,
   2026-12-24).

   In the CI run of 2026-12-24 on commit 6ac8bd2 the sleep runs at tt and ss also go through
   (0 errors, 3.6 and 3.8 iterations a timepoint), and the pattern run at ss stops at
   195.647 ns as above.

Extracted column
   On 2026-12-25 the macro configuration took the extracted column, whose bitlines carry
   about 30 fF of wiring, and the sense delay gained a second delay cell (design note "Sense
   delay too short for the drawn bitlines"). With both, the ss pattern run goes through with
   0 errors in 5.16 iterations a timepoint (55,487 for 10,762), and so do the other pattern,
   access and sleep runs (signoff run signoff/kouretainram.toml on the working tree,
   2026-12-25). Neither change was made for the solver, and nothing here shows that the
   divergence in the regenerating latches is gone: a heavier bitline and a larger split at
   sae make the latches start from a larger imbalance, which fits the runs finishing, but
   that was not tested on its own.

Conclusion (2026-12-24)
   The pattern row, whose ss run still stops, stays on the pending list with a reason that
   starts with "tool:". The check that stands in is the same deck that signoff writes for
   that bench and corner (build/signoff/.../spec/BENCH/CORNER/run.sp), run by ngspice with
   rshunt = 1e9 added to its .options line. That is the setting that finished before, and it
   adds 1 nS from every node to ground (about 20 uA in all), so the stand-in's current and
   power figures read high. Its figures are in the pending list and are not a sign-off.

Fixes kept from earlier runs
   - Every read check starts from mid-supply, so a read that a run never reached counts as
     wrong in both directions.
   - Every bitcell starts from a stored value (the inverse of its first write) instead of
     its metastable point, which no real array shows. With it the sf pattern run went
     through.
   - A 0.25 ns step ceiling. With it the ff pattern run went through.


Sleep run at sf: the stop at header turn-off (2026-12-25)
   What failed. In the CI run of 2026-12-25 on commit 85fb30d (clean clone, extracted
   column) the sleep run at sf (1.08 V, -20 C) stopped with "Timestep too small; time =
   5.42153e-07, timestep = 3.125e-22: trouble with node vdd" after 78,154 transient
   iterations for 8,181 timepoints. ngspice's error voids the run, so retention,
   vdda_sleep_floor and sleep_settled have no figure at sf. The settled case had run and
   read back first (0 errors, wake 35.35 ns, vdda 0.843 V, drift 0 mV/us). The same deck
   run by ngspice outside CI stops at the same time after the same iterations.

   Where. Read back from a copy that saves the control and sequencer outputs: the stop is
   2.15 ns after clk edge 81, the second edge after the write that takes sleep. iso rose at
   edge 80, main_n has just risen (main header off) and soft_n is rising through about
   0.64 V (soft header turning off); vddp is still at 1.076 V, no wordline, sae or pre_n
   moves, and the sense nodes sit at 1.09 V. It is not a read.

   The iterate. A compile of the kit's PSP source with one added line that prints every
   device whose terminal differences pass 10 V (OpenVAF on this machine, diagnosis only)
   stops at the same 542.153 ns after the same 78,154 iterations, so the print does not
   change the trajectory. No device passes 10 V in the transient before that point. The
   first failing attempt is the step to 542.403 ns (the 0.25 ns ceiling), and its first
   iterate beyond 10 V holds 40 devices, all on one net and its fan-out: clk_gated, the
   sequencer's clock-gate output, at about 4.2 V (the gate of the control's clock buffers
   and of its data clock gate), the inner node between the two PMOS of the keeper stack
   inside the sequencer's clock gate (kit cell sg13g2_lgcp_1, net6 between P5 and P6) about
   18.9 V above vdd, so its drain junction to the well is forward-biased by 18.9 V, and
   inner nodes of the sequencer's three state flops and of the control's clock buffers at
   12 to 14 V. The later iterates reach thousands of devices. This is the pattern of F1: an
   update that blows up at nodes with no DC path (the inner node of an off pull-up stack,
   which the design review's row F7 saw 0.18 V above vdd at ss and -20 C), where the
   compiled model linearises a junction's exponential with nothing to limit the step.

   Why no smaller step recovers. Every retry, down to 3.1e-22 s, fails as well. At such a
   step the capacitors alone would hold every node at its last accepted value, so a retry
   that started there would converge. The copy prints nothing for any retry: no device
   passes 10 V at any time after 542.403 ns, although the retries fail. A terminal voltage
   of NaN gives that, since every comparison with NaN is false, and a retry that started
   from a NaN iterate would fail at every step. ngspice's OSDI load routine evaluates a compiled
   device at the previous Newton iterate and has no counterpart of the predictor mode that
   restarts the built-in devices from their accepted state after a rejected step (read in
   ngspice's public source, the OSDI load routine and the Newton iteration). That fits a
   retry that starts from the diverged iterate, but it was not tested here, since that
   would need a rebuilt ngspice.

   What was tried, each on a copy of that deck (extracted column) run by ngspice outside CI,
   one run each, 2026-12-25:

   ================================================  ===============================================
   Copy                                              Outcome
   ================================================  ===============================================
   rshunt = 1e9 (1 nS from every node)               stopped at 542.154 ns after 77,946 iterations
   settled case of 150 cycles in place of 40         stopped at 1.27549 us, the same event 110
   (signoff sim, new control)                        cycles later, after 112,244 iterations
   control of commit 3f4ae23 (before the gated       ran to its end: 0 errors, wake 35.36 ns, vdda
   data clock), everything else unchanged            0.843 V, drift 0 mV/us, sleep -8.47 nA, 79,343
                                                     iterations for 19,777 timepoints
   trapezoidal integration in place of gear          ran to its end: 0 errors, wake 35.52 ns, vdda
                                                     0.843 V, drift 0 mV/us, sleep 23.6 nA, 69,417
                                                     iterations for 15,212 timepoints
   step ceiling 0.1 ns in place of 0.25 ns (gear)    ran to its end: 0 errors, wake 35.36 ns, vdda
                                                     0.843 V, drift 0 mV/us, sleep -11.6 nA, 91,664
                                                     iterations for 26,255 timepoints, 3,067 s
   reltol = 1e-4 in place of 1e-3                    ended after 74 minutes without a result, to free
                                                     the machine for CI; where it had got to was
                                                     not read
   ================================================  ===============================================

   Conclusion. The stop depends on the trajectory: the control of commit 3f4ae23 differs only
   in the clock of the data flops, which the sequencer's clock-gate output also drives, and
   runs through, and so does the same deck with trapezoidal integration or with a 0.1 ns
   step ceiling. The gated data clock is kept, because it is a power improvement (design
   note "Power at the typical corner") and the stop is the solver's. The rows retention,
   vdda_sleep_floor and sleep_settled stay pending at sf with a reason that starts with
   "tool:". Their stand-in is the same deck with a 0.1 ns step ceiling, the setting that
   finished with gear integration as in CI, with its figures in the pending list. The sleep
   current over the settled window moves with the setting (-8.5 nA with the deck as in CI,
   -11.6 nA with the 0.1 ns ceiling, 23.6 nA with trapezoidal integration), a few tens of
   nanoamperes at a corner whose row does not judge it.

   Neither setting is taken for every whole-macro bench yet. Each finished in one run at one
   corner, and a bench setting applies at every corner and in every whole-macro bench, which
   was not run then. Trapezoidal integration stopped the pattern runs on the
   schematic column at ss (455 ns) and at tt and 200 MHz (287 ns), as listed above. The
   0.1 ns ceiling costs 16% more iterations in this sleep run than the control of commit
   3f4ae23 took with 0.25 ns (91,664 against 79,343), while CI already needs more CPU time
   than it has (signoff/pending, ci_time). The 0.1 ns ceiling on every whole-macro run at
   every corner is the next attempt.

Sleep run at ff with the sleeping sequencer (2026-12-26)
   What failed. With the second sleep design (raised array ground, floating bitlines, the
   sequencer's core on its own rail) the sleep run at ff stopped the same way: "Timestep too
   small; time = 5.42194e-07, timestep = 3.125e-22: trouble with node vdd", after 38,479
   iterations (signoff sim of the sleep bench at ff on a copy of the working tree, extracted
   column). That is 2.2 ns after edge 81, where the written case turns the headers off and,
   now, the shell turns the core's header off as well. The settled case had run and read back
   first (0 errors, wake 34.42 ns, 283.1 nA over the settled window).

   The pattern run at ss stopped the same way at 18.3 ns ("Timestep too small; time =
   1.83188e-08 ... trouble with node vdd", 2,280 iterations), where the shell releases the
   sequencer's core from reset after power-up and the core's reset net rises over about
   0.8 ns. The same deck with a 0.1 ns ceiling ran past that point to 40 ns (3,900
   iterations, ngspice outside CI, one run).

   Fix. Every whole-macro deck (pattern, access, sleep, and the model bench's copy of the
   access deck) now runs with a 0.1 ns step ceiling at every corner, the setting that ran
   the sf sleep deck through before (section above).

Redrawn column (2026-12-26)
   What failed. With the redrawn column (bitlines of 11 fF of wiring in place of about 30 fF)
   the whole-macro runs stopped again with "Timestep too small ... trouble with node vdd", every
   time in a read, where the 16 sense-amplifier latches regenerate:

   ==========================================  =============================================
   Tree (clean-clone CI runs; the first two    Runs that stopped, and where
   ended by hand once the stops were seen)
   ==========================================  =============================================
   commit 30329cc: one sense delay cell, vss   pattern ss 395.995 ns, pattern sf 222.157 ns,
   shield in the sense amplifier               sleep ss 1.58265 us and fs 1.58904 us (reads
                                               after wake); pattern tt and ff ran through
   commit 39d82e8: two sense delay cells,      sleep ss 395.621 ns and sf 309.54 ns (reads
   the same shield                             after the settled case's wake), pattern tt
                                               495.269 ns
   commit 49e6d47: two sense delay cells, no   pattern ss 182.874 ns (a read, after 37,436
   shield (run to its end)                     iterations); pattern tt, ff and sf and sleep at
                                               every corner ran through with 0 errors
   ==========================================  =============================================

   Before the shield, on the same redrawn column, the pattern run at tt with two delay cells
   and the pattern run at ss and the access run at ss and 100 C with one cell ran through
   (signoff sim, 2026-12-26). The shield is one Metal1 strip on vss under the sense
   amplifier's vss rail, which moved about 0.08 fF of sae coupling from senseb to vss and
   changes nothing in how the circuit works, so the stops are taken as the solver's
   sensitivity to the trajectory that the sections above describe, not as a cause in the
   shield. The shield is taken back and both delay cells stay, the tree closest
   to the runs that went through.

   Settings tried on copies of the stopped decks, ngspice outside CI, one run each,
   2026-12-26:

   ==========================================  =============================================
   Copy                                        Outcome
   ==========================================  =============================================
   sf sleep deck of 39d82e8: trapezoidal       ended after about 15 minutes, before reaching
   integration, 0.05 ns step ceiling,          309.54 ns, to free the machine for CI; nothing
   reltol = 5e-4                               learned
   ss pattern deck of 49e6d47: trapezoidal     stopped at 262.93 ns, past the stop at
   integration                                 182.874 ns, after 45,736 iterations
   ss pattern deck of 49e6d47: 0.05 ns step    ran to its end: 0 errors, access 3.32 ns,
   ceiling (gear)                              0.388 mW, 55,534 iterations for 12,177
                                               timepoints, 2,045 s of analysis time with
                                               eleven runs on eight cores
   ss pattern deck of 49e6d47: reltol = 5e-4   ran to its end: 0 errors, access 3.29 ns,
                                               0.388 mW, 68,727 iterations for 14,542
                                               timepoints, 2,394 s of analysis time
   ==========================================  =============================================

   The 0.05 ns ceiling took no more iterations than the 0.1 ns ceiling takes in the pattern
   runs that go through (55,931 at tt and 55,276 at sf in the CI run of 49e6d47), and fewer
   than reltol = 5e-4. It is the next attempt, at every corner of every whole-macro deck, with its cost in the sleep runs,
   whose written case spends about a third of its timepoints at the ceiling, to be measured.
   No CI run has been made with it, so it is not yet taken.

0.05 ns ceiling taken (2026-12-26)
   Every whole-macro deck (pattern, access, sleep, and the model bench's copy of the access
   deck) now runs with a 0.05 ns step ceiling at every corner, the setting that ran the
   stopped ss pattern deck of 49e6d47 through (table above). In the sleep deck the written
   case's stopped clock is now one piecewise-linear source with the running edges only: the
   running pulse source gated to zero before still put four breakpoints a cycle into the
   stopped stretch, each cutting the step to a tenth of the last one and the order to one.
   Its waveform matches the gated pulse within 9 pV over the whole deck (ngspice, both
   sources side by side, one run). The first CI run with both is the test of every corner;
   its outcome is in the README.

Step pacer in the sleep deck (2026-12-27)
   The sleep deck's run ceiling is now 1 ns, and a step pacer holds every step under 0.05 ns
   everywhere but inside the written case's stopped clock, where nothing moves (design note
   "Whole-macro run time"). The pattern and access decks keep the 0.05 ns ceiling.
