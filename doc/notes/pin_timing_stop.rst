Pin timing run stopped at ss and -20 C
======================================

The pin timing bench (bench/pin_timing.sp, control and sequencer schematics with the kit cells)
stops at ss, 1.08 V and -20 C with "Timestep too small; time = 1.38073e-06, timestep =
3.125e-22: trouble with node vdd", after 321,046 transient iterations for 30,197 timepoints
(10.6 a timepoint). It stopped at the same time in two runs of the deck, before and after its
reset sweep was widened (signoff sim of pin_timing at ss and ff, each at -20 and 100 C, on copies
of the tree, 2026-12-25 and 2026-12-26). The other three conditions ran to their ends.

The stop is 0.67 ns after clk edge 207, in the sleep test whose request rises 0.1 ns after edge
204. The request is taken at edge 205, so edge 207 is the step from Isolate to Asleep, with sleep
already low again. That is the same event as the stop of the whole-macro sleep run at sf and
-20 C (design note "Whole-macro runs stopped with 'timestep too small'", section "Sleep run at
sf: the stop at header turn-off"), which came 2.15 ns after the edge that turns the main header
off, and the iterations a timepoint are as high as in the cold whole-macro runs that stopped.
This bench holds only the control block, the sequencer and the bench's kit buffers, with no
array and no header, so the stop needs neither. The iterate that first diverges was not printed for this run.

The groups of the bench that were sampled before the stop (address, data, ce and we) keep their
figures from this run. The sleep and rst_n tests come after it, so scripts/pin_table.py leaves
them out of the ss, -20 C run and says so in doc/pin_timing.csv. Their setup and hold times in the
datasheet are the worst of the other three conditions. This bench is the cheapest one that shows
the stop, about 30 CPU minutes, and is the vehicle for its diagnosis.

Two faults of the bench itself came up on the way. In its first run (tt, working tree,
2026-12-25) ce and we printed a setup of 99 ns, the bench's mark for a group whose earliest test
was never taken. The data written in the edge ahead of the ce and we tests was the word that the
first test expected to stay, so that test could never pass. The generator now writes the other
word in that edge, and ce and we read 0.05 ns of setup in the next run at tt (working tree, 2026-12-26). In the first run at ss and -20 C,
rst_n printed 99 ns as well. That figure was a stale measure after the stop, not a slow recovery,
but it was read as one at first, and the rst_n sweep was widened to start at -2.0 ns. The wider
sweep does no harm and stays. scripts/pin_table.py now leaves out every group sampled after a
stop.
