Benches that named the schematic's inner nets and devices
=========================================================

What was seen
   When the macro configuration took the extracted column (2026-12-25), two benches broke.
   The access bench stopped before its first step with ".ic syntax error" on
   v(xmacro.xcolumn0.xcell0.q) (signoff sim signoff/kouretainram.toml access --corner ss,
   extracted column). In the test run of signoff run signoff/kouretainram.toml the snm bench
   gave no figure in any of its 1,000 runs: "no such device or model name
   n.x1.xpu_q.nsg13_lv_pmos", so the three margin goals had nothing to judge.

Cause
   The extracted netlist is flat. Inner nets become xcell0_q, and devices are renumbered
   X0, X1 and so on. signoff renames probes that start at a block instanced in the deck,
   but not the .ic lines of the whole-macro decks, whose paths pass through the top level
   that the deck includes. The aged butterfly of the snm bench alters the delvto of one
   pull-up by its schematic name, which the extracted bitcell no longer has.

Fix
   scripts/gen_benches.py writes the extracted names (xcell0_q) into the .ic lines, so the
   whole-macro decks run only with the column extracted. signoff/kouretainram.toml gives
   the bitcell a netlist key, so the snm and write_margin benches simulate its schematic,
   while the column's cells stay extracted. The CI run on commit af1983b judged all three
   margin goals on the schematic bitcell (99.7, 274.6 and 127.7 mV). The margins on the
   drawn cell need a named extraction; that item is on signoff/pending (bitcell_benches).
