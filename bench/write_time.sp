write time: the shortest wordline pulse after which one cell of the drawn column keeps what was written

* The drawn column (extracted, with its bitlines and write driver) writes cell 0 both
* ways, a zero over a one and then a one over the zero, each with a wordline pulse of
* the same width and the write driver on throughout. A write passes when, 1 ns after
* the wordline has fallen, the cell holds the new value (each node past 70% or 30% of
* the supply): a node that crosses half supply and flips back fails. A bisection on
* the pulse width finds the shortest pulse that passes both ways, and the figure is
* that pulse's width at the cell's wordline, between its 50% points. A run is one
* mismatch sample and keeps its mismatch across the trials, which alter the wordline
* source in place.
*
* The wordline comes as in the macro: the control's enable driver (buf_4) and row
* route, then the row decoder's wordline gate (and2_1) and the row's wire, with the
* fifteen other columns' cells on it as load.

.include netlist/wire_loads.spice
.include netlist/column.spice
* the other columns' row 0 cells; the bitcell is drawn only inside the column
* (the wordline drive below is that of bench/column_alone.sp)
.include netlist/bitcell.spice

* source pulse width, searched; the edges of each write
.param pw=0.42n
.param t0=1n
.param t1=4.2n
.csparam t0={t0}
.csparam t1={t1}

vsupply vdd_in 0 {vdd}
rsupply vdd_in vdd 1
vbench vbench 0 {vdd}

* precharge until 0.5 ns before each write, as between the macro's cycles, and for
* 0.7 ns between the two writes
vpre pre_src 0 pwl(0 0 {t0-0.55n} 0 {t0-0.45n} {vdd} {t1-1.35n} {vdd} {t1-1.25n} 0
+ {t1-0.55n} 0 {t1-0.45n} {vdd})
* buf_8: the control's precharge driver, which drives all sixteen columns' pre_n
xbpre pre_n pre_src vbench 0 sg13g2_buf_8
* the write driver turns on with the wordline, as the control turns wen on with wl_en
* (at tt wen rises 0.87 ns and wl_en 0.83 ns after the edge, and the wordline gate adds
* about 0.15 ns), and stays on until after the longest pulse searched; it is off while
* the bitlines precharge
vwen wen_src 0 pwl(0 0 {t0-50p} 0 {t0+50p} {vdd} {t0+1.2n} {vdd} {t0+1.3n} 0
+ {t1-50p} 0 {t1+50p} {vdd})
* buf_4: the control's wen driver
xbwen wen wen_src vbench 0 sg13g2_buf_4
* data: a zero for the first write, a one for the second
vdin din_src 0 pwl(0 0 {t1-1.35n} 0 {t1-1.25n} {vdd})
* buf_4: the control's write-data drive strength
xbdin wd0 din_src vbench 0 sg13g2_buf_4
viso iso 0 0
vsae sae 0 0

vwl wl_src 0 pwl(0 0 {t0-50p} 0 {t0+50p} {vdd} {t0+pw-50p} {vdd} {t0+pw+50p} 0
+ {t1-50p} 0 {t1+50p} {vdd} {t1+pw-50p} {vdd} {t1+pw+50p} 0)
xbwl wl_en wl_src vbench 0 sg13g2_buf_4
xwire_wl_en wl_en 0 wire_rowline
xwordline wl0 wl_en select vbench 0 sg13g2_and2_1
vselect select 0 {vdd}
xwire_wl0 wl0 0 wire_wordline

xcol wl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pre_n wen wd0 sae iso q vdd vdd 0 0 column
* dout load as in the macro benches: the pin route and 10 fF
xwire_q q 0 wire_pin
cq q 0 10f

