# kouretainram

kouretainram is a 256-bit single-port SRAM hard macro of 16 words by 16 bits on IHP SG13G2,
built from sg13_lv transistors and supplied from one rail of 1.08 to 1.32 V over -20 to 100 C.
It buffers one line of pixel data beside an image-sensor readout at 150 MHz. A sleep mode keeps
the data on a clamped array rail while the periphery is switched off, and a staged wake-up ends
in a ready flag.

```
             vdd ─┬──────────────────────────────┬────────────────┐
                  │ power_header                 │                │
                  │ soft and main headers        │ array header   │
                  │ decoupling on vddp           │ footer, clamps │
                vddp                         vdda, vssa           │
 clk ─► clock gate ─► control ─ wl_en ─► row_decoder ─ wl[15:0] ─► 16 × column          sequencer
 ce, we, addr, din ─► registers,          (iso clamps)             (16 bitcells,        (shell on vdd)
                      inverter chain ─ pre_n, wen, sae ─────────►  precharge_write,     soft_n main_n
                                                                   sense_amp) ─ q ──►   iso ready
 sleep, rst_n ─────────────────────────────────────────────────────────────────────►   dout clamps ─► dout[15:0]
```

## Results

The macro configuration simulates the drawn column from its extracted netlist, with the row
decoder, control, power header and sequencer on their schematics. The Source column says which.
The figures in the table come from the CI run of 2026-12-26 on commit e07f89c (`bash .ci/run` on a
clean clone with an empty HOME, which runs `signoff run` whole on both configurations), on the
first drawn column (bitline wiring of about 30 fF each), unless the row names another run. The column has since been redrawn (11 fF a bitline, below). On the redrawn column
signoff/column.toml ends SIGNOFF PASS, but in each of three clean-clone CI runs of 2026-12-26
(commits 30329cc, 39d82e8 and 49e6d47) whole-macro runs stopped with "Timestep too small ...
trouble with node vdd" in a read, so CI fails and the table below is not yet of the redrawn
column (design note "Whole-macro runs stopped with 'timestep too small'", section "Redrawn
column"). In the CI run of 49e6d47 (74 minutes of wall time, 448 minutes of user CPU on eight
cores) only the pattern run at ss stopped: 19 of the 20 spec items, the four goals and all four
planted faults of signoff/kouretainram.toml passed, and split_over_offset was 88.1. Its other whole-macro runs
on the redrawn column gave 0 errors in the pattern runs at tt, ff and sf and in the sleep runs at
every corner, power 0.538 mW at tt, access 3.40 ns at ss and 100 C with a split of 522 mV at
sae, sleep current 281.8 nA at ff, and wake 34.3 to 36.1 ns. A copy of the stopped ss pattern
deck with a 0.05 ns step ceiling ran to its end with 0 errors (ngspice outside CI), which is the
next attempt.
doc/datasheet.md is still the one generated from the CI run of 2026-12-26 on commit 018b2a4, before the second sleep design; `make datasheet` after a full sign-off run regenerates it.
signoff labels every row "on the schematic" in its table, because the blocks other than the
column are not drawn; the run decks hold the extracted column. Rows that are not met are on
signoff/pending with their reasons. The 40 mean and sigma rows of the 200-sample runs, which
the goals below combine, are listed one by one in doc/datasheet.md.

