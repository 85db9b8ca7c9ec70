Port labels of the drawn column
===============================

The first column passed LVS in its three blocks but not at the top: every port
of the column was reported without a label on a drawn shape (signoff run
signoff/column.toml --only lvs). There were two causes.

Magic keeps a label on the paint of its own cell. The column cell holds only
instances, so each port label was moved to space and left out of the GDS. Every
port now has a 0.22 um by 0.4 um piece of Metal3 in the column cell, drawn over
the block's spine, and the label sits on it.

getcell places the lower left corner of a cell's bounding box at the cursor,
not the cell's origin. The blocks start 0.4 um right of their origin, so the
labels, placed from block coordinates, missed their spines by that much. The
script now reads each block's bounding box and places the block so that its
origin lands where intended.
