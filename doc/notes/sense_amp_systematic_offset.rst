Systematic offset of the redrawn sense amplifier
================================================

What failed
   The sense amplifier is drawn mirrored about its centre line, yet 200 mismatch samples of
   sa_offset at tt give a mean of 12.06 mV with a sigma of 5.91 mV (signoff sim of sa_offset
   in the macro configuration, 2026-12-26, extracted sense amplifier).

Cause
   In the extracted netlist sae couples 0.425 fF into senseb and 0.308 fF into sense. The
   excess sits on the Metal1 branch of sae to the set and reset gates, which runs beside
   senseb's wire to its inverter, longer than sense's. A sae edge of 1.2 V into about 8 fF
   of sense node gives about 14 mV of imbalance.

Fix (open)
   A vss Metal1 shield between that branch and senseb brought the coupling to 0.348 fF and
   the mean to about 10 mV in the first 33 samples of an unfinished run. It was taken back
   when the whole-macro runs with it stopped in the solver (design note "Whole-macro runs
   stopped with 'timestep too small'", section "Redrawn column"). sa_offset_sigma is met
   (5.91 mV against 8 mV), and the split at sae at ss and 100 C is 522 mV (CI run of commit
   49e6d47). Moving the sae branch off senseb's wire is still to be done.
