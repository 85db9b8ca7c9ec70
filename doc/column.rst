Drawn column
============

One column of kouretainram (16 bitcells, precharge_write and sense_amp, as in
netlist/column.spice) is drawn by scripts/draw_column.tcl in Magic from the
kit's device generators (sg13g2::sg13_lv_nmos and sg13g2::sg13_lv_pmos), with
the sizes of the netlists. ``make column`` draws it into build/column/ (GDS and
.mag), extracts it with ``signoff extract`` (capacitance only), reruns
column_rw at every corner and sa_offset at tt on the extracted netlists, and
redraws the figure below. signoff/column.toml judges DRC, LVS and column_rw on
the layout.

.. figure:: column_layout.png

   The column as drawn by ``make column``, lying down: cell 15 on the left, the
   sense amplifier on the right (layout, not extracted).

Floorplan
---------

The column is 19.4 um wide and 179.0 um tall. From the bottom, the blocks are:

.. list-table::
   :header-rows: 1

   * - Instance
     - Cell
     - Height (um)
   * - xsense_amp
     - sense_amp
     - 52.6
   * - xprecharge_write
     - precharge_write
     - 14.1
   * - xcell0 to xcell15
     - bitcell
     - 7.0 each

Each block is a cell of its own in the GDS and is judged on its own too. Its
devices stand in rows. Above each row runs a channel of Metal2 tracks for the
gates, and below it a channel for sources, drains and taps, one track for each
net. Metal1 stubs run straight from each terminal to the track of its net.
Every pmos row has its own nwell and nwell tap, and every nmos row a substrate
tap. A net that reaches more than one channel gets a vertical Metal3 spine,
placed over one of its own terminals or, for a port, left of the devices.

bl, blb and the rails run on Metal3 spines right of the devices, at fixed
places that every block shares, so they join across the blocks:

.. list-table::
   :header-rows: 1

   * - Spine
     - Offset from the devices' right edge (um)
     - Length
   * - bl
     - 0.6
     - from the sense amplifier's isolation row to the top
   * - blb
     - 2.6
     - same as bl
   * - vss
     - 4.6
     - whole column
   * - vssa
     - 5.1
     - bitcells
   * - vdda
     - 5.6
     - bitcells
   * - vddp
     - 6.1
     - sense amplifier and precharge_write

In every channel the two halves of a differential pair (bl and blb, pull and
pullb, lose and loseb, sense and senseb, q and qb) take mirrored places, so
both halves have the same neighbours. The input pair and the latch pmos of the
sense amplifier, with their isolation devices and sense inverters, are mirrored
about the row centre, and a dummy of the same size (all terminals on vss or
vddp) stands beside each half.

Ports
-----

Every port is labelled in the column cell on a short piece of metal of its own.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - wl0 ... wl15
     - Metal2
     - left end of the cell's wordline track
   * - pre_n, wen
     - Metal2
     - left end of their track in precharge_write
   * - din
     - Metal3
     - foot of its spine in precharge_write
   * - sae, iso, q
     - Metal3
     - foot of their spines, left of the sense amplifier
   * - vss, vddp
     - Metal3
     - foot of their spines
   * - vdda, vssa
     - Metal3
     - foot of their spines in xcell0

Extracted wiring
----------------

The schematic for LVS is netlist/column.spice with layout/drawn_wires.spice,
whose wire_bitline is empty, because the drawn bitlines carry their own
capacitance. Wiring capacitance of the extracted column (signoff extract
signoff/column.toml column, 2026-12-24, on the layout that ``make column`` draws):

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring (fF)
   * - bl
     - 29.6
   * - blb
     - 25.3
   * - bl to blb
     - 5.7
   * - sae
     - 11.9
   * - xsense_amp sense, senseb
     - 7.7, 6.4
   * - xcell0 q, qb
     - 4.4, 3.8
   * - wl0
     - 0.6

The bitlines carry about five times the 6 fF that netlist/wire_loads.spice
estimates. Each bitline spine is 135.2 um long, where the estimate assumed
about 30 um, because a cell is 7.0 um tall instead of 1.6 um.

Results
-------

column_rw in signoff/column.toml is the column alone (bench/column_alone.sp): the
control block is not drawn, so kit buffers of the control's output strengths
drive pre_n, wen, the wordline enable, sae, din and iso with the edges that the
control gives at typical, the same edges at every corner. The wordline passes
through the row decoder's and2_1 gate, and the other fifteen columns' extracted
blocks load the row lines and wl0. At ss, sf and fs the control itself is slower
than these edges, so the split and the write pulse there are smaller than in the
macro; at ff they are larger. Figures from ``signoff sim signoff/column.toml
column_rw`` at each corner of signoff/column.limits.toml, 2026-12-25, on the
extracted column, repeated to the digit by the CI run on commit af1983b:

.. list-table::
   :header-rows: 1

   * - Corner
     - Errors
     - Access from the clock (ns)
     - Split at sae (mV)
     - Write spare
     - Precharge (ns)
   * - tt
     - 0
     - 1.73
     - 230
     - 0.39
     - 0.35
   * - ss
     - 0
     - 2.21
     - 58
     - -0.22
     - 0.46
   * - ff
     - 0
     - 1.51
     - 395
     - 0.56
     - 0.29
   * - sf
     - 0
     - 1.90
     - 118
     - 0.17
     - 0.34
   * - fs
     - 0
     - 1.95
     - 133
     - 0.24
     - 0.45

At ss the cell finishes flipping 0.12 ns after the typical write pulse ends
(write spare -0.22, the cell's node crossing half supply after the wordline
does), and the write still lands: the reads after it return the written value.
With the control in the bench, whose write pulse is longer at ss, the write
spare at ss was 0.30 (signoff run signoff/column.toml, 2026-12-24). The split in the macro, with the control at each corner, is in the README.

With vssa on a track of its own the drawn cell is 0.5 um taller (116.6 um2). In the CI run of
2026-12-26 on commit e07f89c the figures at tt, ff, sf and fs moved by a few percent (write spare
0.39, 0.55, 0.16 and 0.23), and at ss the write spare fell to -0.26 and the write of a zero flipped
back after the wordline fell, so the read after it returned a one (errors = 1, on
signoff/pending).

DRC (the kit's KLayout deck) and LVS pass for the column and for each of its
three blocks. The whole run of signoff/column.toml is in the README's results.

Before 2026-12-25 the column's bench held the control block on its schematic,
so signoff judged the row on the schematic only; the column-alone bench
replaced it. With the control and the shorter sense delay of then, the split was
92 mV at tt and 67 mV at ss (signoff run signoff/column.toml, 2026-12-24); the
sense delay has since been retuned for the drawn bitlines (design note "Sense
delay too short for the drawn bitlines").
