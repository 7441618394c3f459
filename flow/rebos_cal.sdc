# REBOS calibration logic: constraints

current_design rebos_cal

# bench clock, 1 MHz
set clk_period 1000.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5 % derate, early and late, on cells and nets
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# ports: driven and loaded by the level shifters' standard-cell drivers
set inputs [get_ports {en skip bias_ok sign}]
set outputs [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_load 0.010 $outputs

set_input_delay -clock clk -max [expr 0.2 * $clk_period] [get_ports skip]
set_input_delay -clock clk -min 0.0 [get_ports skip]
set_output_delay -clock clk -max [expr 0.2 * $clk_period] $outputs
set_output_delay -clock clk -min 0.0 $outputs

# en (asynchronous reset), bias_ok and sign come asynchronously and each meets two
# flops: their wires keep a bound of a tenth of the period, and no hold check
set async_in [get_ports {en bias_ok sign}]
set_input_delay -clock clk 0.0 $async_in
set_max_delay [expr 0.1 * $clk_period] -ignore_clock_latency -from $async_in
set_false_path -hold -from $async_in
