current_design calibration

# CLOCK
set period 250.0
create_clock -name clk -period $period [get_ports clk]
set_input_transition 1.0 [get_ports clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT ELECTRICAL
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 [get_ports {rst_n decision recal range pd}]
set_load 0.05 [all_outputs]

# OUTPUTS
# Every output must settle within 10 ns of the clock edge. The analog switches and the DAC
# then have the other 240 ns of the phase to settle.
set output_budget 10.0
set_output_delay -clock clk -max [expr {$period - $output_budget}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# DECISION
# The StrongARM decides within 5 ns of the rising edge of strobe, which leaves the logic
# within the output budget. decision can move as early as the edge itself.
set_input_delay -clock clk -max [expr {$output_budget + 5.0}] [get_ports decision]
set_input_delay -clock clk -min 0.0 [get_ports decision]

# RESET, RECAL, RANGE AND POWER-DOWN
# rst_n, recal, range and pd are asynchronous to clk and each goes through a two-flop
# synchroniser, so their paths keep a bound and no hold or removal check. pd also sets sleep
# at once, and the bound covers that path to the port as well.
set async_inputs [get_ports {rst_n recal range pd}]
set_input_delay -clock clk 0.0 $async_inputs
set_max_delay 10.0 -from $async_inputs
set_false_path -hold -from $async_inputs
