Bitcell fails the latch-up rules on its own
===========================================

What failed
   With its taps moved into tap slices, the drawn bitcell alone fails the kit's LU.a and LU.b
   rules (distance from any p+ or n+ diffusion to a well or substrate tie), and LVS of the
   cell alone finds no label for vss, its substrate (signoff run of a scratch configuration
   listing the bitcell, 2026-12-26, layout).

Cause
   A tapless cell has no tie within 20 um by itself. signoff judges a tapless cell only as a
   row cell between tap cells, which needs a LEF with rails and a tap cell that holds a
   device for its own LVS. The tap slice holds only taps and rails, so its LVS fails with
   "the schematic holds no device".

Fix
   The bitcell is judged inside the column, where the tap slices stand after every eight
   cells: the column's DRC and LVS cover all 16 cells. signoff/column.toml lists the
   column, precharge_write and sense_amp, and the column's LVS schematic includes
   netlist/bitcell.spice. No device was added to the tap slice to make it a checked cell.
