snm butterflies of one bitcell

* retention levels of the sleep rows: lowest vdda and highest vssa
.param hold_vdda = 0.86
.param hold_vssa = 0.60
.csparam vdd = {vdd}
.csparam hold_vdda = {hold_vdda}
.csparam hold_vssa = {hold_vssa}
.csparam sweep_step = 2m

vsupply supply 0 {vdd}
rsupply supply vcell 1
vground cground 0 0
vwl_in wl_in 0 {vdd}
vbl_in bl_in 0 {vdd}
xwl_buffer wl wl_in vcell 0 sg13g2_buf_1
* the bitlines float at about the array ground in sleep
xbl_buffer bl bl_in vcell cground sg13g2_buf_1
xblb_buffer blb bl_in vcell cground sg13g2_buf_1
x1 bl blb wl vcell cground 0 bitcell

* loop breakers
* Every butterfly comes from this one instance, so all of them see the same
* mismatch draw. A storage node is forced through its resistor, which is
* 1 ohm while that node is swept and 1 Tohm otherwise.
vforce_q force_q 0 0
vforce_qb force_qb 0 0
rforce_q force_q x1.q 1e12
rforce_qb force_qb x1.qb 1e12

.control
set num_threads=1
set wr_vecnames
option numdgt=7

* Curves of an earlier run in this folder are removed first, so that the
* post step can never read a stale butterfly after a failed sweep.
shell rm -f butterfly_unaged_q.dat butterfly_unaged_qb.dat butterfly_aged_q.dat butterfly_aged_qb.dat butterfly_hold_q.dat butterfly_hold_qb.dat

* unaged read butterfly
alter rforce_q 1
dc vforce_q 0 $&vdd $&sweep_step
wrdata butterfly_unaged_q.dat v(x1.qb)
alter rforce_q 1e12
alter rforce_qb 1
dc vforce_qb 0 $&vdd $&sweep_step
wrdata butterfly_unaged_qb.dat v(x1.q)
alter rforce_qb 1e12

* aging of the pull-up that holds a one on q
* A one on q keeps the gate of xpu_q low for life, so NBTI raises its
* threshold. The shift is added to its own mismatch draw, and the vth of
* both pull-ups is read at one operating point before and after.
alter rforce_q 1
alter vforce_q dc = $&vdd
op
let vth_now = @n.x1.xpu_q.nsg13_lv_pmos[vth]
set vth_q_fresh = $&vth_now
let vth_now = @n.x1.xpu_qb.nsg13_lv_pmos[vth]
set vth_qb_fresh = $&vth_now
let delvto_aged = @n.x1.xpu_q.nsg13_lv_pmos[delvto] + 0.04
alter @n.x1.xpu_q.nsg13_lv_pmos[delvto] = $&delvto_aged
op
let aged_shift = 1000 * (@n.x1.xpu_q.nsg13_lv_pmos[vth] - $vth_q_fresh)
let other_shift = 1000 * (@n.x1.xpu_qb.nsg13_lv_pmos[vth] - $vth_qb_fresh)
echo aged device: x1.xpu_q which is the pull-up of q
echo aged_shift_mv = $&aged_shift
echo other_pullup_shift_mv = $&other_shift
if abs(aged_shift - 40) > 5 or abs(other_shift) > 0.5
  echo error: the aging shift missed xpu_q or is not 40 mV
  quit 1
end
alter rforce_q 1e12
alter vforce_q dc = 0

* aged read butterfly
alter rforce_q 1
dc vforce_q 0 $&vdd $&sweep_step
wrdata butterfly_aged_q.dat v(x1.qb)
alter rforce_q 1e12
alter rforce_qb 1
dc vforce_qb 0 $&vdd $&sweep_step
wrdata butterfly_aged_qb.dat v(x1.q)
alter rforce_qb 1e12

* aged hold butterfly at the retention level
alter vsupply dc = $&hold_vdda
alter vground dc = $&hold_vssa
alter vwl_in dc = 0
alter vbl_in dc = 0
alter rforce_q 1
dc vforce_q $&hold_vssa $&hold_vdda $&sweep_step
wrdata butterfly_hold_q.dat v(x1.qb)
alter rforce_q 1e12
alter rforce_qb 1
dc vforce_qb $&hold_vssa $&hold_vdda $&sweep_step
wrdata butterfly_hold_qb.dat v(x1.q)
alter rforce_qb 1e12
.endc
.end
