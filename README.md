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
The figures in the table come from the CI run of 2026-12-28 on commit e801080 (`bash .ci/run` on a
clean clone with an empty HOME, which runs `signoff run` whole on both configurations), on the
redrawn column (bitline wiring of 11 fF each, below), unless the row names another run. Both
configurations ended SIGNOFF PASS: signoff/column.toml with DRC, LVS, extraction, column_rw at
every corner and its planted layout fault, and signoff/kouretainram.toml with 23 of 23 spec
items, the four goals and all five planted faults. The pattern and access decks run with a
0.05 ns step ceiling and the sleep deck with a step pacer (below). doc/datasheet.md is the one
that this run generated (`make datasheet`).
signoff labels every row "on the schematic" in its table, because the blocks other than the
column are not drawn; the run decks hold the extracted column. Rows that are not met are on
signoff/pending with their reasons. The 40 mean and sigma rows of the 200-sample runs, which
the goals below combine, are listed one by one in doc/datasheet.md.

| Row | Limit | Figure | Corners | Source | Status |
|---|---|---|---|---|---|
| pattern_typ: errors at 150 MHz | 0 bits | 0 | tt | extracted column | met |
| pattern: errors at 150 MHz | 0 bits | 0 at every corner | all | extracted column | met |
| pattern_200mhz | 0 bits | 0 | tt | extracted column | met |
| power | 0.6 mW | 0.537 mW | tt | extracted column | met |
| access | 4.0 ns | 3.35 ns | ss, 100 C | extracted column | met; the planted sense enable fault makes it miss |
| vddp_droop (project) | at least 0.9936 V | 1.0279 V | ss, 100 C | extracted column | met |
| sense_split (project, recorded) | none | 533 mV | ss, 100 C | extracted column | recorded |
| split_over_offset (project goal) | at least 6 | 89.7 (533 mV over 5.94 mV) | ss split over tt sigma | extracted column | met |
| sleep_current | 300 nA | 289.7 nA | ff | extracted column | met; the figure moves with the step over the clock's edges (at tt 26.3 nA with the pacer, 28.2 nA with the 0.05 ns ceiling), and no finer step was run (signoff/pending, sleep_current_step) |
| retention | 0 bits | 0 at every corner | all | extracted column | met |
| wake | 40 ns | 39.04 ns from a fall 4.1 ns after an edge, just too late for the next edge (the worst phase is at most 0.2 ns earlier); 35.98 ns from a fall 0.5 ns after an edge | ss | extracted column | met |
| vdda_sleep_floor (project) | at least 0.86 V | 1.068 tt, 0.955 ss, 1.147 ff, 0.960 sf, 0.892 fs | all | extracted column | met |
| vssa_sleep_ceiling (project) | at most 0.60 V | 0.420 tt, 0.471 ss, 0.535 ff, 0.571 sf, 0.377 fs | all | extracted column | met |
| retention_level (project) | at least 0.26 V | 0.648 tt, 0.484 ss, 0.613 ff, 0.389 sf, 0.515 fs | all | extracted column | met |
| vssa_bounce (project) | at most 30 mV | 24.4 mV | ss, 100 C | extracted column | met |
| sleep_settled (project) | at most 10 mV/us | 0.023 tt, 2.06 ss, 0.50 ff, 2.19 sf, 0.014 fs | all | extracted column | met |
| column_typ (project) | 0 bits | 0 | tt | extracted column | met; the planted fault makes it miss |
| write_time_ss (project) | at most 0.4 ns | 0.281 ns (mean 0.252, sigma 0.012) | ss, 200 samples | extracted column | met |
| write_time_sf (project) | at most 0.4 ns | 0.234 ns (mean 0.212, sigma 0.010) | sf, 200 samples | extracted column | met |
| write_pulse (project) | at least 0.6 ns | 0.831 ns sf, 0.989 ns ss | ss, sf | extracted column | met |
| snm_aged_m4s_mv (goal) | at least 50 mV | 99.7 mV | 5 corners, 200 samples | schematic bitcell | met |
| wm_m4s_mv (goal) | at least 150 mV | 274.6 mV | 10 conditions, 200 samples | schematic bitcell | met |
| snm_hold_m4s_mv (project goal) | above 0 mV | 11.8 mV (cell at 0.86 V supply, 0.60 V ground) | 5 corners, 200 samples | schematic bitcell | met |
| sa_offset_sigma | at most 8 mV | 5.94 mV (mean 12.06 mV) | tt, 200 samples | extracted sense amplifier | met |
| model_access | at most 10% | 0.011% (model 2.1100 ns against 2.1102 ns) | tt | model, against the whole macro on the extracted column | met |
| sequencer_bench | 0 failures | 0, with sleep falling and rising at eight phases | one run (six cycle-count pairs) | model and sequencer RTL in Icarus | met; each of the three planted sequencer faults makes it miss |
| sequencer_reset | 0 unknown outputs | 0, with rst_n driven low at 1 ns and with rst_n low from time zero | one run (two cases) | model and sequencer RTL in Icarus | met |
| flow_violations | 0 | 0 | one run | sequencer routed by the stock flow | met |
| flow_slack_slow | at least 0 ns | 0.161 ns (hold; setup 0.710 ns) | slow Liberty, 5% derate | sequencer routed by the stock flow | met |
| flow_slack_fast | at least 0 ns | 0.102 ns (hold; setup 1.785 ns) | fast Liberty, 5% derate | sequencer routed by the stock flow | met |
| column_rw (signoff/column.toml) | 0 bits | 0 at every corner | all | extracted column alone | met |
| column DRC and LVS (signoff/column.toml) | 0 errors, match | 0 errors, match (140 devices) | | layout | met; the planted layout fault fails LVS |

