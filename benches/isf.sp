dco kicked for its impulse sensitivity
.include corner.sp
.include cells.sp
.include levels.sp
.include start.sp
.include dco_at_code.sp

* charge kicks, zero in the reference run, and the saved nets
.include kicks.sp

* the divider's buffer, loaded by its first stage, and the output gate's, loaded by its clock gates
xbuffer outp outn clk clkb supply 0 dco_buffer
cclk clk 0 10f
cclkb clkb 0 10f
xbuffer_out outp outn clk_out clkb_out supply 0 dco_buffer
cclk_out clk_out 0 60f
cclkb_out clkb_out 0 40f

.options method=trap klu
.control
tran $step $stop 0 $step
wrdata out.txt v(outp) v(outn)
wrdata probes.txt $probes
rusage everything
.endc
.end
