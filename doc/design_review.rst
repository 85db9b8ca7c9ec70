Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked
concrete cases through it and reported only faults that they could show. A second reading of
the plan added three cases (R1 to R3). The table keeps each case that held, the fix that the
design carries, and the run that covers it. Where no run covers a case yet, the open item is
named in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A write issued at the edge that samples sleep high loses its wordline when iso rises at
       the same edge, so the word keeps old or mixed data through sleep.
     - serious
     - ready falls at the sleep edge and the accepted operation completes. iso rises one edge
       later and the headers turn off one edge after that.
     - sleep bench, written case (its last write is issued at the sleep edge and read after wake)
   * - 2
     - At ss and sf, cold, leakage moves vddp and vdda by under 1 mV in 1 us, so retention at the
       clamp level and wake from a collapsed vddp are never simulated.
     - serious
     - The sleep bench starts from the settled sleep state (DC operating point with the headers
       off and the cells set by nodeset).
     - sleep bench, settled case, at every corner
   * - 3
     - 1 us after the headers turn off at ff, vddp has fallen only about 0.1 V, so the headers leak
       a tenth of their settled current and sleep current reads low.
     - serious
     - sleep_na is taken in the settled case, and the drift of vddp and vdda over its window is
       printed.
     - sleep_current row
   * - 4
     - With clk running in sleep, every flip-flop clocks and sleep current is about 20 uA.
     - serious
     - The clock is gated at the pin. The kit's latch clock gate itself drew 2.4 uA at ff with clk
       running, so clk is stopped ahead of it by a nand2 held by a latch that changes only while
       clk is low.
     - sleep bench runs clk through sleep; sleep_current row
   * - 5
     - Kit AND cells for dout isolation and five sequencer flip-flops leak 100 to 240 nA at ff,
       100 C.
     - serious
     - One NMOS clamp a dout bit gated by iso, and three sequencer flip-flops.
     - sleep_current row
   * - 6
     - A header narrow enough for the sleep budget droops vddp past 5% at ss at each clock edge.
     - serious
     - MOS decoupling on vddp, header size chosen from the ff leakage, a two-cycle soft stage.
     - pattern at ss, sleep_current at ff, wake at ss
   * - 7
     - With sae low in writes the SR latch follows the written bitline, so dout changes on writes
       and an access bench can time the write.
     - serious
     - sae fires only in reads and the SR latch is set and reset only through sae and cleared by
       iso. wake_ns and access_ns are timed on bits that must change.
     - pattern bench counts dout bits that move during the write after each read (hold_errors);
       access bench reads D and its inverse in turn
   * - 8
     - The lowest clamp level (fs, 1.08 V, 100 C) was run at no corner.
     - moderate
     - The fs corner is 1.08 V and 100 C. vdda_sleep_v is printed.
     - retention row at fs
   * - 9
     - No row ran a dynamic write at sf and -20 C.
     - moderate
     - The sf corner is 1.08 V and -20 C.
     - pattern row at sf
   * - 10
     - The model was compared with an extracted column at ss only.
     - moderate
     - The model bench fits the model at the run's corner from block simulations with the
       extracted column and compares it with the whole macro on the extracted column in the
       same run, at tt as the specification names.
     - model_access row (model bench at tt)
   * - 11
     - With the wordline held through the SR latch, reads swing the bitlines fully and the clock
       energy was underestimated.
     - moderate
     - The wordline falls just after sae (from the sense delay tap ahead of the sae driver,
       see F4). The energy budget uses the kit's Liberty energies.
     - power row
   * - 12
     - The CPU budget summed to about 168 minutes.
     - moderate
     - A tighter budget for each run, and planted faults aimed at single-corner rows.
     - CPU time of one pattern run at tt and ss, in the README
   * - 13
     - The kit flip-flop's clock to output at the slow corner exceeds its 0.35 ns line.
     - moderate
     - The line is 0.5 ns and access is budgeted at 2.25 ns.
     - access row
   * - R1
     - At wake the first gated edge could be made by sleep itself while clk is high, a runt that
       can also sample sleep as it changes.
     - serious
     - The clock hold latch and the clock gate both change only while clk is low, so sleep
       falling while clk is high makes no edge, and the first gated edge is the next rising edge
       of clk. The sleep step advances on any gated edge without sampling sleep.
     - sleep bench, both cases; sequencer bench (wake with sleep falling in the low phase, and
       sleep rising in the low phase while asleep)
   * - R2
     - Retention at the clamp level is judged only on matched, unaged cells, and no row holds
       vdda_sleep_v.
     - serious
     - A hold butterfly of an aged, mismatched cell at 0.5 V, wordline and bitlines at ground,
       with mean minus 4 sigma above zero at every corner, and vdda_sleep_v held at 0.5 V or more.
     - snm bench (snm_hold rows and the goal snm_hold_m4s_mv); vdda_sleep_floor row
   * - R3
     - Input hold time is unstated and every bench holds inputs for 0.5 ns.
     - moderate
     - The case held: at ss and 100 C the clock reached the input flops 0.55 ns after the pin and
       the flops took the next address. Every input now passes a delay cell ahead of its flop.
       Setup and hold times for every input go in the datasheet's pin table, and the benches are
       to launch inputs at the stated hold time.
     - access bench at ss and 100 C; the pin timing bench (make pins, outside CI), whose setup
       and hold times at ss and ff, each at -20 and 100 C, are the datasheet's pin table. The
       benches launch every input 0.5 ns after the edge, at or after the longest hold time
       that the table gives.

