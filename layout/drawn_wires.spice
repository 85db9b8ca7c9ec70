* Wire loads of a drawn column. Its extracted netlist holds the bitlines' own
* capacitance, so the estimate is empty here and LVS sees no ideal element.
.subckt wire_bitline n vss
.ends
