out_gate held by por with the clock stopped
.include corner.sp
.include cells.sp
.include case.sp

vsupply vdd 0 pwl(0 0.3 {ramp} {vdd})

* the buffer at its self-bias, with no tank swing
vbuffer_supply vdd vdd_buffer 0
vtank_p outp 0 {common}
vtank_n outn 0 {common}
xbuffer outp outn clk clkb vdd_buffer 0 dco_buffer
cwire_clk clk 0 5f
cwire_clkb clkb 0 5f

vgate_supply vdd vdd_gate 0
xgate clk clkb gate_en rst_n por clk_p clk_n vdd_gate 0 out_gate
cload_p clk_p 0 200f
cload_n clk_n 0 200f

vrst_n rst_n 0 0
vgate_en gate_en 0 0

xbias vb_tail iref por vdd 0 bias
xiref_load iref iref 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u

.options method=trap
.control
* the run ends once por has fallen: with the clock stopped and por released the gate's divider
* is free to ring, which the chip never sees, since the DCO runs long before por falls
stop when time > $porafter when v(por) < $porlow
tran 1p $stop 0 $maxstep uic
wrdata waves.txt v(clk_p) v(clk_n) v(vdd) i(vgate_supply) v(por) v(xbias.det)
.endc
.end
