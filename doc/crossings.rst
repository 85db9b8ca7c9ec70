Corner crossings
================

Each signed-off corner in signoff/kouretainram.limits.toml ties a process to one supply and one
temperature. The ss corner runs at 1.08 V and -20 C with worst-case resistors and capacitors, and
the ff corner at 1.32 V and 100 C with best-case ones. The specification allows any supply from
1.08 to 1.32 V and any temperature from -20 to 100 C. Before the corners are taken as closed,
the shortest testbench of every block is therefore run once at the crossings below. These runs
are not part of CI.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - Resistors and capacitors
     - Supply
     - Temperature
   * - slow, cold
     - ss
     - wcs
     - 1.08 V
     - -20 C
   * - fast, hot, low supply
     - ff
     - bcs
     - 1.08 V
     - 100 C
   * - slow, best-case passives
     - ss
     - bcs
     - 1.08 V
     - -20 C
   * - fast, worst-case passives
     - ff
     - wcs
     - 1.32 V
     - 100 C

The slow, cold crossing has the ss corner's own conditions, which most rows of these testbenches
do not use (the access and snm rows are stated at 100 C).

.. list-table::
   :header-rows: 1

   * - Block
     - Testbench
   * - bitcell
     - snm, write_margin
   * - sense_amp
     - sa_offset
   * - precharge_write, column, control
     - column_rw
   * - row_decoder, power_header, sequencer, kouretainram
     - access

Running a crossing
------------------

Supply and temperature are set on the command line, for example::

   signoff sim signoff/kouretainram.toml access --corner ff --at vdd=1.08 --at temp=100 \
       -j 1 --out /tmp/crossings/access_ff_hot_low

The option ``--at`` sets vdd, temp and deck parameters only. With ``--at res=bcs`` signoff stops
with "the deck of bench write_margin never uses {res}, which this row or its corners set". The
two crossings with swapped passives are therefore run from a configuration kept outside the
repository, which includes the project's own and adds two corners:

.. code-block:: toml

   include = "signoff/kouretainram.toml"
   name = "kouretainram_crossings"

   [[corner]]
   name = "ss_bcs"
   process = "ss"
   vdd = 1.08
   temp = -20
   res = "bcs"
   cap = "bcs"

   [[corner]]
   name = "ff_wcs"
   process = "ff"
   vdd = 1.32
   temp = 100
   res = "wcs"
   cap = "wcs"

Such a run takes ``--corner ss_bcs`` or ``--corner ff_wcs`` with the same ``--at`` values. The
snm, write_margin and sa_offset benches are run once without mismatch (``--samples 0``), so their
figures are nominal and none of their mean or sigma rows is judged.

Results
-------

Every figure below comes from the schematic, from signoff sim runs of 2026-12-24 on commit
8a3adf6, one ngspice thread a run. Each run is named by its output folder. CPU time is that of the
whole signoff sim process, and the result is signoff's verdict on the rows that the bench feeds.

.. list-table::
   :header-rows: 1
   :widths: 14 10 14 40 16 6

   * - Block
     - Run
     - Crossing
     - Figures
     - Result
     - CPU
   * - bitcell
     - snm_ss_cold
     - slow, cold
     - snm_unaged_mv 252.66, snm_aged_mv 247.34, snm_hold_mv 204.98
     - nominal, no row judged
     - 1.6 s
   * - bitcell
     - snm_ff_hot_low
     - fast, hot, low supply
     - snm_unaged_mv 147.85, snm_aged_mv 143.71, snm_hold_mv 181.39
     - nominal, no row judged
     - 2.0 s
   * - bitcell
     - snm_ss_bcs
     - slow, best-case passives
     - snm_unaged_mv 252.66, snm_aged_mv 247.34, snm_hold_mv 204.98
     - nominal, no row judged
     - 2.1 s
   * - bitcell
     - snm_ff_wcs
     - fast, worst-case passives
     - snm_unaged_mv 148.08, snm_aged_mv 144.43, snm_hold_mv 181.39
     - nominal, no row judged
     - 2.5 s
   * - bitcell
     - write_margin_ss_cold
     - slow, cold
     - wm_mv 349.59
     - nominal, no row judged
     - 1.4 s
   * - bitcell
     - write_margin_ff_hot_low
     - fast, hot, low supply
     - wm_mv 488.64
     - nominal, no row judged
     - 1.3 s
   * - bitcell
     - write_margin_ss_bcs
     - slow, best-case passives
     - wm_mv 349.59
     - nominal, no row judged
     - 1.2 s
   * - bitcell
     - write_margin_ff_wcs
     - fast, worst-case passives
     - wm_mv 651.65
     - nominal, no row judged
     - 1.2 s
   * - sense_amp
     - sa_offset_ss_cold
     - slow, cold
     - offset_mv 1.46
     - nominal, search brackets
     - 7.6 s
   * - sense_amp
     - sa_offset_ff_hot_low
     - fast, hot, low supply
     - offset_mv -0.06
     - nominal, search brackets
     - 9.0 s
   * - sense_amp
     - sa_offset_ss_bcs
     - slow, best-case passives
     - offset_mv 1.46
     - nominal, search brackets
     - 8.0 s
   * - sense_amp
     - sa_offset_ff_wcs
     - fast, worst-case passives
     - offset_mv 0.06
     - nominal, search brackets
     - 8.1 s
   * - precharge_write, column, control
     - column_rw_ss_cold
     - slow, cold
     - errors 0, access_ns 2.091, split_mv 212.6, write_spare 0.658, precharge_ns 0.285
     - column_typ met
     - 250 s
   * - precharge_write, column, control
     - column_rw_ff_hot_low
     - fast, hot, low supply
     - errors 0, access_ns 1.425, split_mv 216.8, write_spare 0.728, precharge_ns 0.242
     - column_typ met
     - 222 s
   * - precharge_write, column, control
     - column_rw_ss_bcs
     - slow, best-case passives
     - errors 0, access_ns 2.091, split_mv 212.6, write_spare 0.658, precharge_ns 0.285
     - column_typ met
     - 276 s
   * - precharge_write, column, control
     - column_rw_ff_wcs
     - fast, worst-case passives
     - errors 0, access_ns 1.043, split_mv 281.3, write_spare 0.748, precharge_ns 0.195
     - column_typ met
     - 237 s
   * - row_decoder, power_header, sequencer, kouretainram
     - access_ss_cold
     - slow, cold
     - errors 0, access_ns 2.828, vddp_min_v 1.0162, split_mv 291.7
     - access and vddp_droop met
     - 487 s
   * - row_decoder, power_header, sequencer, kouretainram
     - access_ff_hot_low
     - fast, hot, low supply
     - errors 0, access_ns 1.853, vddp_min_v 0.9963, split_mv 206.1
     - access and vddp_droop met
     - 408 s
   * - row_decoder, power_header, sequencer, kouretainram
     - access_ss_bcs
     - slow, best-case passives
     - errors 0, access_ns 2.828, vddp_min_v 1.0162, split_mv 291.7
     - access and vddp_droop met
     - 445 s
   * - row_decoder, power_header, sequencer, kouretainram
     - access_ff_wcs
     - fast, worst-case passives
     - errors 0, access_ns 1.328, vddp_min_v 1.2111, split_mv 319.3
     - access and vddp_droop met, droop 8.25% of vdd
     - 422 s

