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

Fix (open)
   The macro configuration keeps the schematic column with the estimate, so access, the
   whole-macro split and sa_offset are not yet judged on the layout. A compact cell with its
   own shared rails, and bitline and sense routing that is mirrored rather than offset, come
   before the macro takes the drawn column. Until then the schematic figures of the macro are
   optimistic (design review row F8).
