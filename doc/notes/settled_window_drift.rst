Settled sleep window still drifting
===================================

What was seen
   The settled case of the sleep bench starts asleep, with every storage node held by .ic at
   0.55 of vdd or at 0 V and let go at the start of the transient. sleep_na and vdda_sleep_v
   are read over the second half of its 1 us of sleep. In the CI run of 2026-12-24 on commit
   6ac8bd2 (schematic) vdda still moved over that window by 77.9 mV/us at tt, 38.2 at ss and
   63.6 at sf, always upwards, against at most 10 mV/us (sleep_settled). It had settled at ff
   (8.5) and fs (9.8).

Cause
   The high node of every cell is held at 0.55 of vdd in the operating point, so vdda starts
   there too. Its own sleep level is set where the clamp diode's current equals the leakage of
   the array, and at a cold or slow corner that leakage is small, so vdda relaxes towards its
   level with a time constant of microseconds. In a 40-cycle copy of the tt deck vdda rose
   from 0.660 V at 245 mV/us and the vdd current fell from 317 nA to 214 nA, since vdd was
   charging vdda's capacitance the whole time.

Fix tried
   Holding only the node of each cell that stores a zero, at 0 V, leaves one solution for the
   operating point, with the high node at vdda and vdda at its settled level. In 40-cycle
   copies of the sleep deck (ngspice outside CI, schematic, one run each corner, 2026-12-24)
   vdda then starts and stays at its sleep level, with a drift below 0.01 mV/us from cycle 20
   to 40 at every corner:

   ======  ========  ==================================
   Corner  vdda (V)  vdd current, cycles 20 to 40 (nA)
   ======  ========  ==================================
   tt      0.907     96
   ss      0.800     -7
   ff      0.816     1044
   sf      0.841     -12
   fs      0.622     246
   ======  ========  ==================================

   At ss and sf, 1.08 V and -20 C, the leakage is a few nA and the average of the supply
   current over the clock edges is within about 10 nA of zero, so the small negative figure
   is the resolution of the measurement, not a current into vdd.

   The whole sleep bench with this start (signoff sim, one corner each, schematic,
   2026-12-24) met sleep_settled at tt, ff and fs (0.0002 mV/us) with 0 errors, but stopped
   with "timestep too small" at ss (2.3956 us, a read of the written case, after 184,386
   iterations for 24,328 timepoints) and at sf (1.14184 us, a read of the settled case, after
   78,090 for 10,998). Both stops fall about 2 ns after a read edge, as sae fires, which is
   the divergence of the note "Whole-macro runs stopped with 'timestep too small'". The
   operating points of the two ss decks differ only in vdda (0.594 V against 0.800 V) and by
   about 1 mV on the bitlines, so the start changes nothing in the circuit but the array
   rail. Taking it would have lost the retention row at ss and sf, so the bench keeps the
   old start until that stop is solved, and the row stays pending.

Resolution
   The stops at ss and sf came from the schematic column. On the extracted column the same
   start runs through: the sleep deck that signoff wrote at commit 3f4ae23 with every .ic of
   a high node removed gave 0 errors at ss and sf, wake 36.09 and 35.36 ns and a drift of
   0 mV/us, in 93,262 and 96,376 iterations (reruns in ngspice outside CI for the design
   review, extracted column). The bench now takes that start
   (cell_contents with low_only in scripts/gen_benches.py). Since the case starts at its DC
   sleep state, its 150 settling cycles shrank to 40 (SETTLED_EDGES), with the window over
   cycles 20 to 40; the written case keeps its 1 us of sleep. The whole sleep bench at tt
   with this start (signoff sim, extracted column, 2026-12-25) met every row: drift
   0 mV/us, vdda 0.908 V, sleep current 104 nA, wake 34.84 ns, 0 errors, in 79,709
   iterations for 20,244 timepoints against 96,146 before. The CI run judges the other
   corners.

   In the CI run of 2026-12-25 on commit 85fb30d the sleep runs at tt, ss, ff and fs met
   sleep_settled. At sf the settled case read back with 0 errors and a drift of 0 mV/us, but
   the run stopped afterwards, at the written case's header turn-off, so ngspice voided its
   figures; the design note "Whole-macro runs stopped with 'timestep too small'" (section
   "Sleep run at sf: the stop at header turn-off") has the cause and the attempts.
