ref_path receiver and retiming at the lock phase

* reference and div8 drivers
* The reference edges at 10 and 18 ns lie on rising div8 edges, as at lock.
vsupply vdd 0 {vdd}
vref ref_source 0 pulse(0 {vdd} 9.975n 50p 50p 3.95n 8n)
rref ref_source ref_in 50
vdiv8 div8_source 0 pulse(0 {vdd} 1.975n 50p 50p 0.95n 2n)
rdiv8 div8_source div8 200

xref ref_in div8 refb ref_sync ckr vdd 0 ref_path

* next stages
crefb refb 0 20f
cref_sync ref_sync 0 10f
cckr ckr 0 100f

.options method=trap
.control
set num_threads=1
tran 2p 36n
let half = 0.5 * v(vdd)[0]
let low = 0.2 * v(vdd)[0]
let high = 0.8 * v(vdd)[0]
* div8 falls at 19, 21 and 23 ns; ref_sync follows the second and ckr the third
meas tran t_refb_rise trig v(ref_in) val=$&half rise=1 td=17n targ v(refb) val=$&half rise=1 td=17n
meas tran t_refb_fall trig v(ref_in) val=$&half fall=1 td=17n targ v(refb) val=$&half fall=1 td=17n
meas tran t_ref_sync trig v(div8) val=$&half fall=2 td=18.5n targ v(ref_sync) val=$&half rise=1 td=18.5n
meas tran t_ckr_div8 trig v(div8) val=$&half fall=3 td=18.5n targ v(ckr) val=$&half rise=1 td=18.5n
meas tran t_ckr_ref trig v(ref_in) val=$&half rise=1 td=17n targ v(ckr) val=$&half rise=1 td=17n
meas tran t_ckr_period trig v(ckr) val=$&half rise=1 td=17n targ v(ckr) val=$&half rise=2 td=17n
meas tran t_ckr_rise trig v(ckr) val=$&low rise=1 td=17n targ v(ckr) val=$&high rise=1 td=17n
meas tran i_supply avg i(vsupply) from=18n to=34n
let refb_delay_ps = t_refb_rise * 1e12
let refb_fall_ps = t_refb_fall * 1e12
let ref_sync_after_div8_ps = t_ref_sync * 1e12
let ckr_after_div8_ps = t_ckr_div8 * 1e12
let ckr_delay_ns = t_ckr_ref * 1e9
let ckr_period_ns = t_ckr_period * 1e9
let ckr_rise_ps = t_ckr_rise * 1e12
let idd_ma = -i_supply * 1e3
print refb_delay_ps refb_fall_ps ref_sync_after_div8_ps ckr_after_div8_ps ckr_delay_ns ckr_period_ns ckr_rise_ps idd_ma
.endc
.end
