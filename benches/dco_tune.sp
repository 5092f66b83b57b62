dco tuning point
.include corner.sp
.include cells.sp
.include levels.sp

* The coil shorts outp to outn at dc, so the start's 0.1 V difference leaves the coil with an initial
* current of tens of mA, near the running swing. A larger difference kicks the tank far past it and
* the step control stalls. Given a running oscillator's tail bias and common mode, the start takes
* them, since the tail bias loop needs tens of nanoseconds to reach them from its operating point.
.include start.sp
.include dco_at_code.sp

* the divider's buffer, loaded by its first stage, and the output gate's, loaded by its clock gates
xbuffer outp outn clk clkb supply 0 dco_buffer
cclk clk 0 10f
cclkb clkb 0 10f
xbuffer_out outp outn clk_out clkb_out supply 0 dco_buffer
cclk_out clk_out 0 60f
cclkb_out clkb_out 0 40f

.save v(outp) v(outn) v(vb_tail)
.options method=trap klu
.control
tran $step $stop $settle $step
wrdata out.txt v(outp) v(outn)
wrdata bias.txt v(vb_tail)
rusage everything
.endc
.end
