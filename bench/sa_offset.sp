sa_offset: sense amplifier input offset by bisection of the bitline differential

.include netlist/wire_loads.spice

.param split_cm=0.06

vsupply vdd_in 0 {vdd}
rsupply vdd_in vddp 1

* stimulus through kit buffers
vpre pre_src 0 {vdd}
vwen wen_src 0 0
vdin din_src 0 0
viso iso_src 0 pwl(0 {vdd} 0.3n {vdd} 0.4n 0)
vsae sae_src 0 pwl(0 0 1.0n 0 1.1n {vdd})
xbpre pre_n pre_src vddp 0 sg13g2_buf_1
xbwen wen wen_src vddp 0 sg13g2_buf_1
xbdin din din_src vddp 0 sg13g2_buf_1
xbiso iso iso_src vddp 0 sg13g2_buf_1
xbsae sae sae_src vddp 0 sg13g2_buf_4

* bitlines held at the split by weak sources, as a reading cell would
vbl bl_src 0 {vdd - split_cm}
vblb blb_src 0 {vdd - split_cm}
rbl bl_src bl 20k
rblb blb_src blb 20k
xwbl bl 0 wire_bitline
xwblb blb 0 wire_bitline

xpw bl blb pre_n wen din vddp 0 precharge_write
xsa bl blb sae iso q vddp 0 sense_amp
xload dout_load q vddp 0 sg13g2_buf_1
xwq q 0 wire_pin

.options method=gear reltol=1e-4
.save v(q)

.control
set num_threads=1
* The differential is set between transients by altering the two bitline sources about
* their common level. An alter needs no reset, which parsed the whole deck again before
* each transient; the offset of a sample is the same either way (13.3008 mV for one
* sample at tt, extracted sense amplifier, ngspice, both forms, 2026-12-28), in two thirds of the time.
let common = @vbl[dc]
let low = -0.06
let high = 0.06
let bad = 0

* bracket
let vplus = common + low/2
let vminus = common - low/2
alter vbl dc = $&vplus
alter vblb dc = $&vminus
tran 5p 2n
let qend = v(q)[length(v(q)) - 1]
set qlow = $&qend
setplot const
let vplus = common + high/2
let vminus = common - high/2
alter vbl dc = $&vplus
alter vblb dc = $&vminus
tran 5p 2n
let qend = v(q)[length(v(q)) - 1]
set qhigh = $&qend
setplot const
if $qlow > 0.5
  let bad = 1
end
if $qhigh < 0.5
  let bad = 1
end

* bisection, 0.47 mV resolution: eight steps of the 120 mV bracket. The rounding that it
* leaves (0.14 mV rms) adds under 0.1% to a sigma of 5.9 mV (the row's figure in the CI run
* of 3465ac8, which took ten steps)
if bad > 0
  echo "error: sa_offset search does not bracket, q $qlow at the low end and $qhigh at the high end"
else
  repeat 8
    let middle = (low + high) / 2
    let vplus = common + middle/2
    let vminus = common - middle/2
    alter vbl dc = $&vplus
    alter vblb dc = $&vminus
    tran 5p 2n
    let qend = v(q)[length(v(q)) - 1]
    set qmid = $&qend
    setplot const
    if $qmid > 0.5
      let high = middle
    else
      let low = middle
    end
  end
  let offset = 1000 * (low + high) / 2
  echo "offset_mv = $&offset"
end
.endc

.end
