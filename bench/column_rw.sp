column_rw: control and one column, write 0, write 1, read, read, write 0, read

.include netlist/wire_loads.spice
.include netlist/column.spice

.param clock_mhz=150
.param period={1u/clock_mhz}
.param first=1n
.param launch=0.5n

vsupply vdd_in 0 {vdd}
rsupply vdd_in vdd 1

* edges k = 0 .. 7 at first + k*period: ready low, w0, w1, r, r, w0, r, idle
vclk clk_src 0 pulse(0 {vdd} {first-50p} 100p 100p {period/2-100p} {period})
viso iso_src 0 pwl(0 {vdd} {first-0.4n} {vdd} {first-0.3n} 0)
vready ready_src 0 pwl(0 0 {first+launch} 0 {first+launch+0.1n} {vdd})
vce ce_src 0 pwl(0 {vdd} {first+6*period+launch} {vdd} {first+6*period+launch+0.1n} 0)
vwe we_src 0 pwl(0 {vdd} {first+2*period+launch} {vdd} {first+2*period+launch+0.1n} 0
+ {first+4*period+launch} 0 {first+4*period+launch+0.1n} {vdd} {first+5*period+launch} {vdd} {first+5*period+launch+0.1n} 0)
vdin din_src 0 pwl(0 {vdd} {first+launch} {vdd} {first+launch+0.1n} 0 {first+period+launch} 0 {first+period+launch+0.1n} {vdd}
+ {first+2*period+launch} {vdd} {first+2*period+launch+0.1n} 0)
vaddr addr_src 0 0
vselect select_src 0 {vdd}

* input buffers
xbclk clk_gated clk_src vdd 0 sg13g2_buf_4
xbiso iso iso_src vdd 0 sg13g2_buf_4
xbready ready ready_src vdd 0 sg13g2_buf_1
xbce ce ce_src vdd 0 sg13g2_buf_1
xbwe we we_src vdd 0 sg13g2_buf_1
xbdin din din_src vdd 0 sg13g2_buf_4
xbaddr addr addr_src vdd 0 sg13g2_buf_1
xbselect select select_src vdd 0 sg13g2_buf_1

xcontrol clk_gated ce we addr addr addr addr din din din din din din din din din din din din din din din din ready ra0 ra1 ra2 ra3 wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 wd8 wd9 wd10 wd11 wd12 wd13 wd14 wd15 pre_n wl_en wen sae 0 vdd vdd 0 control

* wordline of row 0 in place of the row decoder
xwordline wl0 wl_en select vdd 0 sg13g2_and2_1
xwire_wl0 wl0 0 wire_wordline

xcol wl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pre_n wen wd0 sae iso q vdd vdd 0 0 column

