current_design pll_ctrl

# clocks
create_clock -name clk_ctl -period 16.0 [get_ports clk_ctl]

# Calibration can run the oscillator above its locked 8 GHz, so clk_cnt (oscillator / 128) is timed at
# 14 ns, an oscillator of 9.1 GHz.
create_clock -name clk_cnt -period 14.0 [get_ports clk_cnt]

# A 255 MHz reference shortens clk_ctl to 15.69 ns. The setup uncertainty holds those 0.31 ns and
# 0.09 ns of divider jitter.
set_clock_uncertainty -setup 0.4 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# The count of clk_cnt reaches clk_ctl only as a Gray code through two flops, and div_rstb releases
# the counter while clk_cnt is stopped.
set_clock_groups -asynchronous -group clk_ctl -group clk_cnt

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# port budgets from the mean clock arrival at the registers
source /opt/signoff/sdc.tcl
set ctl [at_mean_arrival clk_ctl]

# register port of the host on clk_ctl
set register_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set_input_delay {*}$ctl -max 8.0 $register_inputs
set_input_delay {*}$ctl -min 0.1 $register_inputs
set_output_delay {*}$ctl -max 4.0 [get_ports {reg_rdata[*]}]
set_output_delay {*}$ctl -min 0.0 [get_ports {reg_rdata[*]}]

# reset and phase_ok, each through two flops
set_input_delay {*}$ctl -max 8.0 [get_ports {rst_n phase_ok}]
set_input_delay {*}$ctl -min 0.1 [get_ports {rst_n phase_ok}]

# DR-8: the comparators decide within 2 ns of the falling edge of clk_ctl (row comparator_delay), and
# the next rising edge takes swing_lo and swing_hi, so the path is half a cycle.
set_input_delay {*}$ctl -clock_fall -max 2.0 [get_ports {swing_lo swing_hi}]
set_input_delay {*}$ctl -clock_fall -min 0.0 [get_ports {swing_lo swing_hi}]

# codes and flags to the analog blocks and the chip
set analog_outputs [get_ports {band[*] code[*] icp[*] preset pre_sel[*] bias_en div_rstb locked cal_fail}]
set_output_delay {*}$ctl -max 8.0 $analog_outputs
set_output_delay {*}$ctl -min 0.0 $analog_outputs
