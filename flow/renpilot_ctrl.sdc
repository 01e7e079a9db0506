current_design renpilot_ctrl

# CLOCK
set clk_period 100.0
create_clock -name CLK -period $clk_period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set control_inputs [list [get_ports RST_N] [get_ports RANGE_REQ] [get_ports TRIM_CODE*] [get_ports TRIM_LOAD]]
set control_outputs [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 $control_outputs

# Every control pin is asynchronous at its far end. The inputs meet synchronisers or are held
# around TRIM_LOAD, and the analog macro has no clock, so the delays are budgets of 30% of the period.
set_input_delay -clock CLK -max 30.0 $control_inputs
set_input_delay -clock CLK -min 0.0 $control_inputs
set_output_delay -clock CLK -max 30.0 $control_outputs
set_output_delay -clock CLK -min 0.0 $control_outputs
