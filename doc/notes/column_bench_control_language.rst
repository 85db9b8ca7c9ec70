Control-language traps in the column benches
============================================

The first sa_offset bench kept the q sampled after each transient in a vector
and cleared the plots with destroy all, so every later comparison found no
vector and all runs failed (sa_offset, schematic, tt). Each result is now
copied into a set variable and the search returns to the const plot before the
next alter of the bitline sources.

The first column_rw bench counted errors with let and the operators > and <,
which the control language reads as output and input redirection, and used the
results of .meas lines, which are not vectors inside .control (column_rw,
schematic, tt). The comparisons now use gt and lt, every measure is a meas
command in .control, and the edge times come in with .csparam.