xcell1 bl1 blb1 wl0 vdd 0 0 bitcell
xcell2 bl2 blb2 wl0 vdd 0 0 bitcell
xcell3 bl3 blb3 wl0 vdd 0 0 bitcell
xcell4 bl4 blb4 wl0 vdd 0 0 bitcell
xcell5 bl5 blb5 wl0 vdd 0 0 bitcell
xcell6 bl6 blb6 wl0 vdd 0 0 bitcell
xcell7 bl7 blb7 wl0 vdd 0 0 bitcell
xcell8 bl8 blb8 wl0 vdd 0 0 bitcell
xcell9 bl9 blb9 wl0 vdd 0 0 bitcell
xcell10 bl10 blb10 wl0 vdd 0 0 bitcell
xcell11 bl11 blb11 wl0 vdd 0 0 bitcell
xcell12 bl12 blb12 wl0 vdd 0 0 bitcell
xcell13 bl13 blb13 wl0 vdd 0 0 bitcell
xcell14 bl14 blb14 wl0 vdd 0 0 bitcell
xcell15 bl15 blb15 wl0 vdd 0 0 bitcell
vbl1 bl1 0 {vdd}
vblb1 blb1 0 {vdd}
vbl2 bl2 0 {vdd}
vblb2 blb2 0 {vdd}
vbl3 bl3 0 {vdd}
vblb3 blb3 0 {vdd}
vbl4 bl4 0 {vdd}
vblb4 blb4 0 {vdd}
vbl5 bl5 0 {vdd}
vblb5 blb5 0 {vdd}
vbl6 bl6 0 {vdd}
vblb6 blb6 0 {vdd}
vbl7 bl7 0 {vdd}
vblb7 blb7 0 {vdd}
vbl8 bl8 0 {vdd}
vblb8 blb8 0 {vdd}
vbl9 bl9 0 {vdd}
vblb9 blb9 0 {vdd}
vbl10 bl10 0 {vdd}
vblb10 blb10 0 {vdd}
vbl11 bl11 0 {vdd}
vblb11 blb11 0 {vdd}
vbl12 bl12 0 {vdd}
vblb12 blb12 0 {vdd}
vbl13 bl13 0 {vdd}
vblb13 blb13 0 {vdd}
vbl14 bl14 0 {vdd}
vblb14 blb14 0 {vdd}
vbl15 bl15 0 {vdd}
vblb15 blb15 0 {vdd}

* cell 0 starts with a one on q
.ic v(xcol.xcell0.q)={vdd} v(xcol.xcell0.qb)=0

.options method=gear
.save v(wl0) v(xcol.xcell0.q) v(xcol.xcell0.qb)

.control
set num_threads=1
let vsup = @vsupply[dc]
let high = 0.7*vsup
let low = 0.3*vsup
let half = 0.5*vsup
let check0 = 0
let check1 = 0
* a bisection between 100 ps at the source, taken to fail, and 420 ps, taken to pass;
* four trials leave 20 ps, and the figure is the cell's pulse in the shortest trial that
* passed. A run in which no trial passes has no figure and fails.
let fail_ps = 100
let pass_ps = 420
let steps = 0
let passing = 0
let width_ps = (fail_ps + pass_ps)/2
let width_s = 0
* defined before the first analysis, so that it outlives each analysis's plot
let cell_pulse = 0
let wl_up = 0
let wl_down = 0
while steps lt 4
  let width_s = width_ps*1e-12
  * the wordline source's corners for this width, as in its line above; an alter needs no
  * reset, which parsed the whole deck again before each trial, and gives the same
  * waveform (within 4 pV at wl0 and the same cell nodes, one trial at ss, extracted column, 2026-12-28)
  let ta = t0 - 50p
  let tb = t0 + 50p
  let tc = t0 + width_s - 50p
  let td = t0 + width_s + 50p
  let te = t1 - 50p
  let tf = t1 + 50p
  let tg = t1 + width_s - 50p
  let th = t1 + width_s + 50p
  compose wave values 0 0 $&ta 0 $&tb $&vsup $&tc $&vsup $&td 0 $&te 0 $&tf $&vsup $&tg $&vsup $&th 0
  alter @vwl[pwl] = wave
  let check0 = t0 + width_s + 1.1n
  let check1 = t1 + width_s + 1.1n
  * the run ends just after the second check
  let tstop = check1 + 0.1n
  tran 5p $&tstop 0 20p
  meas tran q0 find v(xcol.xcell0.q) at=$&check0
  meas tran qb0 find v(xcol.xcell0.qb) at=$&check0
  meas tran q1 find v(xcol.xcell0.q) at=$&check1
  meas tran qb1 find v(xcol.xcell0.qb) at=$&check1
  let passing = (q0 lt low)*(qb0 gt high)*(q1 gt high)*(qb1 lt low)
  if passing gt 0.5
    let pass_ps = width_ps
    meas tran wl_up when v(wl0)=half rise=1
    meas tran wl_down when v(wl0)=half fall=1
    let cell_pulse = wl_down - wl_up
  else
    let fail_ps = width_ps
  end
  let width_ps = (fail_ps + pass_ps)/2
  let steps = steps + 1
end
if cell_pulse le 0
  echo error: no trial up to 420 ps at the source wrote cell 0 both ways
  quit 1
end
let write_time_ns = cell_pulse*1e9
echo "write_time_ns = $&write_time_ns"
.endc
.end
