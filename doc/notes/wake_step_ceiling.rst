Whole-macro run stopped as vddp came up at ff and sf
====================================================

What failed
   The pattern bench at ff (1.32 V, 100 C) and at sf (1.08 V, -20 C) stopped during the first
   wake-up with "Timestep too small ... trouble with node vdd", at 22 ns and 40 ns. The soft
   header had brought vddp to about 0.45 V, where the control block's registers start to switch.
   The read checks then printed errors = 0 for a run that never reached a read.

Cause
   A simulator failure, not a circuit one. With a step ceiling of 1 ns the solver took a 0.43 ns
   step into the point where the periphery wakes and no smaller step converged. A run of the
   same deck to 45 ns with a 0.25 ns ceiling went through, and vddp rose as at tt. A shunt
   conductance of 1e-12 S on every node (rshunt) did not help.

Fix
   The generated benches use a 0.25 ns step ceiling. Every read check now starts from mid-supply,
   so a read that a run never reached counts as wrong in both directions.
