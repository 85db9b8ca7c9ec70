Sleep current at the fast corner
================================

What was seen
   The sleep bench gives 1050 nA at ff, 1.32 V and 100 C, against at most 300 nA. A copy of
   the bench with a 0 V source in every branch of vdd, over the same settled window (cycles 75
   to 150, clk running), gives 1049.8 nA, and the branches add up to that within 0.1 nA
   (scratch bench, schematic, ff, one run, 2026-12-24). The split:

   ==========================================================  ========
   Branch                                                       nA
   ==========================================================  ========
   sequencer, clk running                                       501.9
   sequencer, clk held low                                      317.9
   retention clamp, feeding the 256 cells at vdda = 0.816 V     475.3
   array header                                                 2.8
   soft and main headers (vddp off, at 8 mV)                    45.8
   iso buffer (sg13g2_buf_4) and the gate leakage of its loads  24.1
   ==========================================================  ========

   The header current flows on through the control, the decoder and the clamps. The 16
   wordline clamps take 26.9 nA and the 16 dout clamps 19.3 nA of it.

Causes
   The figures below come from single-gate, single-cell and single-device scratch benches at
   ff, 1.32 V and 100 C (schematic, one run each, 2026-12-24).

   - Sequencer. clk drives the pull-up next to vdd in the nand2, nor2, nor3 and nor4 of the
     clock hold, so while clk is low each of those devices leaks from vdd into the clk pin
     through its gate. A single nor2 draws 36.9 nA with clk on that input and 7.7 nA with clk
     on the inner one. The running clock costs about 184 nA in all. Held still, the three
     flip-flops take 116 nA and the clock gate 27 nA.
   - Cells. One cell at 0.8 V draws 2.12 nA: 1.06 nA through the off pull-down, 0.38 nA
     through the off pull-up and 0.67 nA through the access device into its bitline, which
     sits near 22 mV in sleep.
   - Longer channels do not help the NMOS of this kit. The off current of an sg13_lv NMOS at
     1.32 V and 100 C rises with length (3.2 nA/um at 0.13 um, 13.5 nA/um at 0.25 um,
     21.7 nA/um at 0.5 um), while the PMOS falls (7.0, 1.2 and 0.6 nA/um). So long-channel
     custom gates would not cut the sequencer's NMOS leakage.

Options measured on parts, not taken
   - A cell with 0.15/0.5 um pull-ups and 0.4 um pull-downs saves 89 nA for the array (vdda
     0.846 V at ff, 0.634 V at fs). With 20 samples at every corner (signoff sim snm and
     write_margin, schematic) the aged read SNM falls from 115.9
     to 80.3 mV and the write margin rises from 290.4 to 324.3 mV (mean minus 4 sigma),
     but the settled window then drifts 16 mV/us, and access time and the whole-macro runs
     were not checked.
   - sg13g2_buf_1 in place of the iso buffer saves 13 nA. The iso edges were not timed.
   - clk on the inner input of the clock-hold gates saves about 150 nA, but the sequencer
     bench then slowed about twentyfold, with the node between the pull-ups left floating.

Recorded attempts
   A 40-cycle copy of the ff sleep deck that starts at its DC sleep state (the start tried in
   the note "Settled sleep window still drifting") gives the settled current in a few
   minutes. Three changes were tried on copies of it (ngspice outside CI, schematic, one run
   each, 2026-12-24), with the current averaged over cycles 20 to 40:

   =====================================================================  ========  ========
   Copy                                                                   vdda (V)  nA
   =====================================================================  ========  ========
   as designed                                                            0.816     1044
   1. cell with 0.15/0.5 um pull-ups and 0.4 um pull-downs                0.847     951
   2. clk on the inner input of the three clock-hold nor gates            0.816     927
   3. clamp of 0.15/4 um in place of 0.3/2 um, iso buffer sg13g2_buf_1    0.584     966
   =====================================================================  ========  ========

   The third copy takes vdda at fs, 1.08 V and 100 C, down to 0.466 V, below the 0.5 V that
   the hold rows assume, so it cannot stand as it is. It also shows that the array's leakage
   hardly depends on vdda: 0.23 V less takes only about 65 nA off the cells. All three
   together would leave about 760 nA, so resizing within this architecture cannot reach
   300 nA. None of the three is taken into the design. The second changes no logic and saves
   the most, but the clock hold was drawn with clk on the outer device on purpose, and with
   it on the inner one a copy of the sequencer bench ran about twenty times slower; its cold
   corners were not run.

Fix (open)
   Resizing alone reaches about 760 nA at best. Under 300 nA needs an architecture change that goes
   through the design review first: raising the array's ground in sleep (a vssa rail near
   0.3 V through a footer and an NMOS clamp, which took one cell from 1.92 to 0.65 nA in a
   single-cell bench), and a sequencer whose idle state leaks far less than the kit cells
   do, for example one whose counting part is cut off by a footer in sleep and reset on
   wake, with only the sleep and wake detection left on vdd.