* the other 15 columns' periphery and row 0 cells, as load on the control lines and wl0
xpw1 bl1 blb1 pre_n wen wd1 vdd 0 precharge_write
xsa1 bl1 blb1 sae iso q1 vdd 0 sense_amp
xcell1 bl1 blb1 wl0 vdd 0 0 bitcell
xwire_bl1 bl1 0 wire_bitline
xwire_blb1 blb1 0 wire_bitline
xpw2 bl2 blb2 pre_n wen wd2 vdd 0 precharge_write
xsa2 bl2 blb2 sae iso q2 vdd 0 sense_amp
xcell2 bl2 blb2 wl0 vdd 0 0 bitcell
xwire_bl2 bl2 0 wire_bitline
xwire_blb2 blb2 0 wire_bitline
xpw3 bl3 blb3 pre_n wen wd3 vdd 0 precharge_write
xsa3 bl3 blb3 sae iso q3 vdd 0 sense_amp
xcell3 bl3 blb3 wl0 vdd 0 0 bitcell
xwire_bl3 bl3 0 wire_bitline
xwire_blb3 blb3 0 wire_bitline
xpw4 bl4 blb4 pre_n wen wd4 vdd 0 precharge_write
xsa4 bl4 blb4 sae iso q4 vdd 0 sense_amp
xcell4 bl4 blb4 wl0 vdd 0 0 bitcell
xwire_bl4 bl4 0 wire_bitline
xwire_blb4 blb4 0 wire_bitline
xpw5 bl5 blb5 pre_n wen wd5 vdd 0 precharge_write
xsa5 bl5 blb5 sae iso q5 vdd 0 sense_amp
xcell5 bl5 blb5 wl0 vdd 0 0 bitcell
xwire_bl5 bl5 0 wire_bitline
xwire_blb5 blb5 0 wire_bitline
xpw6 bl6 blb6 pre_n wen wd6 vdd 0 precharge_write
xsa6 bl6 blb6 sae iso q6 vdd 0 sense_amp
xcell6 bl6 blb6 wl0 vdd 0 0 bitcell
xwire_bl6 bl6 0 wire_bitline
xwire_blb6 blb6 0 wire_bitline
xpw7 bl7 blb7 pre_n wen wd7 vdd 0 precharge_write
xsa7 bl7 blb7 sae iso q7 vdd 0 sense_amp
xcell7 bl7 blb7 wl0 vdd 0 0 bitcell
xwire_bl7 bl7 0 wire_bitline
xwire_blb7 blb7 0 wire_bitline
xpw8 bl8 blb8 pre_n wen wd8 vdd 0 precharge_write
xsa8 bl8 blb8 sae iso q8 vdd 0 sense_amp
xcell8 bl8 blb8 wl0 vdd 0 0 bitcell
xwire_bl8 bl8 0 wire_bitline
xwire_blb8 blb8 0 wire_bitline
xpw9 bl9 blb9 pre_n wen wd9 vdd 0 precharge_write
xsa9 bl9 blb9 sae iso q9 vdd 0 sense_amp
xcell9 bl9 blb9 wl0 vdd 0 0 bitcell
xwire_bl9 bl9 0 wire_bitline
xwire_blb9 blb9 0 wire_bitline
xpw10 bl10 blb10 pre_n wen wd10 vdd 0 precharge_write
xsa10 bl10 blb10 sae iso q10 vdd 0 sense_amp
xcell10 bl10 blb10 wl0 vdd 0 0 bitcell
xwire_bl10 bl10 0 wire_bitline
xwire_blb10 blb10 0 wire_bitline
xpw11 bl11 blb11 pre_n wen wd11 vdd 0 precharge_write
xsa11 bl11 blb11 sae iso q11 vdd 0 sense_amp
xcell11 bl11 blb11 wl0 vdd 0 0 bitcell
xwire_bl11 bl11 0 wire_bitline
xwire_blb11 blb11 0 wire_bitline
xpw12 bl12 blb12 pre_n wen wd12 vdd 0 precharge_write
xsa12 bl12 blb12 sae iso q12 vdd 0 sense_amp
xcell12 bl12 blb12 wl0 vdd 0 0 bitcell
xwire_bl12 bl12 0 wire_bitline
xwire_blb12 blb12 0 wire_bitline
xpw13 bl13 blb13 pre_n wen wd13 vdd 0 precharge_write
xsa13 bl13 blb13 sae iso q13 vdd 0 sense_amp
xcell13 bl13 blb13 wl0 vdd 0 0 bitcell
xwire_bl13 bl13 0 wire_bitline
xwire_blb13 blb13 0 wire_bitline
xpw14 bl14 blb14 pre_n wen wd14 vdd 0 precharge_write
xsa14 bl14 blb14 sae iso q14 vdd 0 sense_amp
xcell14 bl14 blb14 wl0 vdd 0 0 bitcell
xwire_bl14 bl14 0 wire_bitline
xwire_blb14 blb14 0 wire_bitline
xpw15 bl15 blb15 pre_n wen wd15 vdd 0 precharge_write
xsa15 bl15 blb15 sae iso q15 vdd 0 sense_amp
xcell15 bl15 blb15 wl0 vdd 0 0 bitcell
xwire_bl15 bl15 0 wire_bitline
xwire_blb15 blb15 0 wire_bitline

* row routes
xwire_pre_n pre_n 0 wire_rowline
xwire_wen wen 0 wire_rowline
xwire_sae sae 0 wire_rowline
xwire_iso iso 0 wire_rowline
xwire_wl_en wl_en 0 wire_rowline
xwire_ra0 ra0 0 wire_rowline
xwire_ra1 ra1 0 wire_rowline
xwire_ra2 ra2 0 wire_rowline
xwire_ra3 ra3 0 wire_rowline

* dout load
xwire_q q 0 wire_pin
xdout_load dout_in q vdd 0 sg13g2_buf_1
cdout q 0 10f

.options method=gear
.tran 10p {first+7*period}
.save i(vsupply) v(clk_gated) v(q) v(sae) v(wen) v(pre_n) v(wl0) v(xcol.bl) v(xcol.blb) v(xcol.xcell0.q) v(vdd)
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

* no pulse without an accepted operation of its kind
let t0 = first
let t1 = first + period
let t3 = first + 3 * period
let t5 = first + 5 * period
meas tran wen_idle max v(wen) from=$&t0 to=$&t1
meas tran sae_idle max v(sae) from=$&t0 to=$&t1
meas tran sae_writes max v(sae) from=$&t1 to=$&t3
meas tran wen_reads max v(wen) from=$&t3 to=$&t5
let errors = (q_cleared gt half) + (q_read3 lt half) + (q_read4 lt half) + (q_held lt half) + (q_read6 gt half)
let errors = errors + (wen_idle gt half) + (sae_idle gt half) + (sae_writes gt half) + (wen_reads gt half)

* access from the clock edge. A measure that may find nothing when data is wrong is
* preset to 1 s, so a miss prints as a figure far out of range; the level checks above count the data.
let t = first + 3 * period - 0.3n
let access_rise = 1
meas tran access_rise trig v(clk_gated) val=$&half rise=1 td=$&t targ v(q) val=$&half rise=1 td=$&t
let t = first + 6 * period - 0.3n
let access_fall = 1
meas tran access_fall trig v(clk_gated) val=$&half rise=1 td=$&t targ v(q) val=$&half fall=1 td=$&t
let access_ns = 1e9 * (access_rise + access_fall + abs(access_rise - access_fall)) / 2

* wordline and sae of the read at edge 3
let t = first + 3 * period - 0.3n
meas tran wordline3 trig v(clk_gated) val=$&half rise=1 td=$&t targ v(wl0) val=$&half rise=1 td=$&t
meas tran sae3 trig v(clk_gated) val=$&half rise=1 td=$&t targ v(sae) val=$&half rise=1 td=$&t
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

* supply energy a cycle over the six operations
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
