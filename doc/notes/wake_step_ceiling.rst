Whole-macro runs stopped with "timestep too small"
==================================================

What failed
   The whole-macro benches stopped partway with "Timestep too small ... trouble with node vdd",
   at 1.25e-21 s or less. Seen on 2026-12-24 (signoff sim, one bench at one corner, schematic):
   the pattern bench at ff (22 ns, first wake-up, vddp near 0.45 V), at sf (40 ns) and at ss
   (288.971 ns, as the sense amplifiers fire on the read of word 8), and the sleep bench at ff
   (1.009 us) and at ss (1.276 us, and 2.382 us with the present deck). The read checks of the
   pattern bench printed errors = 0 for a run that never reached a read.

What was tried on the ss pattern run, which stops at the same picosecond every time
   - step ceiling 1 ns and 0.25 ns, abstol 1e-10 with vntol 1e-5, reltol 1e-4, itl4 = 40, a 20 pF
     capacitor on vdd: stopped at 288.971 ns, or at the initial time point (reltol 1e-4, sleep).
   - the kit's induced-gate-noise switch set to 0 on all 3869 transistor model copies with
     altermod: stopped at 288.971 ns, the trajectory unchanged.
   - trapezoidal integration: went past 289 ns, stopped at 455 ns; at tt and 200 MHz it stopped
     at 287 ns.
   - Backward Euler (gear, maxord 1): still running after 68 minutes, too slow for CI.
   - a 2 pF capacitor on vdd, a 20 pF capacitor on vddp, a 1 mOhm feed in place of 1 Ohm, or
     saving every node: went past 289 ns. These change nothing that should matter, so they show
     how sensitive the failure is, not a cause.
   With ngdebug set, the operating point reported KLU singular matrices at the transistors'
   internal noise nodes and a NaN at node vdd during gmin stepping; the operating point then
   converged.

Where the NaN comes from
   ngspice was run under gdb with the invalid-operation trap of the floating-point unit switched
   on 90 s into the run (past the operating point, by a small preload library outside the
   project). At 288.92 ns of the ss pattern run the trap fired inside the kit's compiled PSP
   model (psp103.osdi, function eval_0, a sqrtsd instruction) on an argument of -7.8e-10: the
   square root of one minus a quantity that rounding had put just above one. The NaN then
   reaches the matrix, ngspice sees a NaN solution (reported against vdd, the first node it
   checks), and no step size helps. The same instruction also fires in the first iterations of
   the operating point. Single transistors swept at ss, tt and ff, -20, 27 and 100 C, over
   forward and reverse drain bias, did not reproduce it, so the bias that triggers it is not
   known. It is a fault of the model code as compiled, not of the circuit; the project does not
   edit the kit.

Fix so far
   - Every read check starts from mid-supply, so a read that a run never reached counts as
     wrong in both directions.
   - Every bitcell starts from a stored value (the inverse of its first write) instead of its
     metastable point, which no real array shows. With it the sf pattern run went through.
   - A 0.25 ns step ceiling. With it the ff pattern run went through.

Open
   The pattern and sleep benches at ss stop as above; the rows that need them are on the
   pending list with this reason.
