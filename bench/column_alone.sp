column_rw on the drawn column alone: write 0, write 1, read, read, write 0, read

* The column's own bench. The control block is not drawn, so in its place kit
* buffers of the control's output strengths drive the column's control pins
* with the edges that the control gives at typical (column_rw of the macro
* configuration, control on its schematic and the column extracted, tt, 1.2 V,
* 27 C; 50% points after each clock edge):
*   pre_n  rises 0.33 ns, falls 0.40 ns after the falling clock edge
*   wen    rises 0.87 ns, falls 1.38 ns (writes)
*   wl_en  rises 0.83 ns, falls 1.43 ns (writes) or 1.15 ns (reads); the
*          wordline gate follows about 0.15 ns later
*   sae    rises 1.25 ns, falls 0.40 ns after the falling clock edge (reads)
*   din    changes 0.40 ns after the edge that registers it
*   iso    falls before the first edge, after clearing the output latch
* The same edges drive every corner, where the control itself would be slower
* at ss, sf and fs and faster at ff.

.include netlist/wire_loads.spice
.include netlist/column.spice
* the other columns' row 0 cells; the bitcell is drawn only inside the column
.include netlist/bitcell.spice

.param clock_mhz=150
.param period={1u/clock_mhz}
.param first=1n
* each source edge leads its 50% point at the column by its driver's delay at tt
* (this bench at tt, kit buffers into the row loads below)
.param lead_pre=0.092n
.param lead_wen=0.123n
.param lead_wl=0.11n
.param lead_sae=0.175n
.param lead_din=0.136n

vsupply vdd_in 0 {vdd}
rsupply vdd_in vdd 1
* the drivers stand for the control block and have their own rail
vbench vbench 0 {vdd}

* edges k = 0 .. 7 at first + k*period: idle, w0, w1, r, r, w0, r, idle
* reference clock, for the access time only; it drives nothing
vclk clk_src 0 pulse(0 {vdd} {first-50p} 100p 100p {period/2-100p} {period})
xbclk clk_ref clk_src vbench 0 sg13g2_buf_4

* pre_n: high while the clock is high, every cycle
vpre pre_src 0 pulse(0 {vdd} {first+0.33n-lead_pre-50p} 100p 100p {period/2+0.07n-100p} {period})
xbpre pre_n pre_src vbench 0 sg13g2_buf_8

* wen: the write pulse at edges 1, 2 and 5
vwen wen_src 0 pwl(0 0
+ {first+1*period+0.87n-lead_wen-50p} 0 {first+1*period+0.87n-lead_wen+50p} {vdd} {first+1*period+1.38n-lead_wen-50p} {vdd} {first+1*period+1.38n-lead_wen+50p} 0
+ {first+2*period+0.87n-lead_wen-50p} 0 {first+2*period+0.87n-lead_wen+50p} {vdd} {first+2*period+1.38n-lead_wen-50p} {vdd} {first+2*period+1.38n-lead_wen+50p} 0
+ {first+5*period+0.87n-lead_wen-50p} 0 {first+5*period+0.87n-lead_wen+50p} {vdd} {first+5*period+1.38n-lead_wen-50p} {vdd} {first+5*period+1.38n-lead_wen+50p} 0)
xbwen wen wen_src vbench 0 sg13g2_buf_4

* wordline: writes at edges 1, 2 and 5 end with the write pulse, reads at 3, 4 and 6 with sae
vwl wl_src 0 pwl(0 0
+ {first+1*period+0.83n-lead_wl-50p} 0 {first+1*period+0.83n-lead_wl+50p} {vdd} {first+1*period+1.43n-lead_wl-50p} {vdd} {first+1*period+1.43n-lead_wl+50p} 0
+ {first+2*period+0.83n-lead_wl-50p} 0 {first+2*period+0.83n-lead_wl+50p} {vdd} {first+2*period+1.43n-lead_wl-50p} {vdd} {first+2*period+1.43n-lead_wl+50p} 0
+ {first+3*period+0.83n-lead_wl-50p} 0 {first+3*period+0.83n-lead_wl+50p} {vdd} {first+3*period+1.15n-lead_wl-50p} {vdd} {first+3*period+1.15n-lead_wl+50p} 0
+ {first+4*period+0.83n-lead_wl-50p} 0 {first+4*period+0.83n-lead_wl+50p} {vdd} {first+4*period+1.15n-lead_wl-50p} {vdd} {first+4*period+1.15n-lead_wl+50p} 0
+ {first+5*period+0.83n-lead_wl-50p} 0 {first+5*period+0.83n-lead_wl+50p} {vdd} {first+5*period+1.43n-lead_wl-50p} {vdd} {first+5*period+1.43n-lead_wl+50p} 0
+ {first+6*period+0.83n-lead_wl-50p} 0 {first+6*period+0.83n-lead_wl+50p} {vdd} {first+6*period+1.15n-lead_wl-50p} {vdd} {first+6*period+1.15n-lead_wl+50p} 0)
* the control's wordline enable driver (buf_4) and row route, then the row
* decoder's wordline gate, an and2_1, with its other input held high
xbwl wl_en wl_src vbench 0 sg13g2_buf_4
xwire_wl_en wl_en 0 wire_rowline
xwordline wl0 wl_en select vbench 0 sg13g2_and2_1
vselect select 0 {vdd}
xwire_wl0 wl0 0 wire_wordline