| Row | Limit | Figure | Corners | Source | Status |
|---|---|---|---|---|---|
| pattern_typ: errors at 150 MHz | 0 bits | 0 | tt | extracted column | met |
| pattern: errors at 150 MHz | 0 bits | 0 at every corner | all | extracted column | met |
| pattern_200mhz | 0 bits | 0 | tt | extracted column | met |
| power | 0.6 mW | 0.634 mW (first drawn column); 0.538 mW on the redrawn column (CI run of 49e6d47) | tt | extracted column | missed on the first drawn column; met on the redrawn one |
| access | 4.0 ns | 3.88 ns | ss, 100 C | extracted column | met; the planted sense enable fault makes it miss |
| vddp_droop (project) | at least 0.9936 V | 1.0196 V | ss, 100 C | extracted column | met |
| sense_split (project, recorded) | none | 277 mV | ss, 100 C | extracted column | recorded |
| split_over_offset (project goal) | at least 6 | 48.3 (277 mV over 5.73 mV) | ss split over tt sigma | extracted column | met |
| sleep_current | 300 nA | 284.2 nA | ff | extracted column | met |
| retention | 0 bits | 0 at every corner | all | extracted column | met |
| wake | 40 ns | 36.4 ns | ss | extracted column | met |
| vdda_sleep_floor (project) | at least 0.86 V | 1.068 tt, 0.956 ss, 1.147 ff, 0.960 sf, 0.892 fs | all | extracted column | met |
| vssa_sleep_ceiling (project) | at most 0.60 V | 0.420 tt, 0.471 ss, 0.535 ff, 0.571 sf, 0.377 fs | all | extracted column | met |
| retention_level (project) | at least 0.26 V | 0.648 tt, 0.484 ss, 0.613 ff, 0.389 sf, 0.515 fs | all | extracted column | met |
| vssa_bounce (project) | at most 30 mV | 24.7 mV | ss, 100 C | extracted column | met |
| sleep_settled (project) | at most 10 mV/us | 0.52 tt, 0.49 ss, 0 ff, 0.51 sf, 0.0045 fs | all | extracted column | met |
| column_typ (project) | 0 bits | 0 (signoff sim of column_rw at tt on a copy of the tree with the bench's control ports fixed, 2026-12-26; the CI run of e07f89c stopped this bench because it still gave control its old ports) | tt | extracted column | met; the planted fault makes it miss |
| snm_aged_m4s_mv (goal) | at least 50 mV | 99.7 mV (worst: ff) | 5 corners, 200 samples | schematic bitcell | met |
| wm_m4s_mv (goal) | at least 150 mV | 274.6 mV (worst: sf, 1.08 V, -20 C) | 10 conditions, 200 samples | schematic bitcell | met |
| snm_hold_m4s_mv (project goal) | above 0 mV | 11.8 mV (worst: sf) (cell at 0.86 V supply, 0.60 V ground) | 5 corners, 200 samples | schematic bitcell | met |
| sa_offset_sigma | at most 8 mV | 5.73 mV | tt, 200 samples | extracted sense amplifier | met |
| model_access | at most 10% | 2.32% (model 2.347 ns against 2.403 ns) | tt | model, against the whole macro on the extracted column | met |
| sequencer_bench | 0 failures | 0 | one run (six cycle-count pairs) | model and sequencer RTL in Icarus | met; the planted sequencer fault makes it miss |
| sequencer_reset | 0 unknown outputs | 0 | one run | model and sequencer RTL in Icarus | met |
| flow_violations | 0 | 0 | one run | sequencer routed by the stock flow | met |
| flow_slack_slow | at least 0 ns | 0.192 ns (hold; setup 0.761 ns) | slow Liberty, 5% derate | sequencer routed by the stock flow | met |
| flow_slack_fast | at least 0 ns | 0.100 ns (hold; setup 1.822 ns) | fast Liberty, 5% derate | sequencer routed by the stock flow | met |
| column_rw (signoff/column.toml) | 0 bits | 0 at every corner (CI run of 49e6d47, redrawn column) | all | extracted column alone | met |
| column DRC and LVS (signoff/column.toml) | 0 errors, match | 0 errors, match (140 devices; CI run of 49e6d47, redrawn column) | | layout | met; the planted layout fault fails LVS |

Every whole-macro deck runs with a 0.05 ns step ceiling at every corner. With 0.25 ns the sleep
run stopped with "timestep too small" where the written case turns the headers off (542.2 ns, at
sf and, with the sleeping sequencer, at ff), and the pattern run at ss where the sequencer's core
leaves reset (18.3 ns); with 0.1 ns, on the redrawn column, runs stopped in reads where the 16
sense latches regenerate (the pattern run at ss at 182.874 ns in the CI run of 49e6d47); the design note "Whole-macro runs stopped with 'timestep too small'" has
the iterates and every attempt. The settled sleep case starts from its DC sleep state with each
cell's low node tied to vssa for the operating point, and the pattern and access decks start
with vddp charged, because the operating point at the cold corners did not converge otherwise
(design note "Operating point at the cold corners").

The bitcell's own benches (snm, write_margin) simulate its schematic in the macro configuration:
the aged butterfly shifts one pull-up by its device name, which the extracted netlist renumbers
(signoff/pending, bitcell_benches).

What changed with the extracted column (design review row F8): the drawn bitlines are about five
times heavier than estimated, so the sense delay gained a second delay cell (design note "Sense
delay too short for the drawn bitlines"), and every pattern run, the one at ss included, runs to
its end with 0 errors. Power at tt rose from 0.535 mW on the schematic column (CI run of 2026-12-24 on commit 6ac8bd2)
to 0.652 mW on the extracted column (CI run of 2026-12-25 on commit af1983b); the
control now clocks its write-data flops only in writes, with shorter input hold cells and a write
pulse chain that starts only in writes, which brought it to 0.617 mW (design note "Power at the
typical corner"). The second sleep design brought the dlygate4sd3 input hold cells back and
added the last stages of pre_n and sae on vdd, and power at tt is now 0.634 mW.

The column's own configuration, signoff/column.toml, judges column_rw on the column alone: kit
buffers drive its control pins with the control block's edges at typical (bench/column_alone.sp,
doc/column.rst), because the control block is not drawn. That bench sets reltol = 1e-4 for the
reason in the design note "Column bench stopped at an idle clock edge".

Each block's shortest bench was also run once outside CI at the crossings of the supply and
temperature ranges (slow and cold, fast and hot at 1.08 V, and each process with the other
extreme of resistors and capacitors), on the schematic column of 2026-12-24. No run stopped and
every row judged was met; the table is in doc/crossings.rst.

CI runs every mismatch row with the 200 fixed-seed samples that the lock sets, at each corner
of the row. `make corners ONLY=snm|wm|offset` runs the same samples on their own.

### Run times

ngspice's own transient analysis time and Newton iterations for each whole-macro run, from the
run logs of the CI run of 2026-12-26 on commit e07f89c (eight runs at a time on eight cores, so
each run shares the machine), with the column extracted and the 0.1 ns step ceiling:

| Run | Iterations | Timepoints | Iterations a timepoint | Analysis time |
|---|---|---|---|---|
| pattern, ff | 58,267 | 12,497 | 4.66 | 2297 s |
| pattern, fs | 50,967 | 9,716 | 5.25 | 2095 s |
| pattern, sf | 55,651 | 10,624 | 5.24 | 2317 s |
| pattern, ss | 52,898 | 9,594 | 5.51 | 2077 s |
| pattern, tt | 55,909 | 11,526 | 4.85 | 2083 s |
| access, ss, 100 C | 10,219 | 2,025 | 5.05 | 404 s |
| sleep, ff | 82,775 | 25,990 | 3.18 | 3270 s |
| sleep, fs | 76,916 | 23,637 | 3.25 | 2617 s |
| sleep, sf | 80,058 | 24,222 | 3.31 | 2737 s |
| sleep, ss | 78,541 | 23,445 | 3.35 | 3122 s |
| sleep, tt | 80,959 | 25,072 | 3.23 | 3192 s |
| model bench, whole macro at tt | 11,594 | 2,549 | 4.55 | 369 s |
| model bench, periphery at tt | 12,366 | 2,754 | 4.49 | 183 s |

The 11 whole-macro runs listed used about 465 minutes of analysis time; the pattern run at tt
and 200 MHz is left out of the table (it was still running when this table was written). The model bench's other decks (one
column's loads and read path) take under a minute. The flow script takes about 55 s of CPU on two
threads (46 s user, 8.5 s system, measured with /usr/bin/time on a run by hand of the working
tree, 2026-12-25), and the sequencer bench's eight Icarus runs a few seconds. The pin timing
bench of `make pins` is not run by CI: its four runs (signoff sim on a copy of the tree at commit
a511995's deck, 2026-12-26) took about 31 minutes of CPU at ss and -20 C, where it stops, and
about 40 minutes at each of the other three conditions.

The CI run on commit e07f89c took 103 minutes of wall time and 600 minutes of user CPU time on
eight cores (/usr/bin/time). It ended SIGNOFF OPEN for signoff/column.toml and SIGNOFF FAIL for
signoff/kouretainram.toml, because bench/column_rw.sp still gave the control block its old ports:
column_typ gave no value, so its planted fault could catch nothing. Commit 96390d6 fixes that
bench. The other three planted faults were caught. The whole-macro runs
alone took about 490 minutes of ngspice analysis time, against the aim of about 200 minutes of
CPU for the whole sign-off run, so CI would not finish within 120 minutes on two cores. This is
on signoff/pending (ci_time). The goals in the table above (snm_aged_m4s_mv, wm_m4s_mv,
snm_hold_m4s_mv, split_over_offset) are mean minus 4 sigma (sigma with n - 1) of that run's 200
samples at each corner, read from its run logs before signoff's own report was written. The design note "Whole-macro run time" gives where the time
of a whole-macro run goes.

## Blocks

| Block | File | Ports |
|---|---|---|
| bitcell | netlist/bitcell.spice | bl blb wl vdda vssa vss |
| precharge_write | netlist/precharge_write.spice | bl blb pre_n wen din vddp vss |
| sense_amp | netlist/sense_amp.spice | bl blb sae iso q vddp vss |
| column | netlist/column.spice | wl0 ... wl15 pre_n wen din sae iso q vddp vdda vssa vss |
| row_decoder | netlist/row_decoder.spice | a0 ... a3 wl_en iso wl0 ... wl15 vddp vss |
| control | netlist/control.spice | clk_gated ce we a0 ... a3 d0 ... d15 ready ra0 ... ra3 wd0 ... wd15 pre_n wl_en wen sae soft_n vddp vdd vss |
| power_header | netlist/power_header.spice | vdd vddp vdda vssa soft_n main_n vss |
| sequencer | rtl/sequencer.sv, netlist/sequencer.spice | clk rst_n sleep soft_n main_n iso ready clk_gated vdd vss |
| kouretainram | netlist/kouretainram.spice | clk ce we addr0 ... addr3 din0 ... din15 dout0 ... dout15 sleep rst_n ready vdd vss |

The array has its own rail (vdda) and ground (vssa). In sleep the array header and the
footer turn off with the main header, and two diode clamps hold vdda below vdd and vssa above
vss, so the cells keep their data at a lower level and leak less. The last stages of pre_n and
sae sit on vdd and hold the precharge and isolation devices off while vddp is down, so the
bitlines float. The sequencer is a shell on vdd (dormant latch, the core's header, output
isolation) around a core on its own rail (vdds) that is switched off in sleep, so clk drives
only an unpowered block then. The design note "Sleep current, second design" gives the
sleep current by branch.

Estimated wire loads are kept in netlist/wire_loads.spice and are instanced at the level above
each block. netlist/sequencer.spice is generated from rtl/sequencer.sv on the kit's standard cells
by scripts/gen_sequencer.py. The whole-macro testbenches bench/pattern.sp, bench/access.sp and
bench/sleep.sp are generated by scripts/gen_benches.py. Every other netlist and bench is written
by hand.

The column is drawn in Magic from the kit's device generators by scripts/draw_column.tcl (`make
column` draws it into build/column, extracts it, reruns column_rw and sa_offset on it and redraws
doc/column_layout.png and doc/bitcell_layout.png with scripts/plot_column.py). The bitcell is
placed by hand, 1.36 by 4.62 um (6.28 um2), mirrored from its neighbours so that they share their
edge contacts, with tap slices after every eight cells; precharge_write (4.80 um) and sense_amp
(26.81 um) are drawn at the same 4.62 um pitch, and the column is 58.15 by 4.62 um. Each bitline
carries 11.0 fF (bl) and 11.1 fF (blb) of extracted wiring (signoff run signoff/column.toml
--only drc,lvs,pex, 2026-12-26, on the tree of the CI run below). Its LVS schematic is
netlist/column.spice with netlist/bitcell.spice and layout/drawn_wires.spice, which empties the
estimated bitline load. The bitcell has no taps of its own, so it is judged inside the column and
not as a cell of its own. doc/column.rst describes the layout.
Both configurations simulate the column from that extraction; the macro's decks address a cell's
storage node as xcell0_q, the flat extracted name, because signoff renames inner nets only on
paths that start at a block instanced in the deck. So `signoff sim --schematic` does not run the
whole-macro decks as generated, and `make typ` and `make corners` draw the column first.

## Sign-off

The project needs `signoff`, the sign-off command of this workplace, which judges the benches
against the specification's limits in signoff/kouretainram.limits.toml. Only a run whose last line
is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in
signoff/pending, which CI prints. The specification also asks for a script of the project's own
that measures two of the kit's layout rules (LU.b and the wide-metal spacing). Those rules are
judged by the kit's DRC deck inside signoff for every drawn block, and the project writes no
second checker of what signoff checks, so that item stays on signoff/pending.

## Use

```
make typ     # pattern bench at typical: errors, access time and power
make test    # pytest, draw the column, then signoff run on every configuration
make column  # draw, extract and simulate the column, and redraw its picture
make corners ONLY=snm   # or wm, offset: the 200-sample runs at every corner of their rows
make aging YEARS=2 TEMP=100   # projected fraction of cells below 50 mV of aged read SNM
make pins    # setup and hold of every input at the pins, into doc/pin_timing.csv
make datasheet   # doc/datasheet.md from the last sign-off run
```

CI runs `bash .ci/run`: it regenerates the generated netlists and benches and checks them against
the committed copies, runs `make test`, then `make aging YEARS=2 TEMP=100` and `make datasheet` on
that sign-off run.

`make` needs ngspice, Yosys with read_slang, Magic, Icarus Verilog 13 or later (an older Icarus
leaves the kit cells' clock gate unknown), OpenROAD with OpenROAD-flow-scripts under FLOW_HOME,
Python 3 with numpy, scipy and pytest, and the IHP SG13G2 kit under PDK_ROOT.
scripts/plot_datasheet.py, which draws the committed plots in doc/plots, also needs matplotlib;
CI does not run it.
