Retention clamp level
=====================

The first clamp (w=2u l=0.13u) held vdda at 1.08 V in sleep at ff, 1.32 V and 100 C, and 256 provisional 6T cells drew 644 nA there (scratch bench hdr_sleep, schematic, one run). The clamp was far stronger than the cell leakage needs.

The clamp is now a weak diode (w=0.3u l=2u). vdda settles at 0.61 V at fs, 1.08 V and 100 C and at 0.79 V at ff. The provisional cells still draw 551 nA at ff, because their leakage hardly falls with vdda (1.8 nA a cell at 0.4 V, 2.4 nA at 0.8 V), so lowering the clamp further would cost retention margin and save little. Meeting 130 nA for the array needs a cell that leaks about 0.5 nA at ff and 100 C. This is open with the bitcell.

With the project bitcell in place of the provisional cell, the same run gives 0.61 V at fs and 0.81 V at ff, where the 256 cells draw 490 nA (scratch bench hdr_sleep, schematic, one run each).