The pattern and access decks run with a 0.05 ns step ceiling at every corner, and the sleep
deck with a step pacer that holds every step under 0.05 ns except in two stretches of sleep
where only the clock's pin stage and the rails move (edges 3 to 18 of the settled case, before
its window, and the written case's stopped clock up to one edge before sleep falls), where the
step grows to 1 ns (design note "Whole-macro run time"). With 0.25 ns the sleep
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
of the row. `make corners ONLY=snm|wm|offset|wt` runs the same samples on their own.

### Run times

ngspice's own transient analysis time and Newton iterations for each whole-macro run, from the
run logs of the CI run of 2026-12-28 on commit e801080 (eight runs at a time on eight cores, so
each run shares the machine), with the column extracted, the 0.05 ns step ceiling in the pattern
and access decks and the step pacer in the sleep deck. The last column is the same run in the CI
run of 2026-12-27 on commit 3465ac8, before the shorter benches of the design note "Whole-macro
run time" (section "Shorter benches"):

| Run | Iterations | Timepoints | Iterations a timepoint | Analysis time | 3465ac8: iterations, time |
|---|---|---|---|---|---|
| sleep, ff | 69,454 | 20,004 | 3.47 | 3829 s | 75,492, 3914 s |
| sleep, sf | 64,424 | 17,876 | 3.60 | 3685 s | 70,496, 3684 s |
| sleep, ss | 64,386 | 17,482 | 3.68 | 3617 s | 70,716, 3655 s |
| sleep, tt | 64,130 | 18,355 | 3.49 | 3678 s | 70,297, 3649 s |
| sleep, fs | 62,186 | 17,608 | 3.53 | 3535 s | 68,078, 3520 s |
| pattern, ff | 60,535 | 14,475 | 4.18 | 3421 s | 62,457, 3179 s |
| pattern, tt | 54,853 | 12,880 | 4.26 | 3081 s | 56,598, 2852 s |
| pattern, sf | 53,608 | 12,033 | 4.46 | 3110 s | 55,337, 2751 s |
| pattern, ss | 53,740 | 11,747 | 4.57 | 3065 s | 55,540, 2748 s |
| pattern, fs | 51,832 | 11,886 | 4.36 | 3005 s | 53,523, 2635 s |
| pattern, tt, 200 MHz | 49,345 | 10,279 | 4.80 | 2915 s | 50,883, 2474 s |
| access, ss, 100 C | 10,534 | 2,572 | 4.10 | 574 s | 12,292, 627 s |
| model bench, whole macro at tt | 10,800 | 2,763 | 3.91 | 678 s | 12,543, 631 s |
| model bench, periphery at tt | 11,094 | 2,905 | 3.82 | 238 s | 12,907, 254 s |

