Drawn column
============

One column of kouretainram (16 bitcells, precharge_write and sense_amp, as in
netlist/column.spice) is drawn by scripts/draw_column.tcl in Magic from the
kit's device generators (sg13g2::sg13_lv_nmos and sg13g2::sg13_lv_pmos), with
the sizes of the netlists. ``make column`` draws it into build/column/ (GDS and
.mag), extracts it with ``signoff extract`` (capacitance only), reruns
column_rw at every corner and sa_offset at tt on the extracted netlists, and
redraws the figures below. signoff/column.toml judges DRC, LVS and column_rw on
the layout.

.. figure:: column_layout.png

   The column as drawn by ``make column``: tap slices and cells 0 to 15 on the
   left, then precharge_write and sense_amp (layout, not extracted).

.. figure:: bitcell_layout.png

   One bitcell, bl at the bottom and blb at the top (layout, not extracted).

Floorplan
---------

The column lies along x, 58.15 um long and 4.62 um high. The height is the
column pitch, and every block has it. bl and blb run along the column on
Metal2, and the wordlines and control lines cross it on Metal3, as they would
cross all sixteen columns of the macro.

.. list-table::
   :header-rows: 1

   * - Block
     - Cell
     - From x (um)
     - Length (um)
   * - tap slice, cells 0 to 7, tap slice, cells 8 to 15, tap slice
     - column_tap, bitcell
     - 0
     - 25.84
   * - xprecharge_write
     - precharge_write
     - 26.54
     - 4.80
   * - xsense_amp
     - sense_amp
     - 31.34
     - 26.81

The 0.7 um gap after the last tap slice keeps the array's nwell, on vdda, and
its vssa rails clear of the periphery's nwell and vss rails.

Bitcell
-------

The bitcell is 1.36 by 4.62 um (6.28 um2). From the bottom it holds the q
half's nmos row (vssa contact, pull-down, q, access device, bl contact), the
q half's pull-up, the qb half's pull-up and the qb half's nmos row. The qb half
is the q half turned by 180 degrees about the cell centre. The pull-down and the
access device of a half share one diffusion, narrowed at q to the access
device's width. The gate of each inverter runs straight from its pull-down to
its pull-up and on into the gap between the two pmos rows, where a poly contact
joins it to the other half's storage node on Metal1.

Each cell is mirrored from its neighbour, so the contacts on its two edges
(bl, vssa and vdda on one side, blb, vssa and vdda on the other) are shared by
two cells. A tap slice of the same size stands before cell 0, after cell 7 and
after cell 15: a substrate tap under each nmos row, tied to a vss line on
Metal3, and a well tap between the pmos rows, tied to both vdda rails. The
slice also joins the two vssa rails on Metal3. A Metal4 strap over the vss rail
row joins the slices' vss lines to the periphery's vss rail.

The bitcell has no taps of its own, so the kit's latch-up rules hold for it
only inside the column. It is judged there: signoff/column.toml lists it with
no layout, and its DRC and LVS are those of the column.

Rails and lines
---------------

.. list-table::
   :header-rows: 1

   * - Net
     - Layer
     - Centre y (um)
     - Width (um)
     - Extent
   * - bl
     - Metal2
     - 0.70
     - 0.21
     - cells to the sense amplifier's isolation devices
   * - blb
     - Metal2
     - 3.92
     - 0.21
     - same as bl
   * - vssa
     - Metal2
     - 1.22 and 3.40
     - 0.21
     - cells and tap slices
   * - vdda
     - Metal2
     - 1.72 and 2.90
     - 0.30
     - cells and tap slices
   * - vss
     - Metal2
     - 1.19 and 3.43
     - 0.30
     - precharge_write and sense_amp
   * - vddp
     - Metal2
     - 2.31
     - 0.30
     - precharge_write and sense_amp
   * - wl0 to wl15
     - Metal3
     - across the column at each cell's centre
     - 0.21
     -
   * - vss (tap slices)
     - Metal3
     - across the column at each slice's centre
     - 0.21
     -
   * - pre_n, din, wen, sae, iso, q
     - Metal3
     - across the column in their blocks
     - 0.21
     -

