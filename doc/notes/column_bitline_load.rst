Drawn bitlines five times the estimate
======================================

What was seen
   The extracted column's bitlines carry 29.6 fF (bl) and 25.3 fF (blb) of wiring, against
   the 6 fF of wire_bitline in netlist/wire_loads.spice (signoff extract signoff/column.toml
   column, 2026-12-24). In column_rw on the extracted column the split at sae is 92 mV at tt
   and 67 mV at ss, against 186 to 281 mV on the schematic column, and the extracted sense
   amplifier has a systematic offset of 14.4 mV at ss, against 1.5 mV on the schematic
   (signoff run and signoff sim on signoff/column.toml, 2026-12-24, extracted). column_rw
   still reads back with 0 errors at every corner.

Cause
   The estimate assumed a cell about 1.6 um tall and a bitline of about 30 um. The drawn cell
   is 15.5 um by 7.0 um, because every device row has its own Metal2 track channels, so each
   bitline spine is 135.2 um long. bl and blb run at different offsets from the devices and
   see different neighbours, so bl carries 4.3 fF more than blb, and sense carries 7.7 fF of
   wiring against 6.4 fF on senseb.
   The wordline and row-line estimates are low for the same reason: 16 columns of 19.4 um
   make a row about 310 um long, against the 42 um (wordline) and 50 um (control lines) that
   the estimates assume.

Fix
   The column was redrawn compactly: a hand-placed bitcell of 1.36 by 4.62 um, mirrored with
   its neighbours so that edge contacts are shared, and the periphery at the same pitch, with
   bl and blb on point-symmetric Metal2 rails 32.5 um long. The first compact draw gave
   12.39 fF (bl) and 12.47 fF (blb) of wiring, over the 12 fF that the column may carry,
   because each vssa rail ran 0.235 um from its bitline and coupled 5.3 fF into it. With the
   vssa rails narrowed to 0.21 um and moved to 0.31 um from the bitlines, the wiring is
   11.03 fF and 11.10 fF, and sense and senseb carry 6.43 and 6.56 fF (signoff run
   signoff/column.toml --only drc,lvs,pex, 2026-12-26, extracted). The macro takes this
   column's extracted netlist ("Drawn column", section "Extracted wiring").
