out_gate control inputs stepped across the clk period
.include corner.sp
.include cells.sp
.include case.sp

vsupply vdd 0 {vdd}

* clk and clkb from dco_buffer on the tank's swing at this corner; the buffer is ac-coupled
vbuffer_supply vdd vdd_buffer 0
vtank_p outp 0 sin({common} {swing/2} 4e9)
vtank_n outn 0 sin({common} {-swing/2} 4e9)
xbuffer outp outn clk clkb vdd_buffer 0 dco_buffer
cwire_clk clk 0 5f
cwire_clkb clkb 0 5f

* the gate into its loads, on its own meter
vgate_supply vdd vdd_gate 0
xgate clk clkb gate_en rst_n por clk_p clk_n vdd_gate 0 out_gate
cload_p clk_p 0 200f
cload_n clk_n 0 200f

.options method=trap
.control
tran 1p $stop 0 $maxstep
* the sweeps place edges half a picosecond apart, so time is written with 12 digits
set numdgt=12
wrdata waves.txt v(clk_p) v(clk_n) v(vdd) i(vgate_supply) v(por) v(xgate.ck) v(xgate.dck) v(xgate.c4) v(xgate.qa) v(xgate.nb) v(xgate.qb) v(xgate.enable_b) v(xgate.m1) v(xgate.f1_q) v(xgate.m2) v(xgate.f2_q) v(xgate.f2_qb) v(xgate.sync3) v(xgate.en_p) v(xgate.en_n)
.endc
.end
