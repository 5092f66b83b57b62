bias start-up from the zero-current state
.include corner.sp
.include cells.sp

vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.5

* meters
vbias vdd vdd_bias 0
vcore vdd vdd_core 0

* bias block and its metered reference load
xbias vb_tail iref por vdd_bias 0 bias
viref iref iref_load 0
xiref_load iref_load iref_load 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u

* dco core on vb_tail, damped as in the ramp
xcore outp outn ct vb_tail vdd_core 0 dco_core
xcoil outp outn ct coil
rdamp outp outn 20

* the beta multiplier held at its zero-current point with the supply up
.ic v(xbias.vbn)=0 v(xbias.vbp)={vdd} v(xbias.src)=0 v(xbias.kick)=0 v(xbias.det)=0

.options method=trap
.control
tran 1n 5u 0 2n uic
wrdata restart.txt v(vdd) i(viref) v(vb_tail) v(por) i(vbias) i(vcore)
.endc
.end
