Stale cells in a second draw of the column
==========================================

Running scripts/draw_column.tcl a second time in the same folder gave contact
bar errors (CntB.a1, CntB.b, CntB.f, CntB.h1) and Metal1 and Metal3 spacing
errors in every block (KLayout deck, signoff run signoff/column.toml --only
drc), which the first run had not given. Magic's load reads a cell from disk when a .mag file of that
name exists in the working folder, so every block was drawn a second time over
the copy of the previous run. Contacts that overlapped their old copies with a
small offset were written as bars.

The script now deletes build/column before it starts, so every run draws into
empty cells.
