Sense delay against the bitline slope
=====================================

The first sense delay (dlygate4sd3 and dlygate4sd1 after the address settle point)
fired sae about 0.55 ns after the wordline at ss. By then the selected bitline had
fallen most of the way, so the split at sae was 953 mV at ss and 1100 mV at tt,
and access was 2.43 ns at ss (column_rw, schematic, ss and tt). Reads cost a full
bitline swing. The cell draws far more than the 20 uA the delay was first set for.

A single dlygate4sd1 gave 180 mV at ss while the bench drove a wordline with one
cell on it. With the other 15 cells of row 0 on the wordline it rose about 50 ps
later and the split fell to 36 mV at ss and 46 mV at ss and 100 C (column_rw,
schematic). Near sae the split grows by about 3 mV a ps at ss, so the delay is
sensitive to the wordline driver.

The sense delay is now a dlygate4sd1 and a buf_1 (about 0.27 ns at ss), and the
bench loads row 0 with all 16 cells. The split became 168 mV at ss and 152 mV at
sf, and access 2.09 ns at ss (column_rw, schematic, ss and sf).
