bias start-up from a supply ramp
.include corner.sp
.include cells.sp
.include timing.sp

vsupply vdd_source 0 pwl(0 0 {ramp} {vdd})
rsupply vdd_source vdd 0.5

* meters
vbias vdd vdd_bias 0
vcore vdd vdd_core 0

* bias block and its metered reference load
xbias vb_tail iref por vdd_bias 0 bias
viref iref iref_load 0
xiref_load iref_load iref_load 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u

* dco core on vb_tail
* The 20 ohm damper across outp and outn, under the pair's 2/gm, keeps the tank from oscillating,
* because a 4 GHz tank over a 10 us to 1 ms ramp is far too long a run for a bias figure.
xcore outp outn ct vb_tail vdd_core 0 dco_core
xcoil outp outn ct coil
rdamp outp outn 20

.options method=trap
.control
tran $step $stop 0 $maxstep
wrdata ramp.txt v(vdd) i(viref) v(vb_tail) v(por) i(vbias) i(vcore)
.endc
.end
