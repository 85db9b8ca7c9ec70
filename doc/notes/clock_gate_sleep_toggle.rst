Clock gate toggling in sleep
============================

With the kit clock gate (sg13g2_lgcp_1) driven straight from clk, the sequencer drew 2.38 uA from vdd in sleep at ff, 1.32 V and 100 C, with clk running at 150 MHz (scratch bench seq_tran, schematic, one run). The gate output stayed low, but the cell's own clock inverters and latch clock nodes toggle with clk.

The fix stops clk ahead of the clock gate. A nand2 with clk on the transistor at the ground end of its stack passes clk only while a hold latch is clear. The hold latch is a pair of cross-coupled nor cells, set and cleared through nor cells that act only while clk is low, so every clk_held pulse is whole and no inner node toggles in sleep. After the fix the same run drew 435 nA, of which 300 nA is leakage with clk stopped (scratch bench seq_leak, ff, schematic).

A first version of the fix set the hold latch straight from reset. An asynchronous reset in the high phase then cut that clk_gated pulse to 0.59 ns (seq_tran, tt). Reset now sets the latch through a nor2 with clk, so only in the low phase, and every pulse in the same run is 3.29 ns wide.