* sae: reads at edges 3, 4 and 6, until 0.40 ns after the falling clock edge
vsae sae_src 0 pwl(0 0
+ {first+3*period+1.25n-lead_sae-50p} 0 {first+3*period+1.25n-lead_sae+50p} {vdd} {first+3*period+period/2+0.40n-lead_sae-50p} {vdd} {first+3*period+period/2+0.40n-lead_sae+50p} 0
+ {first+4*period+1.25n-lead_sae-50p} 0 {first+4*period+1.25n-lead_sae+50p} {vdd} {first+4*period+period/2+0.40n-lead_sae-50p} {vdd} {first+4*period+period/2+0.40n-lead_sae+50p} 0
+ {first+6*period+1.25n-lead_sae-50p} 0 {first+6*period+1.25n-lead_sae+50p} {vdd} {first+6*period+period/2+0.40n-lead_sae-50p} {vdd} {first+6*period+period/2+0.40n-lead_sae+50p} 0)
xbsae sae sae_src vbench 0 sg13g2_buf_8

* registered data: 0 for the write at edge 1, 1 at edge 2, 0 from edge 3 on
vdin din_src 0 pwl(0 {vdd} {first+1*period+0.40n-lead_din-50p} {vdd} {first+1*period+0.40n-lead_din+50p} 0
+ {first+2*period+0.40n-lead_din-50p} 0 {first+2*period+0.40n-lead_din+50p} {vdd} {first+3*period+0.40n-lead_din-50p} {vdd} {first+3*period+0.40n-lead_din+50p} 0)
* buf_4: the fifteen other columns' write drivers share this data line as load
xbdin wd0 din_src vbench 0 sg13g2_buf_4

* iso clears the output latch before the first edge and stays low: the column is awake
viso iso_src 0 pwl(0 {vdd} {first-0.4n} {vdd} {first-0.3n} 0)
xbiso iso iso_src vbench 0 sg13g2_buf_4

xcol wl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pre_n wen wd0 sae iso q vdd vdd 0 0 column

