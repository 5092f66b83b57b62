dco tuning point
.include corner.sp
.include cells.sp
.include levels.sp

* The coil shorts outp to outn at dc, so the start's difference leaves the coil with an initial
* current of tens of mA. Given a running oscillator, the difference makes that current the running
* tank's peak coil current, and the start takes its tail bias and common mode, since the tail bias
* loop needs tens of nanoseconds to reach them from its operating point. A difference far above it
* kicks the tank past its swing and the step control stalls.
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
