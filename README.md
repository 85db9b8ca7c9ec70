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
                  │ decoupling on vddp           │ and clamp      │
                vddp                            vdda              │
 clk ─► clock gate ─► control ─ wl_en ─► row_decoder ─ wl[15:0] ─► 16 × column          sequencer
 ce, we, addr, din ─► registers,          (iso clamps)             (16 bitcells,        (always on)
                      inverter chain ─ pre_n, wen, sae ─────────►  precharge_write,     soft_n main_n
                                                                   sense_amp) ─ q ──►   iso ready
 sleep, rst_n ─────────────────────────────────────────────────────────────────────►   dout clamps ─► dout[15:0]
```

## Results

All figures below come from the schematic, except the column rows, which come from the drawn and
extracted column. Each schematic figure comes from the CI run of
2026-12-24 on commit 6ac8bd2 (`bash .ci/run` on a clean clone with an empty HOME, which runs
`signoff run signoff/kouretainram.toml` whole), unless the row names another run. Rows that are
not met are on signoff/pending with their reasons.

| Row | Limit | Figure | Corners | Status |
|---|---|---|---|---|
| pattern_typ: errors at 150 MHz | 0 bits | 0 | tt | met |
| pattern: errors at 150 MHz | 0 bits | 0 at tt, ff, sf and fs; not measured at ss (the run stops at 195.6 ns) | all | pending (tool) |
| pattern_200mhz | 0 bits | 0 | tt | met |
| power | 0.6 mW | 0.535 mW | tt | met |
| access | 4.0 ns | 2.88 ns | ss, 100 C | met |
| vddp_droop (project) | at least 0.9936 V | 1.0068 V | ss, 100 C | met |
| sense_split (project, recorded) | none | 260 mV | ss, 100 C | recorded |
| split_over_offset (project goal) | at least 6 | 43.1 (260 mV over 6.03 mV) | ss split over tt sigma | met |
| sleep_current | 300 nA | 1050 nA | ff | missed, pending |
| retention | 0 bits | 0 at every corner | all | met |
| wake | 40 ns | 35.5 ns | ss | met |
| vdda_sleep_floor (project) | at least 0.5 V | 0.821 tt, 0.650 ss, 0.816 ff, 0.720 sf, 0.620 fs | all | met |
| sleep_settled (project) | at most 10 mV/us | 77.9 tt, 38.2 ss, 8.5 ff, 63.6 sf, 9.8 fs | all | missed, pending |
| column_typ (project) | 0 bits | 0 | tt | met; the planted fault makes it miss 4 bits |
| snm_aged_m4s_mv (goal) | at least 50 mV | 99.7 mV (worst: ff) | 5 corners, 200 samples | met |
| wm_m4s_mv (goal) | at least 150 mV | 274.6 mV (worst: sf, 1.08 V, -20 C) | 10 conditions, 200 samples | met |
| snm_hold_m4s_mv (project goal) | above 0 mV | 127.7 mV | 5 corners, 200 samples | met |
| sa_offset_sigma | at most 8 mV | 6.03 mV | tt, 200 samples | met |
| column_rw (signoff/column.toml), extracted column | 0 bits | 0 at every corner | all | pending: control, which drives the column in the bench, has no layout |
| column DRC and LVS (signoff/column.toml) | 0 errors, match | 0 errors, match (140 devices) | | met; the planted layout fault fails LVS |

The read wordline now falls just after sae instead of 0.7 ns later, so a read no longer pulls
its bitline to ground. With that change the whole-macro runs finish at every corner except the
pattern run at ss, which stops with "timestep too small" as the 16 sense latches regenerate: a
Newton iterate diverges there and the kit's PSP model returns NaN for it. The design note
"Whole-macro runs stopped with 'timestep too small'" gives the node, the iterate and what was
tried, and the pending row gives the stand-in run with rshunt = 1e9 (0 errors at ss; signoff's ss deck run by ngspice outside CI, schematic, 2026-12-24).

The column rows come from `signoff run signoff/column.toml` of 2026-12-24 on the layout that
`make column` draws, and are repeated by every CI run. The drawn column, its floorplan, its wiring
capacitance and its column_rw figures are in doc/column.rst. The macro configuration still
simulates the schematic column with the estimated wire loads, so access and sa_offset do not yet
come from the extracted column (signoff/pending, drawn_column).

Each block's shortest bench was also run once outside CI at the crossings of the supply and
temperature ranges (slow and cold, fast and hot at 1.08 V, and each process with the other
extreme of resistors and capacitors). No run stopped and every row judged was met; the table is in
doc/crossings.rst.

CI runs every mismatch row with the 200 fixed-seed samples that the lock sets, at each corner
of the row. `make corners ONLY=snm|wm|offset` runs the same samples on their own.

### Run times

ngspice's own transient analysis time and Newton iterations for each whole-macro run, from the
run logs of the CI run above (eight runs at a time on eight cores, so each run shares the
machine):

| Run | Iterations | Timepoints | Iterations a timepoint | Analysis time |
|---|---|---|---|---|
| pattern, tt | 54,364 | 11,357 | 4.79 | 1596 s |
| pattern, ss (stops at 195.6 ns) | 40,822 | 3,780 | 10.80 | 1168 s |
| pattern, ff | 55,174 | 11,925 | 4.63 | 1662 s |
| pattern, sf | 56,371 | 11,359 | 4.96 | 1696 s |
| pattern, fs | 53,940 | 10,758 | 5.01 | 1621 s |
| pattern, tt, 200 MHz | 53,369 | 10,930 | 4.88 | 1466 s |
| access, ss, 100 C | 11,348 | 2,226 | 5.10 | 338 s |
| sleep, tt | 92,942 | 25,642 | 3.62 | 2685 s |
| sleep, ss | 93,442 | 24,823 | 3.76 | 2668 s |
| sleep, ff | 96,517 | 26,577 | 3.63 | 2763 s |
| sleep, sf | 95,401 | 25,410 | 3.75 | 2668 s |
| sleep, fs | 94,862 | 25,545 | 3.71 | 2550 s |

`signoff run signoff/column.toml` (DRC, LVS, extraction, column_rw at five corners and the
layout fault) took 12 minutes of wall time and 23 minutes of CPU time with two jobs, in its run of
2026-12-24 before CI. The design
note "Whole-macro run time" gives where the time of a whole-macro run goes.

The whole CI run took 77 minutes (4632 s) of wall time, against the aim of 30 minutes, and the 12 whole-macro runs
alone used 382 minutes of analysis time, against about 200 for the whole sign-off run. On a machine of two cores it would not
finish within CI's 120 minutes. This is on signoff/pending (ci_time). The plan allowed 6 minutes
of CPU for one pattern run and 5 for one sleep run.

The CI run of 2026-12-24 on commit a253671 (clean clone, empty HOME), which adds the column's
sign-off ahead of the macro's, took 83 minutes of wall time and 463 minutes of user CPU time on
eight cores, ending SIGNOFF OPEN for both configurations with exit 0. Every whole-macro run in it
took the same iterations and timepoints as in the table above.

## Blocks

| Block | File | Ports |
|---|---|---|
| bitcell | netlist/bitcell.spice | bl blb wl vdda vss |
| precharge_write | netlist/precharge_write.spice | bl blb pre_n wen din vddp vss |
| sense_amp | netlist/sense_amp.spice | bl blb sae iso q vddp vss |
| column | netlist/column.spice | wl0 ... wl15 pre_n wen din sae iso q vddp vdda vss |
| row_decoder | netlist/row_decoder.spice | a0 ... a3 wl_en iso wl0 ... wl15 vddp vss |
| control | netlist/control.spice | clk_gated ce we a0 ... a3 d0 ... d15 ready ra0 ... ra3 wd0 ... wd15 pre_n wl_en wen sae vddp vss |
| power_header | netlist/power_header.spice | vdd vddp vdda soft_n main_n vss |
| sequencer | rtl/sequencer.sv, netlist/sequencer.spice | clk rst_n sleep soft_n main_n iso ready clk_gated vdd vss |
| kouretainram | netlist/kouretainram.spice | clk ce we addr0 ... addr3 din0 ... din15 dout0 ... dout15 sleep rst_n ready vdd vss |

Estimated wire loads are kept in netlist/wire_loads.spice and are instanced at the level above
each block. netlist/sequencer.spice is generated from rtl/sequencer.sv on the kit's standard cells
by scripts/gen_sequencer.py. The whole-macro testbenches bench/pattern.sp, bench/access.sp and
bench/sleep.sp are generated by scripts/gen_benches.py. Every other netlist and bench is written
by hand.

The column is drawn in Magic from the kit's device generators by scripts/draw_column.tcl (`make
column` draws it into build/column, extracts it, reruns column_rw and sa_offset on it and redraws
doc/column_layout.png with scripts/plot_column.py). Its LVS schematic is netlist/column.spice with
layout/drawn_wires.spice, which empties the estimated bitline load. doc/column.rst describes it.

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
```

`make` needs ngspice, Yosys, Magic, Python 3 with numpy and pytest, and the IHP SG13G2 kit under
PDK_ROOT. The SNM measurement needs only numpy's interpolation, so scipy is neither imported nor
installed.