Every whole-macro run took fewer iterations than in the run of 3465ac8, 3% (pattern) to 14%
(access and the model bench), with the same figures, but the sleep and pattern runs took as long
or longer: the machine was slower again, and its speed moved within the day. The same write time deck (one sample at ss, extracted column, ngspice outside CI)
took 13.2 s at about midnight and 21.4 s at 03:20 on 2026-12-28, each with a few other runs on
the machine. Summed over the run folders, this run's spec took 55,352 s of run time (pattern
19,742 s, sleep 18,638 s, the 400 write time runs 8,138 s, the 200 offset runs 2,954 s, the
rest 5,880 s), against about 52,000 s in the run of 3465ac8. The flow script takes about 55 s
of CPU on two threads (46 s user, 8.5 s system, measured with /usr/bin/time on a run by hand of
the working tree, 2026-12-25), and the sequencer bench's Icarus runs a few seconds. The pin
timing bench of `make pins` is not run by CI: its four runs (signoff sim on a copy of the tree
at commit a511995's deck, 2026-12-26) took about 31 minutes of CPU at ss and -20 C, where it
stops, and about 40 minutes at each of the other three conditions.

The CI run of 2026-12-28 on commit e801080 took 133 minutes of wall time and 908 minutes of user
CPU time on eight cores (/usr/bin/time), with two other ngspice runs (the new pattern deck at ss
and sf, run by hand as an early check) on the machine for its first 36 minutes and none after;
the sign-off of signoff/kouretainram.toml took about 130 minutes of it (spec 7003 s, faults
796 s) and that of signoff/column.toml about 3 (its spec 160 s with the 50 ps step in column_rw,
against 302 s). The CI run of 2026-12-27 on commit 3465ac8 took 127 minutes and 909 minutes of
user CPU, and that of 2026-12-26 on commit dc42f26, on a machine about 1.6 times as fast for the
same iterations, 86 minutes and 612 minutes of user CPU. All are far from the aim of 30 minutes
and about 200 minutes of CPU. On a machine as slow as that of the last two runs the run does not
finish within 120 minutes, nor on two cores. This is on signoff/pending (ci_time). The design
note "Whole-macro run time" gives where the time of a whole-macro run goes and what was tried.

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

sleep may fall at any phase of clk. The shell releases the core's reset, in a low phase of clk,
only once the core's awake output is high, and awake is driven from the core's own rail, so the
release waits for that rail whatever the phase. At ss a fall at least 2.6 ns before a rising edge
is taken at that edge and one 2.4 ns or less before it at the edge after (scripts/sequencer_wake.py
on the sequencer's schematic, commit 8a85de6), so the longest wake
follows a fall just too late for an edge. The sleep bench's settled case drops sleep there, 4.1 ns
after an edge, and the written case 0.5 ns after one (design note "Sleep falling at any phase of
clk", with the sweep of scripts/sequencer_wake.py). The sequencer bench runs sleep falling and
rising at eight phases of the period. dout is valid only while ready is high: at the sleep entry
and during a wake, before ready, the dout pins can pulse high. In a wake all sixteen pulse while
sae is still high on the rising vddp, to 0.59 V at sf (a copy of the sleep deck of the CI run of
dc42f26, extracted column). At the sleep entry, after iso rises and while vddp is still up, sae
rises and the sense amplifiers fire on equal bitlines; each that resolves towards bl sets its
output latch, and at ff, 1.32 V and 100 C such pins can rise above half supply (whole-macro runs
on the extracted column outside CI, with and without mismatch; the number of pins that rise
changes from run to run). Both have one cause, the output latch, which iso does not hold cleared
while it is being set; the fix is not yet made (design note "dout pulse at wake, crossing half
supply at sf").

bench/write_time.sp finds, for each mismatch sample, the shortest wordline pulse after which a
cell of the drawn column keeps what was written both ways, with its bitlines and write driver; a
node that crosses half supply and flips back is a failed write. The rows write_time_ss and
write_time_sf hold the slowest of 200 samples at 0.4 ns at ss and sf (1.08 V, -20 C), and
write_pulse holds the control's pulse at the wordline, measured in the pattern bench, at 0.6 ns
there, so the pulse is at least 1.5 times the write time (design note "Write time").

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
