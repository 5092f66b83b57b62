current_design perlite_logic

# clocks at the ports
# Before lock ckr can run at 6 ns, since ref_path's sampling phase on div8 is arbitrary.
create_clock -name ckr -period 6.0 [get_ports ckr]
create_clock -name div8 -period 2.0 [get_ports div8]
create_clock -name div32 -period 8.0 [get_ports div32]
create_clock -name refb -period 8.0 [get_ports refb]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_input_transition 0.15 [all_inputs]
set_load 0.01 [all_outputs]

# tdc code into q_sample
# The capture register holds the code from 3.4 ns after refb until the next conversion, and ckr rises 4 to
# 6 ns after refb, so the code settles 0.6 ns before ckr and holds at least 2 ns after it.
set tdc_code [get_ports {q[*]}]
set_input_delay -clock ckr -max [expr {6.0 - 0.6}] $tdc_code
set_input_delay -clock ckr -min 2.0 $tdc_code

# codes to the dco and tdc
# Every code settles within 2 ns of ckr, a third of its period, so the DCO and TDC take each step early
# in the reference period.
set ckr_outputs [get_ports {band[*] fine[*] sd tdc_cal[*] cal_fail sdo}]
set_output_delay -clock ckr -max [expr {6.0 - 2.0}] $ckr_outputs
set_output_delay -clock ckr -min 0.0 $ckr_outputs

# asynchronous inputs
# rst_n and por assert at once and each domain's reset_sync releases them.
set_false_path -from [get_ports {rst_n por}]
# ref_sync, sck, csn and sdi are levels that meet two-flop synchronisers on div8 and ckr.
set_false_path -from [get_ports {ref_sync sck csn sdi}]

# status outputs
# gate_en, lock, lor and mon_err are gates of div8, refb and ckr flops. The output gate synchronises gate_en
# on its own clock, and the pins are read as levels.
set_false_path -to [get_ports {gate_en lock lor mon_err}]

# crossings, each into the first flop of a sync2
proc crossing {launch capture period} {
  set_max_delay -ignore_clock_latency -from $launch -to $capture $period
  set_false_path -hold -from $launch -to $capture
}

# Each gray count reaches its synchroniser within one period of its own clock, so its bits skew by less than
# one count.
crossing [get_cells u_div8_count.u_counter.gray*] [get_cells u_div8_count.u_sync.meta*] 2.0
crossing [get_cells u_monitor.u_count.u_counter.gray*] [get_cells u_monitor.u_count.u_sync.meta*] 8.0
crossing [get_cells u_watchdog.div_gray*] [get_cells u_watchdog.u_sync.meta*] 8.0

# single levels, within one period of the capturing clock
crossing [get_clocks {div8 refb}] [get_cells u_to_ckr.meta*] 6.0
crossing [get_clocks ckr] [get_cells u_to_div8.meta*] 2.0

# loss of reference or dco into the hold reset
# lor and the watchdog's dead clear u_hold at once, and its two flops release hold_n on ckr.
set_false_path -from [get_clocks {div8 refb}] -to [get_pins u_hold.*/RESET_B]
