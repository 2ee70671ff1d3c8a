# cts_trim: 10 kHz clock, slow and asynchronous inputs
# The flow reads the period for synthesis from this line's literal number.
set clk_period 100000.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# 5% on cells and wires
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# drivers outside the block
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk rst_n trim_start code_load code_in[*]}]
# HOTR comes from the output block's kit inverter
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports hot_raw]
# macro pins and core switches
set_load 0.02 [all_outputs]

# HOTR moves from the CLK pin's edge and is valid 3 us after it
set_input_delay -clock clk -max 3000.0 [get_ports hot_raw]
set_input_delay -clock clk -min 0.0 [get_ports hot_raw]

# The core's code switches must settle within 1 us of the edge,
# well ahead of the reset pulse. The MCU reads the rest as levels.
set_output_delay -clock clk -max [expr {$clk_period - 1000.0}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# Reset, the test floor's start and the MCU's code are asynchronous to CLK.
# They keep a bound from the pin to their registers, far inside a period,
# and no hold check against a clock they do not share.
set async_inputs [get_ports {rst_n trim_start code_load code_in[*]}]
set_max_delay 10.0 -ignore_clock_latency -from $async_inputs -to [all_registers]
set_false_path -hold -from $async_inputs
