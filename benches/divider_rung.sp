divider on a clock source
.include corner.sp
.include cells.sp

* supply ramp, and clock sources whose edges match the buffer's at the clk pin
vdd vdd 0 pwl(0 0 300p {vdd})
.include clock.sp
rclk clk_source clk 50
rclkb clkb_source clkb 50
xdivider clk clkb div8 div32 divr divr2 vdd 0 divider
cload_div8 div8 0 15f
cload_div32 div32 0 10f
cload_divr divr 0 20f
cload_divr2 divr2 0 20f

.option method=trap
.control
tran $step $stop uic
wrdata out.txt v(clk) v(div8) v(div32)
.endc
.end