bl and blb are symmetric: in the cell each has the same neighbours (a vssa rail
on one side, the wordline pads on the other), and in precharge_write and
sense_amp the bl half is the blb half mirrored about the centre line. The sense
amplifier's input pair and latch pmos are mirrored the same way, with a dummy
of the same size beside each half (all terminals on vss or vddp).

Ports
-----

Every port is labelled in the column cell on a short piece of its own metal,
over the line or rail of the table above: wl0 to wl15 on their Metal3 lines at
y 2.31, pre_n, wen, din, sae, iso and q on their Metal3 lines, vddp on the
precharge block's vddp rail, vdda and vssa on the first slice's rails, and vss
on the first slice's Metal3 line.

Extracted wiring
----------------

The schematic for LVS is netlist/column.spice with layout/drawn_wires.spice,
whose wire_bitline is empty, because the drawn bitlines carry their own
capacitance. Wiring capacitance of the extracted column, summed per net from
the netlist of ``signoff run signoff/column.toml --only drc,lvs,pex`` on the
working tree of 2026-12-26, whose layout is that of commit 49e6d47:

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring (fF)
   * - bl
     - 11.03
   * - blb
     - 11.10
   * - sae
     - 4.88
   * - xsense_amp sense, senseb
     - 6.43, 6.56
   * - xcell0 q, qb
     - 0.81, 0.80
   * - wl0
     - 1.51

Of each bitline's 11 fF, about 4 fF couples to the neighbouring vssa rail,
2.8 fF to the substrate and the vss lines, 2.1 fF to the sixteen wordlines and
1.1 fF to the storage nodes under it.

Results
-------

column_rw in signoff/column.toml is the column alone (bench/column_alone.sp): the
control block is not drawn, so kit buffers of the control's output strengths
drive pre_n, wen, the wordline enable, sae, din and iso with the edges that the
control gives at typical, the same edges at every corner. The wordline passes
through the row decoder's and2_1 gate, and the other fifteen columns' extracted
periphery and schematic bitcells load the row lines and wl0. At ss, sf and fs
the control itself is slower than these edges, so the split and the write pulse
there are smaller than in the macro; at ff they are larger. Figures from
``signoff sim signoff/column.toml column_rw`` at each corner of
signoff/column.limits.toml on the extracted column, 2026-12-26, repeated to the
digit by the clean-clone CI run of commit 49e6d47:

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
     - 1.49
     - 489
     - 0.63
     - 0.25
   * - ss
     - 0
     - 1.79
     - 176
     - 0.42
     - 0.33
   * - ff
     - 0
     - 1.35
     - 737
     - 0.73
     - 0.22
   * - sf
     - 0
     - 1.60
     - 257
     - 0.52
     - 0.25
   * - fs
     - 0
     - 1.63
     - 321
     - 0.54
     - 0.33

The write spare is the part of the wordline pulse left after the written cell's
node crosses half supply. On the first drawn column it was -0.26 at ss, where
the write of a zero flipped back after the wordline fell; its storage nodes
carried 4.4 and 3.8 fF of wiring, against 0.8 fF now, and the write lands with
0.42 of the pulse to spare.

DRC (the kit's KLayout deck) and LVS pass for the column and for precharge_write
and sense_amp, and signoff/column.toml ends SIGNOFF PASS in that CI run, with
the planted layout fault caught by LVS.

The extracted sense amplifier has a systematic offset: 200 mismatch samples of
sa_offset at tt gave a mean of 12.06 mV and a sigma of 5.91 mV (signoff sim of
sa_offset in the macro configuration, 2026-12-26, this layout). Most of it is
sae coupling 0.117 fF more into senseb than into sense, through the Metal1
branch to the set and reset gates, which runs beside senseb's longer wire. A
vss shield there brought the mean to about 10 mV in the first 33 samples of an
unfinished sa_offset run (signoff sim at tt on a copy of the tree with the
shield, extracted), and was taken back with the stops of the
whole-macro runs (design note "Whole-macro runs stopped with 'timestep too
small'", section "Redrawn column").
