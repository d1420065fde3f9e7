# Test logic constraints

# Periods
# The flow repairs at the fast corner's 3.0 ns. Timing at the slow corner
# sets div8_period to 4.0 before reading this file.
if {![info exists ::div8_period]} {
    set ::div8_period 3.0
}
set ref_period 100.0
set crossing_bound 2.0

# Clocks
create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name clk_div8 -period $::div8_period [get_ports clk_div8]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Ports
# rst_n is timed into the clk_div8 registers as well, where the nearest
# clk_div8 edge can follow a ref_clk edge by 1 ns at 3.0 ns. The inputs
# must therefore settle within 0.5 ns of ref_clk.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 [all_inputs]
set_load 0.01 [all_outputs]
set_input_delay -clock ref_clk -max 0.5 [get_ports {rst_n test_en}]
set_input_delay -clock ref_clk -min 0.1 [get_ports {rst_n test_en}]
set_output_delay -clock ref_clk -max 10.0 [get_ports {scan_out gate}]
set_output_delay -clock ref_clk -min 0.0 [get_ports {scan_out gate}]

# Crossings
# Only the first stage of each synchroniser is excepted. The load of count
# into frame happens only while the returned gate is low and count is still,
# but it is timed between the two clocks as the timer finds it.

# Asynchronous test_en
# The tester raises test_en with no timing relation to ref_clk, and
# test_en_sync[0] resolves it. Only the wire to that stage is bounded, and
# hold is not checked.
set_max_delay $crossing_bound -from [get_ports test_en] -to [get_pins {test_en_sync[0]*/D}]
set_false_path -hold -from [get_ports test_en] -to [get_pins {test_en_sync[0]*/D}]

# Gate into clk_div8
# gate leaves the ref_clk domain and is caught by gate_sync[0] on clk_div8,
# which runs from the VCO with no phase relation to ref_clk. The bound
# keeps the crossing shorter than one clk_div8 period.
set_max_delay $crossing_bound -ignore_clock_latency -from [get_pins {gate$*/CLK}] -to [get_pins {gate_sync[0]*/D}]
set_false_path -hold -from [get_pins {gate$*/CLK}] -to [get_pins {gate_sync[0]*/D}]

# Returned gate into ref_clk
# gate_sync[2] comes back on clk_div8 and is caught by return_sync[0] on
# ref_clk, with the same bound for the same reason.
set_max_delay $crossing_bound -ignore_clock_latency -from [get_pins {gate_sync[2]*/CLK}] -to [get_pins {return_sync[0]*/D}]
set_false_path -hold -from [get_pins {gate_sync[2]*/CLK}] -to [get_pins {return_sync[0]*/D}]
