divider on the tank's buffer at lock
.include corner.sp
.include cells.sp
.include levels.sp
.include start.sp
.include dco_at_code.sp

* the divider's buffer and wires, and the output gate's buffer loaded by its clock gates
xbuffer outp outn clk clkb supply 0 dco_buffer
cwire_clk clk 0 5f
cwire_clkb clkb 0 5f
xbuffer_out outp outn clk_out clkb_out supply 0 dco_buffer
cclk_out clk_out 0 60f
cclkb_out clkb_out 0 40f

* The divider's supply ramps from zero, since its dynamic nodes float at the operating point. The
* tank takes the warm run's tail bias and common mode.
vsupply_divider supply_divider 0 pwl(0 0 300p {vdd})
xdivider clk clkb div8 div32 divr divr2 supply_divider 0 divider
cload_div8 div8 0 15f
cload_div32 div32 0 10f
cload_divr divr 0 20f
cload_divr2 divr2 0 20f

.options method=trap klu
.control
tran 2p 32n 0 2p
wrdata out.txt v(clk) v(clkb) v(div32) v(divr) v(divr2) i(vsupply_divider) v(xdivider.r2) v(xdivider.clk_late)
rusage everything
.endc
.end
