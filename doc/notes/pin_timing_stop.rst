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
