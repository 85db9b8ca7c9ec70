write margin of one bitcell as bitline trip voltage

.csparam vdd = {vdd}
.csparam sweep_step = 1m

vsupply supply 0 {vdd}
rsupply supply vcell 1
vwl_in wl_in 0 {vdd}
xwl_buffer wl wl_in vcell 0 sg13g2_buf_1
xblb_buffer blb wl_in vcell 0 sg13g2_buf_1
* The swept bitline is driven straight from its source, because the trip
* voltage is defined at the bitline itself and a buffer would shift it.
vbl bl 0 {vdd}
x1 bl blb wl vcell 0 0 bitcell

* one on q, the side of the swept bitline
.nodeset v(x1.q)={vdd} v(x1.qb)=0

.control
set num_threads=1
let step = -sweep_step
dc vbl $&vdd 0 $&step
let q_end = v(x1.q)[length(v(x1.q)) - 1]
let qb_end = v(x1.qb)[length(v(x1.qb)) - 1]
if v(x1.q)[0] < v(x1.qb)[0]
  echo error: the cell did not start with a one on q
  quit 1
end
if q_end > qb_end
  echo error: the cell never flipped down to bl = 0
  quit 1
end
meas dc trip when v(x1.q)=v(x1.qb) fall=1
let wm = 1000 * trip
echo wm_mv = $&wm
.endc
.end