Findings from the first whole-macro runs
----------------------------------------

The first landing was run again outside CI, one bench at one corner, with every node named
below saved (ngspice, schematic). Each finding keeps its row here.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The pattern bench stops at ss (288.971 ns) and tt (428.114 ns), and the sleep bench at ss
       and tt, with "timestep too small". At the stop the 16 sense latches start to regenerate
       with sae at 0.7 V. One Newton iterate puts the sense nodes near -141 V and +87 V, and
       the kit's compiled PSP returns NaN for it, after which no step size recovers.
     - serious (no figure at tt and ss)
     - With the shorter read wordline (F4) the tt pattern run goes through at 4.79 iterations a timepoint (CI run of 2026-12-24 on commit 6ac8bd2, schematic). The ss pattern run still stops (195.647 ns, as sae fires). Rows that need
       a run that stops stay pending with a reason that starts with "tool:", and the same
       deck with rshunt = 1e9 stands in. See the note "Whole-macro runs stopped with
       'timestep too small'".
     - pattern_typ and power at tt; the sleep rows at every corner; pattern at ss (pending,
       with the stand-in figures). Since the gated data clock, the sleep run at sf stops at
       the main header's turn-off (542.153 ns, CI run of 2026-12-25 on commit 85fb30d): the
       update blows up first at the sequencer's clock-gate output and at the inner node of
       a keeper stack in that kit cell, so retention, vdda_sleep_floor and sleep_settled
       are pending at sf with a reason that starts with "tool:" (section "Sleep run at sf:
       the stop at header turn-off" of that note)
   * - F2
     - The ss pattern run takes 10.7 Newton iterations a timepoint (5.1 at ss and 100 C).
       The extra iterations fall in the reads at -20 C, where channel charge drives the inner
       nodes of NMOS stacks down to -0.49 V and the compiled model has no junction limiting.
     - moderate
     - None in the circuit yet. Every whole-macro log prints ngspice's rusage, and the
       README gives iterations a timepoint and CPU time for each run.
     - README run times
   * - F3
     - In the access bench at ss and 100 C, vddp falls from 1.08 V to 1.003 V (7%) during reads.
     - serious
     - The plan's droop budget is 8% (review case 6), not 5%. With the shorter read wordline (F4) the lowest vddp is 1.0068 V (6.8%) in the access bench at ss and 100 C (CI run of 2026-12-24 on commit 6ac8bd2, schematic). The drop is
       set by the sense amplifiers and dout drivers firing together and by about 2% of header
       resistance at the start of each cycle. 50% and 100% more decoupling gave 1.0165 V and
       1.0223 V in the same bench (scratch copies of the access deck, schematic, one run each), so 5% would also need a wider
       main header, which adds sleep current. Neither is taken, and the access bench prints
       vddp's lowest level.
     - vddp_droop row (at least 0.9936 V, ss, 100 C)
   * - F4
     - The read wordline stays high about 0.75 ns after sae, so the read bitline of every column
       falls to ground in every read.
     - moderate
     - Reads end the wordline from the sense delay tap ahead of the sae gate and driver
       (control, xstop), so the wordline falls 0.1 to 0.2 ns after sae. The tap one gate
       earlier dropped the wordline ahead of sae and cut the split to 50 mV in column_rw at ss (scratch copy of the deck, schematic),
       so it was not kept.
     - column_rw at every corner; access bench prints the bitline split at sae (sense_split
       row and the goal split_over_offset)
   * - F5
     - Sleep current is 1050 nA at ff, 1.32 V and 100 C, against at most 300 nA, with vdda at
       0.82 V.
     - serious
     - Open. The breakdown and the next design steps are in the pending list.
     - sleep_current row (pending)
   * - F6
     - The settled sleep window still drifts at tt and sf (78 and 64 mV/us).
     - moderate
     - Fixed at tt, ss, ff and fs. The settled case holds only the low node of each cell in
       the operating point, so vdda starts at its settled level; the stops at ss and sf seen
       with this start were on the schematic column, and on the extracted column the settled
       case runs through. The case settles in 40 cycles instead of 150. See the note "Settled
       sleep window still drifting". At sf the settled case read back with a drift of 0 mV/us
       in the CI run of 2026-12-25 on commit 85fb30d, but the run stopped later, at the
       written case's header turn-off (F1), so its figures are void and the row is pending
       there with a reason that starts with "tool:".
     - sleep_settled row at every corner (sleep bench, extracted column); pending at sf
   * - F7
     - At ss and -20 C the node between the two off PMOS of the sequencer's nor3 (x7, soft_n)
       sits at 1.256 V, 0.18 V above vdd, with no DC path.
     - minor
     - None. It is the inner node of an off pull-up stack in a kit cell, pushed up by gate
       coupling. Its junction to the n-well is forward-biased by 0.18 V, which at -20 C passes
       no current that matters, and the next rising input recharges it. The same run shows 315
       nodes more than 50 mV above vdd and 159 below -0.2 V. The furthest out, read one by one,
       are inner nodes of series stacks in kit cells and in the project's own gates. It
       matters only to the solver (F2).
     - ss pattern run with every node saved, read back (see F1)
   * - F8
     - The drawn column's bitlines carry 29.6 and 25.3 fF of wiring, about five times the 6 fF
       that the schematic's wire loads estimate, because a drawn cell is 7.0 um tall instead of
       1.6 um. With the sense delay tuned on the schematic, the split at sae on the extracted
       column fell to 67 mV at ss, and the extracted sense amplifier has a systematic offset of
       14.4 mV at ss.
     - serious (the schematic figures of the macro were optimistic)
     - In part. The macro configuration now simulates the extracted column, and the sense delay
       has a second delay cell, which gives a split of 204 mV at ss (design note "Sense delay too
       short for the drawn bitlines"). The heavier bitlines raise the read and write energy, so
       power at tt misses its limit; a more compact cell with shorter bitlines is the fix that
       remains (signoff/pending).
     - the macro's pattern, access and sleep rows on the extracted column; column_rw in
       signoff/column.toml at every corner (0 errors)


Review of the second sleep design
---------------------------------

After the first whole-macro runs missed the sleep row, the plan's second sleep design was read by
a reviewer who had no part in it. Rows S1 to S4 are that review's findings. Rows G1 to G4 are
findings on the landings since the first review, from the landed netlists, benches, notes and
pending list, the CI run that the README reported then, reruns of the access and sleep decks
outside CI, and single-device runs at ff.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - In settled sleep at ff the collapsed periphery holds the bitlines near 0 V through the
       precharge and isolation devices. The high node's access device leaks into its bitline
       and the low node's drains vssa, so a cell at vssa = 0.3 V draws 1.32 nA instead of
       0.65 nA.
     - serious
     - The last stages of pre_n and sae are NAND gates on vdd in the control block, forced
       high while vddp is off, so the precharge and isolation devices are off and the
       bitlines float. They follow soft_n, not iso, because iso stays high for two cycles of
       wake with vddp up, and a sae held high then fires the sense latches into their
       output latches. Each write pull-down keeps its two series devices, both gated from the
       collapsed periphery. The bitlines then float below vssa (0.11 V at ff with vssa at
       0.52 V in the settled case).
     - sleep_current row; bitline_sleep_v printed by the settled case
   * - S2
     - On any wake, a shell that forces the core's outputs only while dormant lets soft_n,
       main_n and iso arrive near 0 V from the unpowered core once sleep falls, so every
       header turns on at once and a wordline can fire with the periphery unknown.
     - serious
     - The shell forces soft_n, main_n and iso high and ready and clk_gated low while
       dormant and while the core's reset is held. It releases the reset in the first low
       phase of clk after the core's header turns on, when vdds is up. The core's reset state
       gives the forced levels, so the release makes no glitch.
     - sequencer bench (the core's state is unknown until 2 ns after its header turns on, and
       the planted fault shell_releases_reset_early is caught); sleep bench, both wakes
   * - S3
     - At ff a shell of eight kit cells, the iso driver and the footer driver take 55 to
       90 nA against the first 50 nA line.
     - moderate
     - Shell gates are chosen in the state that leaks least when forced, inputs tied so that
       every off path has two devices in series, and the shell's iso gate drives iso itself
       in place of a buffer. The split by branch at ff is in the design note "Sleep current,
       second design".
     - sleep_current row; the split in that note
   * - S4
     - A netlist built from the plan, with vssa only at the bitcell, leaves each column's
       vssa floating or ties it to vss.
     - moderate
     - vssa is a port of the bitcell, the column, the power header and a net of the top level,
       and the drawn column carries it on its own spine. The footer's gate is made in the
       power header from main_n on vdd.
     - the column's LVS in signoff/column.toml; pattern rows at every corner; vssa_bounce row
   * - G1
     - Sleep current was 1,134 nA at ff against at most 300 nA.
     - serious
     - The second sleep design: raised array ground with a footer and a two-diode clamp,
       floating bitlines, a sleeping sequencer core (rows S1 to S4).
     - sleep_current row (sleep bench at ff, settled case, clk running)
   * - G2
     - The row sleep_settled stood on a 'tool:' reason that no longer held: on the extracted
       column the settled case that holds only each cell's low node runs through at ss and sf.
     - moderate
     - The settled case starts from the DC sleep state with each cell's low node tied to vssa
       by 1 uS for the operating point only, and settles in 40 cycles. Both the header
       turn-off stop of the written case (design note "Whole-macro runs stopped with 'timestep
       too small'") and the settled start are taken at every corner.
     - sleep_settled row at every corner
   * - G3
     - Wake was 36.1 ns against 40 ns at ss and -20 C, under one cycle of margin, so a
       sequencer that loses a cycle misses the row.
     - moderate
     - The core's reset is released in the low phase of the cycle in which sleep falls, so
       the first gated edge is the next rising edge, as before. The release now waits for
       the core's rail in any phase, and a fall just too late for an edge starts the wake
       at the edge after (rows D2 and T3).
     - wake row at ss; sequencer bench counts the edges from sleep falling to ready
   * - G4
     - CI took 72 minutes on eight cores and about 425 CPU minutes, so it would not finish
       on two cores.
     - serious
     - The written case's clk stops low from eight edges after the sleep edge to eight edges
       before sleep falls, which also covers a clock that stops in sleep; the settled case
       keeps clk running for sleep_na. The sequencer's core is unpowered in sleep.
     - README run times; ci_time on signoff/pending with its figures

Review of the drawn column
--------------------------

Rows C1 to C3 are findings on the first drawn column, read from the GDS that ``make
column_layout`` drew at commit 3f4ae23 (cell sizes measured with KLayout), from the
column's extraction notes and from the pending list.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The six devices of a cell stood in one row, each on its own diffusion, and every net
       had a Metal2 track of its own in a channel, joined across channels by Metal3 spines.
       That is a per-net channel router, and the cell was 15.5 by 7.0 um, seven times the
       area of its devices.
     - serious
     - The bitcell is placed by hand from the kit's generators: two nmos rows and two pmos
       rows, the q half turned about the cell centre to give the qb half, each cell
       mirrored from its neighbour so the bitline, vssa and vdda contacts on its edges are
       shared, and tap slices after every eight cells. The cell is 1.36 by 4.62 um
       (6.28 um2).
     - the column's DRC and LVS in signoff/column.toml; cell size in "Drawn column", section "Bitcell"
   * - C2
     - Each bitline carried 29.6 fF (bl) and 25.3 fF (blb) of wiring against the 6 fF
       estimate, with different neighbours for bl and blb. Power at tt was 0.652 mW
       against at most 0.6 mW, access 3.58 ns at ss and 100 C against 2.88 ns on the
       schematic, and the extracted sense amplifier had a systematic offset of 14.4 mV
       at ss.
     - serious
     - bl and blb run on Metal2 along the column, point-symmetric in the cell, each
       beside a vssa rail and the wordline pads, and are 32.5 um long instead of
       135.2 um. The extracted wiring is 11.0 fF on bl and 11.1 fF on blb.
     - bitline wiring in "Drawn column", section "Extracted wiring"; power, access and pattern
       rows in the CI run
   * - C3
     - The sense amplifier was 19.4 by 52.6 um and set the column's width, so sixteen
       columns would make a row about 310 um long, and the wordlines and control lines
       would carry far more than their estimates.
     - moderate
     - precharge_write and sense_amp are drawn at the cell's pitch of 4.62 um, as long
       as they need, with bl and blb on the same Metal2 rails through them and the
       control lines across the column on Metal3.
     - the column's DRC and LVS; column size in "Drawn column", section "Floorplan"

Review of the repairs after the second sleep design
---------------------------------------------------

A review of the design at the second sleep design's landing, from a clean-clone CI run, the
landed netlists, benches, notes, pending list and datasheet, and reruns of that run's decks
(the plan's design review, section "Review of the repairs after the second sleep design",
rows T1 to T4, and five findings). Rows D1 to D5 are the findings. Where a row is not yet
built, it says so.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - In the read at ss, 1.08 V and 100 C sae took 0.78 ns from 10% to 90%, and the split
       at sae was 277 to 317 mV, about 50 times the offset sigma. The split was measured
       only at ss and 100 C, and the sense delay's chain does not track the cell's read
       current from corner to corner.
     - serious
     - not yet built
     - not yet built
   * - D2
     - sleep falling, or pulsing low, in the low phase of clk was listed as a known miss of
       the sequencer bench, and the pin table allowed it.
     - serious
     - The release of the core's reset waits for the core's awake output, which an
       unpowered core holds at 0 V; core_off follows the header's gate; the wake's gates
       are shorter stacks (design note "Sleep falling at any phase of clk").
     - sequencer bench: the two former known misses as ordinary cases, sleep falling and
       rising at eight phases, the planted fault "shell_release_ignores_rail"
   * - D3
     - column_rw, a met row of the drawn column, was moved to the pending list, and no run
       measured the cell's write time against the control's write pulse.
     - serious
     - column_rw is met again on the redrawn column. bench/write_time.sp finds each
       sample's shortest wordline pulse that writes cell 0 both ways and holds (design
       note "Write time").
     - column_rw at every corner in signoff/column.toml; write_time_ss, write_time_sf and
       write_pulse
   * - D4
     - CI took 68 minutes of wall time on eight cores and 103 minutes in an earlier run.
     - serious
     - The lock lists the longest runs first; the written case's stopped clock sets no
       breakpoints. The rest is not yet built.
     - ci_time on the pending list
   * - D5
     - The committed datasheet and pin table were of the design before the second sleep
       design.
     - moderate
     - not yet built
     - pin_table on the pending list
   * - T1
     - Firing sae at 6 times the offset sigma ignores the extracted sense amplifier's mean
       offset and the plan's floor of 100 mV at sae.
     - serious
     - not yet built
     - not yet built
   * - T2
     - A write time taken as the first crossing of the cell's nodes calls a failing write
       met.
     - serious
     - A write passes only when each node of the cell is past 70% or 30% of the supply on
       the new side 1 ns after the wordline has fallen; the slowest of 200 samples at ss
       and at sf, -20 C, is held at 0.4 ns and the control's pulse at 0.6 ns or more.
     - write_time_ss, write_time_sf and write_pulse
   * - T3
     - A synchroniser on sleep adds a cycle to the wake; without one, a fall just too late
       for an edge must have the core's rail up by the edge after.
     - serious
     - No flop between sleep and the core's header. A fall at least 2.6 ns before an
       edge at ss is taken at that edge, one 2.4 ns or less before it at the edge after
       (scripts/sequencer_wake.py on the sequencer's schematic, commit 8a85de6).
     - sleep bench: the settled case drops sleep 4.1 ns after an edge, just too late for
       the next edge at ss and -20 C, and the wake row is judged on it
   * - T4
     - A 60-minute target met by reordering alone leaves CI three hours long on two cores,
       and a clock stopped by multiplying a pulse source still cuts the step at every edge.
     - serious
     - The stopped clock is one piecewise-linear source with the running edges only. The
       rest is not yet built.
     - ci_time on the pending list

Findings on landed work
-----------------------

Rows L1 and L2 are faults found in landed work after the repairs above, each with its fix.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - rst_n low from time zero left the sequencer's state and ready unknown in Icarus.
     - moderate
     - The state register is three kit flops with a level reset; the model clears its
       output latches while iso is high.
     - sequencer_reset, case FROM_TIME_ZERO 1
   * - L2
     - The datasheet called dout low in sleep, though it can pulse high at the sleep entry;
       the model's defaults were no fit and read 9.8% slow at tt.
     - moderate
     - Documents corrected; the model's defaults are its fit at tt.
     - "Real-number model", section "Parameters"; model_access
