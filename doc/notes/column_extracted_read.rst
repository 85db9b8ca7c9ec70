First extracted column read back a one
======================================

The first drawn column passed DRC and LVS but failed column_rw at tt on its
extracted netlist: the read after the second write of 0 returned 1 (errors = 1,
signoff sim signoff/column.toml column_rw --corner tt). The bitline split at sae
was 14 mV and 25 mV, against 390 mV for the same bench on the schematic column
with empty bitline loads. Three causes were found and removed in turn.

Bitline coupling. bl and blb ran as neighbouring Metal3 spines at 0.5 um pitch
over the whole 179 um column, and their Metal2 tracks were neighbours in every
channel, which gave 38 fF from bl to blb. The spines are now 2 um apart and
start at the sense amplifier's isolation row instead of its foot, and the
bitline tracks take the outer places of each channel. bl to blb fell to 5.7 fF,
and bl and blb carry 29.6 fF and 25.3 fF of wiring in all.

Wordline track. The wordline of a cell ran on a Metal2 track from a Metal3
spine at the left edge across the whole cell, and every cell of row 0 in the
bench carries it, so wl0 rose 0.958 ns after the clock against 0.880 ns on the
schematic, only 84 ps before sae. The split stayed at 23 mV and 7 mV. A port
that reaches a single channel is now labelled on its own track, and wl0 carries
0.6 fF of wiring. tt then passed, but ss and sf still read 1 for 0 with a 53 mV
split.

Sense amplifier symmetry. sa_offset on the extracted sense amplifier did not
bracket at tt (the output stayed at 1 at -60 mV) and gave -47 mV at ss, against
-0.06 mV and 1.5 mV on the schematic. The sae track lay next to the sense track
in the channel above the isolation row, so sae coupled 1.9 fF into sense and
0.45 fF into senseb, and the rising sae lifted sense alone. The two halves of
every differential pair (bl, pull, lose, sense and q) now take mirrored places
in each channel with any other signal in the middle, and the set and reset
devices are mirrored like the latch. The extracted offset is now -5.4 mV at tt
and 14.4 mV at ss, and column_rw has no error at any corner.