* the other 15 columns' periphery and row 0 cells, as load on the control lines and wl0;
* they take the same data
xpw1 bl1 blb1 pre_n wen wd0 vdd 0 precharge_write
xsa1 bl1 blb1 sae iso q1 vdd 0 sense_amp
xcell1 bl1 blb1 wl0 vdd 0 0 bitcell
xwire_bl1 bl1 0 wire_bitline
xwire_blb1 blb1 0 wire_bitline
xpw2 bl2 blb2 pre_n wen wd0 vdd 0 precharge_write
xsa2 bl2 blb2 sae iso q2 vdd 0 sense_amp
xcell2 bl2 blb2 wl0 vdd 0 0 bitcell
xwire_bl2 bl2 0 wire_bitline
xwire_blb2 blb2 0 wire_bitline
xpw3 bl3 blb3 pre_n wen wd0 vdd 0 precharge_write
xsa3 bl3 blb3 sae iso q3 vdd 0 sense_amp
xcell3 bl3 blb3 wl0 vdd 0 0 bitcell
xwire_bl3 bl3 0 wire_bitline
xwire_blb3 blb3 0 wire_bitline
xpw4 bl4 blb4 pre_n wen wd0 vdd 0 precharge_write
xsa4 bl4 blb4 sae iso q4 vdd 0 sense_amp
xcell4 bl4 blb4 wl0 vdd 0 0 bitcell
xwire_bl4 bl4 0 wire_bitline
xwire_blb4 blb4 0 wire_bitline
xpw5 bl5 blb5 pre_n wen wd0 vdd 0 precharge_write
xsa5 bl5 blb5 sae iso q5 vdd 0 sense_amp
xcell5 bl5 blb5 wl0 vdd 0 0 bitcell
xwire_bl5 bl5 0 wire_bitline
xwire_blb5 blb5 0 wire_bitline
xpw6 bl6 blb6 pre_n wen wd0 vdd 0 precharge_write
xsa6 bl6 blb6 sae iso q6 vdd 0 sense_amp
xcell6 bl6 blb6 wl0 vdd 0 0 bitcell
xwire_bl6 bl6 0 wire_bitline
xwire_blb6 blb6 0 wire_bitline
xpw7 bl7 blb7 pre_n wen wd0 vdd 0 precharge_write
xsa7 bl7 blb7 sae iso q7 vdd 0 sense_amp
xcell7 bl7 blb7 wl0 vdd 0 0 bitcell
xwire_bl7 bl7 0 wire_bitline
xwire_blb7 blb7 0 wire_bitline
xpw8 bl8 blb8 pre_n wen wd0 vdd 0 precharge_write
xsa8 bl8 blb8 sae iso q8 vdd 0 sense_amp
xcell8 bl8 blb8 wl0 vdd 0 0 bitcell
xwire_bl8 bl8 0 wire_bitline
xwire_blb8 blb8 0 wire_bitline
xpw9 bl9 blb9 pre_n wen wd0 vdd 0 precharge_write
xsa9 bl9 blb9 sae iso q9 vdd 0 sense_amp
xcell9 bl9 blb9 wl0 vdd 0 0 bitcell
xwire_bl9 bl9 0 wire_bitline
xwire_blb9 blb9 0 wire_bitline
xpw10 bl10 blb10 pre_n wen wd0 vdd 0 precharge_write
xsa10 bl10 blb10 sae iso q10 vdd 0 sense_amp
xcell10 bl10 blb10 wl0 vdd 0 0 bitcell
xwire_bl10 bl10 0 wire_bitline
xwire_blb10 blb10 0 wire_bitline
xpw11 bl11 blb11 pre_n wen wd0 vdd 0 precharge_write
xsa11 bl11 blb11 sae iso q11 vdd 0 sense_amp
xcell11 bl11 blb11 wl0 vdd 0 0 bitcell
xwire_bl11 bl11 0 wire_bitline
xwire_blb11 blb11 0 wire_bitline
xpw12 bl12 blb12 pre_n wen wd0 vdd 0 precharge_write
xsa12 bl12 blb12 sae iso q12 vdd 0 sense_amp
xcell12 bl12 blb12 wl0 vdd 0 0 bitcell
xwire_bl12 bl12 0 wire_bitline
xwire_blb12 blb12 0 wire_bitline
xpw13 bl13 blb13 pre_n wen wd0 vdd 0 precharge_write
xsa13 bl13 blb13 sae iso q13 vdd 0 sense_amp
xcell13 bl13 blb13 wl0 vdd 0 0 bitcell
xwire_bl13 bl13 0 wire_bitline
xwire_blb13 blb13 0 wire_bitline
xpw14 bl14 blb14 pre_n wen wd0 vdd 0 precharge_write
xsa14 bl14 blb14 sae iso q14 vdd 0 sense_amp
xcell14 bl14 blb14 wl0 vdd 0 0 bitcell
xwire_bl14 bl14 0 wire_bitline
xwire_blb14 blb14 0 wire_bitline
xpw15 bl15 blb15 pre_n wen wd0 vdd 0 precharge_write
xsa15 bl15 blb15 sae iso q15 vdd 0 sense_amp
xcell15 bl15 blb15 wl0 vdd 0 0 bitcell
xwire_bl15 bl15 0 wire_bitline
xwire_blb15 blb15 0 wire_bitline

* row routes
xwire_pre_n pre_n 0 wire_rowline
xwire_wen wen 0 wire_rowline
xwire_sae sae 0 wire_rowline
xwire_iso iso 0 wire_rowline

* dout load
xwire_q q 0 wire_pin
xdout_load dout_in q vbench 0 sg13g2_buf_1
cdout q 0 10f

* reltol 1e-4, ten times tighter than ngspice's default: with the default the Newton
* iteration failed at tt at 21.05 ns, the end of a clock ramp while the column sits in
* precharge, with or without the reference clock buffer, with maxord 2 and with rshunt
* 1e9; the only nodes moving there are the floating tails and stack nodes of the 16
* sense amplifiers (design note "Column bench stopped at an idle clock edge")
.options method=gear reltol=1e-4
* tstep 50 ps, which ngspice also takes as the step ceiling. With reltol 1e-4 the
* truncation-error control already holds the step where the edges need it: 10, 20 and
* 50 ps gave 0 errors and the same figures within 0.5% at tt (access 1.4865, 1.4885 and
* 1.4888 ns; split 489.2, 491.5 and 491.1 mV), and 50 ps gave 0 errors at every corner
* with the split within 2.5% of 10 ps (180.4 against 176.0 mV at ss), in 54% of the
* iterations at tt (7,739 against 14,394; ngspice on this bench's decks of the CI run of
* 3465ac8, 2026-12-28).
.tran 50p {first+7*period}
.save i(vsupply) v(clk_ref) v(q) v(sae) v(wen) v(pre_n) v(wl0) v(xcol.bl) v(xcol.blb) v(xcol.xcell0.q) v(vdd)
.csparam first={first}
.csparam period={period}

