Clock gate toggling in sleep
============================

With the kit clock gate (sg13g2_lgcp_1) driven straight from clk, the sequencer drew 2.38 uA from vdd in sleep at ff, 1.32 V and 100 C, with clk running at 150 MHz (scratch bench seq_tran, schematic, one run). The gate output stayed low, but the cell's own clock inverters and latch clock nodes toggle with clk, about 15 fF at 150 MHz.

The fix stops clk ahead of the clock gate. A nand2 with clk on the transistor at the ground end of its stack passes clk only while a hold latch is clear. The hold latch is a pair of cross-coupled nor2 cells, set and cleared through nor3 cells that act only while clk is low, so every clk_held pulse is whole and no inner node toggles in sleep. After the fix the same run drew 408 nA, of which 311 nA is leakage with clk stopped (scratch bench seq_leak, ff, schematic).
