Operating point at the cold corners
===================================

What was seen
   With the second sleep design, the sleep deck's operating point at ss and sf (1.08 V,
   -20 C) failed dynamic and true gmin stepping and source stepping, and the transient
   operating point ran for more than 15 minutes of CPU without an end (copies of the sleep
   deck reduced to the operating point, ngspice outside CI, 2026-12-26). Later the pattern
   deck at ss failed the same way, its transient operating point stopping with "Timestep
   too small; initial timepoint: trouble with node vdd".

Causes
   In the settled case each cell's low node was held at 0 V by .ic. Through the cell's
   pull-down that pinned vssa to ground, so the first fix tied each low node to vssa
   instead. A voltage-controlled switch that opened after the operating point broke source
   stepping at sf. A tie of 1 S let dynamic gmin stepping converge at sf but not at ss, where
   the array's nodes carry picoamperes and the matrix spans too many decades. A tie of 1 uS,
   which fades out over the first 10 ps of the transient, converges at every corner.

   In the pattern and access decks the macro starts in reset with the headers off. The
   periphery's nodes then sit near 0 V with no DC path at the cold corners, and whether the
   stepping converged changed with unrelated edits (an inv_1 in place of an inv_2 in the
   shell made it fail). With vddp held at vdd by .ic for the operating point, dynamic gmin
   stepping converged at ss.

Fix
   The settled case ties each low node to vssa by 1 uS for the operating point only
   (scripts/gen_benches.py, cell_contents), and the pattern and access decks start with vddp
   charged (powered_periphery). In the CI run of 2026-12-26 on commit e07f89c the operating point
   converged for every pattern, access and sleep run at every corner.
