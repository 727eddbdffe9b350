# cf_cal: one 80 kHz clock; times in ns, loads in pF
current_design cf_cal

set clk_period 12500.0
set clk_io_fraction 0.2

create_clock -name clk -period $clk_period [get_ports clk]

# rst_n comes from the power-on reset, asynchronous to clk. Its assertion is
# not timed; its input delay bounds the release, so that recovery and removal
# at the registers are checked as for a release that follows a clk edge.
set data_inputs [all_inputs -no_clocks]

set_input_delay [expr {$clk_period * $clk_io_fraction}] -clock clk $data_inputs
set_output_delay [expr {$clk_period * $clk_io_fraction}] -clock clk [all_outputs]

# drive and load of the analog neighbours
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $data_inputs
set_load 0.01 [all_outputs]
