kouretainram model parameters: one column's read path
* scripts/model_bench.py puts the corner header and the extracted column ahead of this
* deck and sets the loads of the other fifteen columns from bench/model_loads.sp. Each
* column reads a stored one (dout rises) and then a stored zero (dout falls), with the
* wordline driver and the sae buffer of the macro. Columns a and b fire sae at two
* spacings after the wordline, and c repeats a with 20 fF more on dout.
.include netlist/wire_loads.spice

.param wl_load=19f
.param sae_load=330f
.param early=0.2n
.param late=0.45n
.csparam vsup={vdd}
.options method=gear klu

vsupply vsupply 0 {vdd}
rsupply vsupply vdd 1
vbench vbench 0 {vdd}

.subckt reader q vdd vbench vss spacing=0.2n
viso iso_source vss pwl(0 {vdd} 0.5n {vdd} 0.55n 0)
vpre pre_source vss pwl(0 0 1.0n 0 1.05n {vdd} 3.3n {vdd} 3.35n 0 4.8n 0 4.85n {vdd})
ven0 en0_source vss pwl(0 0 1.3n 0 1.35n {vdd} {1.6n+spacing} {vdd} {1.65n+spacing} 0)
ven1 en1_source vss pwl(0 0 5.3n 0 5.35n {vdd} {5.6n+spacing} {vdd} {5.65n+spacing} 0)
vsae sae_source vss pwl(0 0 {1.3n+spacing} 0 {1.35n+spacing} {vdd} 3.0n {vdd} 3.05n 0 {5.3n+spacing} 0 {5.35n+spacing} {vdd} 7.0n {vdd} 7.05n 0)
xiso iso iso_source vbench vss sg13g2_buf_1
xpre pre_n pre_source vbench vss sg13g2_buf_1
xen0 en0 en0_source vbench vss sg13g2_buf_1
xen1 en1 en1_source vbench vss sg13g2_buf_1
* the macro's drivers and the loads of the other columns
* sae's gate and its last stage on vdd, as in the control block
xsae_gate sae_gate_n vdd sae_source vdd vdd vss sg13g2_nand3_1
xsae_p sae sae_gate_n vdd vdd sg13_lv_pmos w=6u l=0.13u
xsae_awake_p sae vdd vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xsae_n sae sae_gate_n sae_stack vss sg13_lv_nmos w=4u l=0.13u
xsae_awake_n sae_stack vdd vss vss sg13_lv_nmos w=4u l=0.13u
xdriver0 vdd vdd en0 vss wl0 vdd vss row_decoder_wordline
xdriver1 vdd vdd en1 vss wl1 vdd vss row_decoder_wordline
xwire_sae sae vss wire_rowline
xwire_wl0 wl0 vss wire_wordline
xwire_wl1 wl1 vss wire_wordline
csae sae vss {sae_load}
cwl0 wl0 vss {wl_load}
cwl1 wl1 vss {wl_load}
xcolumn wl0 wl1 vss vss vss vss vss vss vss vss vss vss vss vss vss vss pre_n vss vss sae iso q vdd vdd vss vss column
xwire_q q vss wire_pin
xload sink q vbench vss sg13g2_inv_1
cload q vss 10f
.ends

xa qa vdd vbench 0 reader spacing={early}
xb qb vdd vbench 0 reader spacing={late}
xc qc vdd vbench 0 reader spacing={early}
cextra qc 0 20f

.ic v(xa.xcolumn.xcell0_q)={vdd} v(xa.xcolumn.xcell0_qb)=0 v(xa.xcolumn.xcell1_q)=0 v(xa.xcolumn.xcell1_qb)={vdd}
.ic v(xb.xcolumn.xcell0_q)={vdd} v(xb.xcolumn.xcell0_qb)=0 v(xb.xcolumn.xcell1_q)=0 v(xb.xcolumn.xcell1_qb)={vdd}
.ic v(xc.xcolumn.xcell0_q)={vdd} v(xc.xcolumn.xcell0_qb)=0 v(xc.xcolumn.xcell1_q)=0 v(xc.xcolumn.xcell1_qb)={vdd}

.control
set num_threads=1
save qa qb qc xa.wl0 xa.wl1 xb.wl0 xb.wl1 xa.sae xb.sae xc.sae
save xa.xcolumn.bl xa.xcolumn.blb xb.xcolumn.bl xb.xcolumn.blb
save xa.xcolumn.xsense_amp_held xb.xcolumn.xsense_amp_held xc.xcolumn.xsense_amp_held
tran 5p 7.5n 0 10p
rusage traniter tranpoints
let half = vsup/2

