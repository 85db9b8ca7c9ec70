Input hold at the slow corner
=============================

At ss, 1.08 V and 100 C the access bench read back zeros and wrong words (errors = 24, access
bench, schematic). The address flops had taken the next cycle's address. The clock passes the
sequencer's clock hold gate, the clock gate and the control block's clock buffer, and reached the
flops about 0.55 ns after the clk pin, while the bench changes every input 0.5 ns after the edge.
The inputs are now delayed by a dlygate4sd3 cell in front of each flop, which moves the hold time
at the pin below zero at the cost of about 0.45 ns of setup time at ss.

Later the sd3 cells were changed to dlygate4sd1 cells to save power (note "Power at the typical
corner"). With them the access bench at ss, 1.08 V and 100 C read without error (errors = 0,
access 3.57 ns, signoff sim of the access bench on a copy of the tree with the column extracted,
2026-12-25), so the shorter delay still covers the 0.05 ns at that corner. The pattern bench at
every corner of the CI run checks the hold at the others (hold_errors).

Behind the sleeping sequencer (2026-12-26)
   With the sequencer split into a shell on vdd and a core on its own rail, clk_gated leaves
   the core's clock gate and passes the shell's nand2 and inverter, and the core's rail
   droops by up to 140 mV when its flops and clock gate switch. clk reached clk_gated 0.65 ns
   after the clk pin at ss and 100 C. The access bench read 32 bits wrong there (signoff sim
   on a copy of the working tree, extracted column): the first write after wake went to the
   next cycle's word, because the input flops took the next cycle's inputs. The input delay
   cells are dlygate4sd3 again, and the core's header went from 4/0.4 um to 8/0.3 um to cut
   the droop. The same bench then read without error, with access 3.87 ns.
