* kouretainram estimated wire loads
* Each subcircuit stands for the routing of one kind of net, from a first floorplan
* estimate of about 0.2 fF/um on Metal1 and Metal2. The level above a block instances
* them; a block that is drawn and extracted drops its own.

* bitline, 16 cells of 1.6 um pitch plus the periphery, about 30 um
.subckt wire_bitline n vss
cw n vss 6f
.ends

* wordline across 16 columns of 2.6 um pitch, about 42 um
.subckt wire_wordline n vss
cw n vss 8f
.ends

* control line across the 16 columns (pre_n, wen, sae, iso), about 50 um
.subckt wire_rowline n vss
cw n vss 10f
.ends

* short local net inside a column or between neighbouring blocks
.subckt wire_local n vss
cw n vss 2f
.ends

* pin route from the macro edge to its first gate or from its driver
.subckt wire_pin n vss
cw n vss 5f
.ends