.control
set num_threads=1
run
meas tran vdd_level find v(vdd) at=$&first
let half = vdd_level / 2

* read data, sampled before each following edge
let t = first + 3 * period - 0.3n
meas tran q_cleared find v(q) at=$&t
let t = first + 4 * period - 0.3n
meas tran q_read3 find v(q) at=$&t
let t = first + 5 * period - 0.3n
meas tran q_read4 find v(q) at=$&t
let t = first + 6 * period - 0.3n
meas tran q_held find v(q) at=$&t
let t = first + 7 * period - 0.3n
meas tran q_read6 find v(q) at=$&t

let errors = (q_cleared gt half) + (q_read3 lt half) + (q_read4 lt half) + (q_held lt half) + (q_read6 gt half)

* access from the clock edge. A measure that may find nothing when data is wrong is
* preset to 1 s, so a miss prints as a figure far out of range; the level checks above count the data.
let t = first + 3 * period - 0.3n
let access_rise = 1
meas tran access_rise trig v(clk_ref) val=$&half rise=1 td=$&t targ v(q) val=$&half rise=1 td=$&t
let t = first + 6 * period - 0.3n
let access_fall = 1
meas tran access_fall trig v(clk_ref) val=$&half rise=1 td=$&t targ v(q) val=$&half fall=1 td=$&t
let access_ns = 1e9 * (access_rise + access_fall + abs(access_rise - access_fall)) / 2

* wordline and sae of the read at edge 3
let t = first + 3 * period - 0.3n
meas tran wordline3 trig v(clk_ref) val=$&half rise=1 td=$&t targ v(wl0) val=$&half rise=1 td=$&t
meas tran sae3 trig v(clk_ref) val=$&half rise=1 td=$&t targ v(sae) val=$&half rise=1 td=$&t
let wordline_ns = 1e9 * wordline3
let sae_ns = 1e9 * sae3

* bitline split when sae fires
let t = first + 3 * period
meas tran bl3 find v(xcol.bl) when v(sae)=$&half rise=1 td=$&t
meas tran blb3 find v(xcol.blb) when v(sae)=$&half rise=1 td=$&t
let t = first + 6 * period
meas tran bl6 find v(xcol.bl) when v(sae)=$&half rise=1 td=$&t
meas tran blb6 find v(xcol.blb) when v(sae)=$&half rise=1 td=$&t
let split3 = bl3 - blb3
let split6 = blb6 - bl6
let split_mv = 1000 * (split3 + split6 - abs(split3 - split6)) / 2

* write: time left in the wordline pulse after the cell flips
let t = first + 2 * period
meas tran wl_rise2 when v(wl0)=$&half rise=1 td=$&t
meas tran wl_fall2 when v(wl0)=$&half fall=1 td=$&t
let flip2 = 1
meas tran flip2 when v(xcol.xcell0.q)=$&half rise=1 td=$&t
let t = first + 5 * period
meas tran wl_rise5 when v(wl0)=$&half rise=1 td=$&t
meas tran wl_fall5 when v(wl0)=$&half fall=1 td=$&t
let flip5 = 1
meas tran flip5 when v(xcol.xcell0.q)=$&half fall=1 td=$&t
let spare2 = (wl_fall2 - flip2) / (wl_fall2 - wl_rise2)
let spare5 = (wl_fall5 - flip5) / (wl_fall5 - wl_rise5)
let write_spare = (spare2 + spare5 - abs(spare2 - spare5)) / 2

* precharge of a bitline written to ground
let t = first + 5 * period + 0.3n
let settled = 0.95 * vdd_level
let precharge5 = 1
meas tran precharge5 trig v(pre_n) val=$&half fall=1 td=$&t targ v(xcol.bl) val=$&settled rise=1 td=$&t
let precharge_ns = 1e9 * precharge5

* supply energy a cycle over the six operations, column and row loads without the drivers
let t1 = first + period
let t7 = first + 7 * period
meas tran supply_current avg i(vsupply) from=$&t1 to=$&t7
let energy_pj = -1e12 * supply_current * vdd_level * period

echo "errors = $&errors"
echo "access_ns = $&access_ns"
echo "wordline_ns = $&wordline_ns"
echo "sae_ns = $&sae_ns"
echo "split_mv = $&split_mv"
echo "write_spare = $&write_spare"
echo "precharge_ns = $&precharge_ns"
echo "energy_pj = $&energy_pj"
.endc

.end
