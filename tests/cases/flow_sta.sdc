###############################################################################
# Created by write_sdc
###############################################################################
current_design sar_ctrl
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 833.3300 [get_ports {clk}]
set_clock_uncertainty -setup 0.2000 clk
set_clock_uncertainty -hold 0.0500 clk
set_driving_cell -lib_cell sg13g2_inv_1 -pin {Y} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {pap}]
set_driving_cell -lib_cell sg13g2_inv_1 -pin {Y} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {pm}]
set_driving_cell -lib_cell sg13g2_inv_1 -pin {Y} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {rst_n}]
set_driving_cell -lib_cell sg13g2_inv_1 -pin {Y} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {valid}]
set_driving_cell -lib_cell sg13g2_inv_1 -pin {Y} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {tap[1]}]
set_driving_cell -lib_cell sg13g2_inv_1 -pin {Y} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {tap[0]}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
###############################################################################
# Design Rules
###############################################################################
