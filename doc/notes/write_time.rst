Write time
==========

What was missing
   No run measured the cell's write time with mismatch against the pulse that the control
   gives. A write time taken as the first crossing of the cell's nodes would call a failing
   write met: in the column bench at ss and -20 C with the control's edges at typical, q
   crossed half supply 0.44 ns after the wordline rose and flipped back once it fell (review
   of the repairs after the second sleep design, finding 3 and row T2).

Bench
   bench/write_time.sp writes cell 0 of the drawn column (extracted, with its bitlines and
   write driver) both ways, a zero over a one and then a one over the zero, with wordline
   pulses of one width. The wordline comes as in the macro, through the control's enable
   driver, the row route and the row decoder's wordline gate, with the other fifteen cells of
   the row on it, and the write driver turns on with the wordline. A write passes when, 1 ns
   after the wordline has fallen, each node of the cell is past 70% or 30% of the supply on
   the new side, so a node that crosses half supply and flips back fails, and so does a cell
   still near its metastable point. Four trials bisect the source's pulse between 100 ps and
   420 ps (20 ps), and the figure is the wordline pulse at the cell, between its 50% points,
   of the shortest trial that passed. Each run is one mismatch sample. A step ceiling of
   20 ps is needed: with 50 ps the same sample passed one bisection step shorter (0.233 ns
   against 0.253 ns), and with 10 ps it gave 0.253 ns again (one sample at ss, ngspice on the
   run's deck, 2026-12-26). Each trial sets its pulse by altering the wordline source in place
   and ends 0.1 ns after its second check. The first form of the bench set it with
   alterparam and reset, which parsed the whole deck again before every trial, and ran each
   trial to 6.1 ns; five samples (ss 1 to 3, sf 1 and 168 of the CI run of 3465ac8, ngspice
   on their decks, extracted column, 2026-12-28) gave the same figures to the last printed digit both ways; a
   run took 13.1 to 15.2 s with five at a time, against 19.4 s for one sample in the old form
   alone on the machine.

Figures so far (signoff sim of write_time with 20 samples, ss and sf, 1.08 V, -20 C,
2026-12-26, extracted column; the bench then took five trials between 100 and 600 ps)
   ======  =================  =======
   Corner  Write time, range  Sigma
   ======  =================  =======
   ss      0.222 to 0.264 ns  10.9 ps
   sf      0.186 to 0.227 ns  10.6 ps
   ======  =================  =======

   The control's write pulse at the wordline, from a deck of the control block and the row
   decoder alone with the sixteen cells of row 0 on the wordline and the other control
   outputs loaded by estimated capacitors (schematic, one run each, not kept), is 0.924 ns at
   ss and 0.773 ns at sf, both at 1.08 V and -20 C, and 0.670 ns at tt.

CI figures (run of dc42f26, extracted column, 200 samples each)
   The slowest sample needs 0.281 ns at ss (mean 0.252 ns, sigma 11.9 ps) and 0.234 ns at sf
   (mean 0.212 ns, sigma 9.8 ps). The control's pulse at the wordline in the pattern bench is
   0.989 ns at ss and 0.831 ns at sf.

Rows
   write_time_ss and write_time_sf take the slowest of 200 samples against at most 0.4 ns,
   and write_pulse takes the control's pulse at the wordline in the pattern bench (the
   shortest of the writes to word 0) against at least 0.6 ns at ss and sf. Together they hold
   the control's pulse at 1.5 times the write time or more. The margins that the sense
   delay cells leave are wide, so no delay cell of the write pulse changes.