* read of a one, then of a zero
let start = 0n
meas tran wl_at when v(xa.wl0)=$&half rise=1 td=$&start
meas tran sae_at when v(xa.sae)=$&half rise=1 td=$&start
meas tran bl_at find v(xa.xcolumn.bl) when v(xa.sae)=$&half rise=1 td=$&start
meas tran blb_at find v(xa.xcolumn.blb) when v(xa.sae)=$&half rise=1 td=$&start
meas tran held_at when v(xa.xcolumn.xsense_amp_held)=$&half cross=1 td=$&start
meas tran q_at when v(qa)=$&half cross=1 td=$&start
let spacing_a1_ns = 1e9*(sae_at - wl_at)
let split_a1_mv = 1e3*abs(bl_at - blb_at)
let resolve_a1_ns = 1e9*(held_at - sae_at)
let driver_a1_ns = 1e9*(q_at - held_at)
echo "spacing_a1_ns = $&spacing_a1_ns"
echo "split_a1_mv = $&split_a1_mv"
echo "resolve_a1_ns = $&resolve_a1_ns"
echo "driver_a1_ns = $&driver_a1_ns"
meas tran wl_at when v(xb.wl0)=$&half rise=1 td=$&start
meas tran sae_at when v(xb.sae)=$&half rise=1 td=$&start
meas tran bl_at find v(xb.xcolumn.bl) when v(xb.sae)=$&half rise=1 td=$&start
meas tran blb_at find v(xb.xcolumn.blb) when v(xb.sae)=$&half rise=1 td=$&start
meas tran held_at when v(xb.xcolumn.xsense_amp_held)=$&half cross=1 td=$&start
meas tran q_at when v(qb)=$&half cross=1 td=$&start
let spacing_b1_ns = 1e9*(sae_at - wl_at)
let split_b1_mv = 1e3*abs(bl_at - blb_at)
let resolve_b1_ns = 1e9*(held_at - sae_at)
let driver_b1_ns = 1e9*(q_at - held_at)
echo "spacing_b1_ns = $&spacing_b1_ns"
echo "split_b1_mv = $&split_b1_mv"
echo "resolve_b1_ns = $&resolve_b1_ns"
echo "driver_b1_ns = $&driver_b1_ns"
meas tran wl_at when v(xa.wl0)=$&half rise=1 td=$&start
meas tran sae_at when v(xc.sae)=$&half rise=1 td=$&start
meas tran held_at when v(xc.xcolumn.xsense_amp_held)=$&half cross=1 td=$&start
meas tran q_at when v(qc)=$&half cross=1 td=$&start
let resolve_c1_ns = 1e9*(held_at - sae_at)
let driver_c1_ns = 1e9*(q_at - held_at)
echo "resolve_c1_ns = $&resolve_c1_ns"
echo "driver_c1_ns = $&driver_c1_ns"
let start = 4n
meas tran wl_at when v(xa.wl1)=$&half rise=1 td=$&start
meas tran sae_at when v(xa.sae)=$&half rise=1 td=$&start
meas tran bl_at find v(xa.xcolumn.bl) when v(xa.sae)=$&half rise=1 td=$&start
meas tran blb_at find v(xa.xcolumn.blb) when v(xa.sae)=$&half rise=1 td=$&start
meas tran held_at when v(xa.xcolumn.xsense_amp_held)=$&half cross=1 td=$&start
meas tran q_at when v(qa)=$&half cross=1 td=$&start
let spacing_a2_ns = 1e9*(sae_at - wl_at)
let split_a2_mv = 1e3*abs(bl_at - blb_at)
let resolve_a2_ns = 1e9*(held_at - sae_at)
let driver_a2_ns = 1e9*(q_at - held_at)
echo "spacing_a2_ns = $&spacing_a2_ns"
echo "split_a2_mv = $&split_a2_mv"
echo "resolve_a2_ns = $&resolve_a2_ns"
echo "driver_a2_ns = $&driver_a2_ns"
meas tran wl_at when v(xb.wl1)=$&half rise=1 td=$&start
meas tran sae_at when v(xb.sae)=$&half rise=1 td=$&start
meas tran bl_at find v(xb.xcolumn.bl) when v(xb.sae)=$&half rise=1 td=$&start
meas tran blb_at find v(xb.xcolumn.blb) when v(xb.sae)=$&half rise=1 td=$&start
meas tran held_at when v(xb.xcolumn.xsense_amp_held)=$&half cross=1 td=$&start
meas tran q_at when v(qb)=$&half cross=1 td=$&start
let spacing_b2_ns = 1e9*(sae_at - wl_at)
let split_b2_mv = 1e3*abs(bl_at - blb_at)
let resolve_b2_ns = 1e9*(held_at - sae_at)
let driver_b2_ns = 1e9*(q_at - held_at)
echo "spacing_b2_ns = $&spacing_b2_ns"
echo "split_b2_mv = $&split_b2_mv"
echo "resolve_b2_ns = $&resolve_b2_ns"
echo "driver_b2_ns = $&driver_b2_ns"
meas tran wl_at when v(xa.wl1)=$&half rise=1 td=$&start
meas tran sae_at when v(xc.sae)=$&half rise=1 td=$&start
meas tran held_at when v(xc.xcolumn.xsense_amp_held)=$&half cross=1 td=$&start
meas tran q_at when v(qc)=$&half cross=1 td=$&start
let resolve_c2_ns = 1e9*(held_at - sae_at)
let driver_c2_ns = 1e9*(q_at - held_at)
echo "resolve_c2_ns = $&resolve_c2_ns"
echo "driver_c2_ns = $&driver_c2_ns"
.endc
.end
