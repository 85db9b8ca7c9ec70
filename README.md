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

All figures below come from the schematic: no block is drawn yet. Each comes from the CI run of
2026-12-24 (commit 97c2c43) (`signoff run signoff/kouretainram.toml`, the whole configuration, on a clean clone),
unless the row names another run. Rows that are not met, or not measured, are on
signoff/pending with their reasons.

| Row | Limit | Figure | Corners | Status |
|---|---|---|---|---|
| pattern_typ: errors at 150 MHz | 0 bits | not measured: the run stops at 428 ns | tt | pending |
| pattern: errors at 150 MHz | 0 bits | 0 at ff, sf and fs; not measured at tt and ss (stops at 428 ns and 289 ns) | all | pending |
| pattern_200mhz | 0 bits | 0 | tt | met |
| power | 0.6 mW | not measured at tt; 0.853 mW at ff, 0.423 at sf, 0.458 at fs (no row there) | tt | pending |
| access | 4.0 ns | 2.86 ns | ss, 100 C | met |
| sleep_current | 300 nA | 1050 nA | ff | missed, pending |
| retention | 0 bits | 0 at ff, sf and fs; not measured at tt and ss (stops at 1.08 us and 2.38 us) | all | pending |
| wake | 40 ns | not measured (the ss run stops); 34.0 to 35.0 ns at ff, sf and fs | ss | pending |
| vdda_sleep_floor (project) | at least 0.5 V | 0.816 V ff, 0.720 V sf, 0.620 V fs; not measured at tt and ss | all | pending |
| sleep_settled (project) | at most 10 mV/us | 8.5 ff, 64 sf, 9.8 fs; not measured at tt and ss | all | pending |
| column_typ (project) | 0 bits | 0 | tt | met; the planted fault makes it miss 4 bits |
| snm_aged_m4s_mv (goal) | at least 50 mV | 99.7 mV | 5 corners, 200 samples | met |
| wm_m4s_mv (goal) | at least 150 mV | 274.6 mV (worst: sf and ss, 1.08 V, -20 C) | 10 conditions, 200 samples | met |
| snm_hold_m4s_mv (project goal) | above 0 mV | 127.7 mV | 5 corners, 200 samples | met |
| sa_offset_sigma | at most 8 mV | 6.03 mV | tt, 200 samples | met |

The whole-macro benches stop at some corners with "timestep too small": ngspice receives a NaN
from the kit's compiled PSP model (a square root of a number that rounding has put just below
zero) and no step size gets past it. The design note "Whole-macro runs stopped with 'timestep too
small'" gives what was tried; the rows that those runs feed are on signoff/pending.

### Run times

ngspice's own analysis time, from the run logs of the CI run of 2026-12-24 (commit 97c2c43) (eight runs at a time on
eight cores): the pattern run at tt stopped at 428 ns after 2155 s, and at ss at 289 ns after 1422 s; the full pattern runs at ff, sf and fs took 1318, 1280 and 1282 s, and the access run 259 s. The plan allowed 6 minutes of CPU for one pattern run; ngspice needed
about 22 ms for one Newton iteration of the whole macro against the 12 ms assumed, and about
57,000 iterations for one full pattern run against about 30,000 (57,875 iterations in 1274 s in
the single-corner run `signoff sim ... pattern --corner ff` of 2026-12-24, schematic, outside CI). The whole CI run took
57 minutes (3418 s) of wall time against the plan's 30 minutes.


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
make test    # pytest, then signoff run on every configuration
make corners ONLY=snm   # or wm, offset: the 200-sample runs at every corner of their rows
```

`make` needs ngspice, Yosys, Python 3 with numpy and pytest, and the IHP SG13G2 kit under
PDK_ROOT. The SNM measurement needs only numpy's interpolation, so scipy is neither imported nor
installed.
