kouretainram model parameters: pin loads of one column
* scripts/model_bench.py puts the corner header and the extracted column ahead of this
* deck. Each control pin is stepped in turn from a source through 50 ohm, and the charge
* that it takes over its swing gives its load.
.csparam vsup={vdd}
.options method=gear klu

vsupply vsupply 0 {vdd}
rsupply vsupply vdd 1

vpre pre_source 0 pwl(0 0 0.2n 0 0.25n {vdd})
vwl wl_source 0 pwl(0 0 0.8n 0 0.85n {vdd})
vsae sae_source 0 pwl(0 0 1.4n 0 1.45n {vdd})
vwen wen_source 0 pwl(0 0 2.0n 0 2.05n {vdd})
viso iso_source 0 pwl(0 0 2.6n 0 2.65n {vdd})
vdin din_source 0 pwl(0 0 3.2n 0 3.25n {vdd})
rpre pre_source pre_n 50
rwl wl_source wl0 50
rsae sae_source sae 50
rwen wen_source wen 50
riso iso_source iso 50
rdin din_source din 50
xcolumn wl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pre_n wen din sae iso q vdd vdd 0 0 column

.control
set num_threads=1
save i(vpre) i(vwl) i(vsae) i(vwen) i(viso) i(vdin)
tran 5p 4n 0 10p
rusage traniter tranpoints
meas tran charge_pre integ i(vpre) from=0.2n to=0.7n
meas tran charge_wl integ i(vwl) from=0.8n to=1.3n
meas tran charge_sae integ i(vsae) from=1.4n to=1.9n
meas tran charge_wen integ i(vwen) from=2.0n to=2.5n
meas tran charge_iso integ i(viso) from=2.6n to=3.1n
meas tran charge_din integ i(vdin) from=3.2n to=3.7n
let load_pre_ff = -1e15*charge_pre/vsup
let load_wl_ff = -1e15*charge_wl/vsup
let load_sae_ff = -1e15*charge_sae/vsup
let load_wen_ff = -1e15*charge_wen/vsup
let load_iso_ff = -1e15*charge_iso/vsup
let load_din_ff = -1e15*charge_din/vsup
echo "load_pre_ff = $&load_pre_ff"
echo "load_wl_ff = $&load_wl_ff"
echo "load_sae_ff = $&load_sae_ff"
echo "load_wen_ff = $&load_wen_ff"
echo "load_iso_ff = $&load_iso_ff"
echo "load_din_ff = $&load_din_ff"
.endc
.end
