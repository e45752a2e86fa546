current_design dac_decoder

set clk_period 5.0

# clock_buffer, clk to ck at the core's clk pin, from signoff sim bench/design.toml clock_delay
# on 2026-12-21: rise and fall 248.2 and 246.5 ps at fast_hot, 359.3 and 325.2 ps at slow_cold.
# ck is high 8.0 ps over half the period at fast_hot and 24.2 ps under at slow_cold. Its 10 to 90 %
# rise time at slow_cold, 213.6 ps, stands in for the liberty's 20 to 80 % slew.
set clock_delay_min 0.246
set clock_delay_max 0.360
set duty_error 0.025
set ck_transition 0.214

# the cell latch's setup and hold are margins, not characterized
set latch_setup 0.2
set latch_hold 0.1

# datasheet setup and hold of code at clk, and the reset bound
set code_setup 1.5
set code_hold 1.5
set reset_bound 2.0

# clock
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_latency -source -min $clock_delay_min [get_clocks clk]
set_clock_latency -source -max $clock_delay_max [get_clocks clk]
set_input_transition $ck_transition [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {code[*] rst_n}]
set_load 0.026 [all_outputs]

# the host launches code at clk, ahead of clock_buffer, so its launch takes no source latency
set_input_delay -clock clk -max [expr {$clk_period - $code_setup}] -source_latency_included [get_ports {code[*]}]
set_input_delay -clock clk -min $code_hold -source_latency_included [get_ports {code[*]}]

# the latches open when ck falls and close when it rises. One latency range serves both corners,
# so these checks also pay the 0.114 ns between the least and greatest clock_buffer delay.
set_output_delay -clock clk -clock_fall -max [expr {$latch_setup + $duty_error}] [all_outputs]
set_output_delay -clock clk -min [expr {-$latch_hold}] -add_delay [all_outputs]

# asynchronous reset: a bound to every register, and no removal check
set_input_delay 0 -clock clk -source_latency_included [get_ports rst_n]
set_max_delay $reset_bound -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# derate
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05