No run stopped, and every row that signoff judged was met. The column_rw rows judge column_typ
(0 bits) and the access rows judge access (at most 4.0 ns) and vddp_droop (at least 0.9936 V),
with sense_split recorded.

The nominal bitcell figures stay above those of the worst signed-off conditions. The lowest aged
read SNM is 143.71 mV at ff, 1.08 V and 100 C, which is itself the ff snm row's condition, and the
lowest write margin is 349.59 mV at ss, 1.08 V and -20 C, against 347.62 mV at sf, 1.08 V and
-20 C (reference run reference_write_margin_sf, same date). The sense amplifier's nominal offset
stays under 1.5 mV, far inside the 8 mV sigma limit, but no offset sigma was measured at a
crossing.

Passive corners
---------------

No netlist holds a kit resistor or capacitor. The wire loads in netlist/wire_loads.spice are ideal
capacitors and the vddp decoupling is NMOS gate, so the res and cap sections of the model library
reach no device. The slow crossing with best-case passives gives the slow, cold figures to every
printed digit, and the snm and write_margin figures of the fast crossing with worst-case passives
equal those of the ff corner itself (reference run reference_ff_corner, same date). These two
crossings must be repeated once the column is extracted, if its parasitics follow the res and cap
corners.

vddp droop at the fast corner
-----------------------------

At ff, 1.32 V and 100 C, vddp falls to 1.2111 V during the reads, 108.9 mV or 8.25% below the
supply. The droop budget of 8% of vdd, which the vddp_droop row holds as 0.9936 V, is set for the
slow corner, where a drop costs access time. At the fast corner the same share costs none, but
the figure is recorded here because it is the largest share seen. As a share of the supply the
droop grows with temperature and speed. It is 5.9% at ss and -20 C, 6.8% at ss and 100 C (CI run of
2026-12-24 on commit 6ac8bd2), 7.75% at ff, 1.08 V and 100 C, and 8.25% at ff, 1.32 V and 100 C.

A copy of the access_ff_wcs deck with more nodes saved, run by ngspice outside signoff
(diag_droop_ff_wcs, same date, schematic), shows where the droop comes from. The vdd pin of the
macro stays within 1.5 mV of the source, so the whole drop lies across the soft and main headers
(xheader.xsoft1 to xsoft4 and xmain1 to xmain3). Each read edge dips vddp to between 1.211 and
1.220 V in two steps. It loses 31 mV as the clock edge raises pre_n, and then 72 mV within 0.5 ns
as wl_en and sae rise and the 16 sense amplifiers resolve and drive dout. vddp then recovers
through the headers into the 12 pF of decoupling with a time constant of 1.1 ns. The access time
(1.33 ns) and the split at sae (319 mV) show no effect on the read.

With two more decoupling devices of the same size in that copy (about 2.4 pF more on vddp), vddp
falls only to 1.2209 V, 7.6% below the supply, and access is 1.32 ns (diag_decap_ff_wcs, same
date, schematic). netlist/power_header.spice does not carry this change. More decoupling
lengthens the soft stage of the wake, so the wake row at ss (35.5 ns against 40 ns) must be run
again with it. A wider main header would also cut the droop, but it leaks more at ff, where
sleep_current already misses.
