Sequencer leakage at the fast corner
====================================

The generated sequencer leaks 300 nA at ff, 1.32 V and 100 C with clk stopped in the sleep state (scratch bench seq_leak, schematic, one run), against 50 nA for all always-on logic. Single kit cells measured at the same corner leak 34 nA (sg13g2_dfrbpq_1), 27 nA (sg13g2_lgcp_1), 7 to 10 nA (nor3, buf, inverter with its input high) and 2 nA (nand2, inverter with its input low). The three flip-flops and the clock gate alone take 129 nA.

The cause is the kit's minimum-length cells at the hot fast corner, so it is not fixed in the sequencer. The budget must be re-split, or the always-on logic redesigned. Long-channel custom gates are no answer for the NMOS: the kit's sg13_lv NMOS leaks more per um at longer lengths at this corner (design note "Sleep current at the fast corner"). This is open.
