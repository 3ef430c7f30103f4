# sar_ctrl timing constraints (architecture section 3): the 1.2 MHz frame clock on the 1.2 V rail.
# Read by the flow (SDC_FILE, and again after the clock tree: post_cts.tcl) and by sta.tcl at the
# slow and fast corners. Times in ns, loads in pF (the sg13g2 Liberty's units).

current_design sar_ctrl

# ABC reads the synthesis target from this line (the platform's config.mk).
set clk_period 833.33

# Both edges are used: fire_n and sampt_n are falling-edge flip-flops, so the default waveform
# {0 T/2} times every rising-to-falling path in half a cycle. No exception removes that half.
create_clock -name clk -period $clk_period [get_ports clk]
# An allowance for the frame clock's jitter (setup) and for hold.
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# On-chip variation: 5 % early and late on every cell and every net, clock and data paths alike.
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

set clk_port [get_ports clk]
set det_inputs [get_ports {pm pap pan valid validm}]
set pin_inputs [get_ports {rst_n tap[*]}]
set dac_outputs [get_ports {dac[*] samp}]
set edge_outputs [get_ports {fire sampt}]
set result_outputs [get_ports {code[*] done flag ncomp[*] ninv[*] inv_total[*]}]

# Drivers: the chip's clock buffer on clk; every other input comes from an sg13g2 inverter (the
# detectors' up-shifters drive one each, architecture section 3).
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $clk_port
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [concat $det_inputs $pin_inputs]

# Loads: each output drives one sg13g2 buffer (the switch drivers, the downstream logic) and some
# wire: 10 fF.
set_load 0.010 [all_outputs]

# Inputs. A comparison's cycle starts at a rising edge; fire rises at the falling edge and the
# detectors resolve after the lines' delay: the adc bench's smallest capture margin (275.7 ns at
# ss, VALID to the capturing edge) puts the last VALID 558 ns into the cycle, and 70 % of the cycle
# covers it. They change again only after fire falls at the capturing edge, but the minimum is
# taken as 0, so the flow repairs hold against the tree's latency.
set_input_delay -clock clk -max [expr 0.70 * $clk_period] $det_inputs
set_input_delay -clock clk -min 0 $det_inputs
# rst_n and tap (a pin fixed at test): a quarter cycle. rst_n reaches only the two flip-flops of
# its synchroniser, whose release is timed from a rising edge; a release inside their recovery
# window is the synchroniser's to resolve.
set_input_delay -clock clk -max [expr 0.25 * $clk_period] $pin_inputs
set_input_delay -clock clk -min 0 $pin_inputs

# Outputs. The DAC code and SAMP reach the DAC's switch drivers at a rising edge, and the DAC must
# settle before fire rises at the next falling edge: the DAC's settling budget is 300 ns (row
# dac_settle), so they are timed against the falling edge with 300 ns outside.
set_output_delay -clock clk -clock_fall -max 300 $dac_outputs
set_output_delay -clock clk -clock_fall -min 0 $dac_outputs
# fire and sampt each have an edge at either clock edge (the XOR of a rising- and a falling-edge
# flip-flop): they are timed against both, with a quarter cycle outside after each.
set_output_delay -clock clk -max [expr 0.25 * $clk_period] $edge_outputs
set_output_delay -clock clk -min 0 $edge_outputs
set_output_delay -clock clk -clock_fall -add_delay -max [expr 0.25 * $clk_period] $edge_outputs
set_output_delay -clock clk -clock_fall -add_delay -min 0 $edge_outputs
# The result and its counts go to logic on the same clock's rising edge: a quarter cycle outside.
set_output_delay -clock clk -max [expr 0.25 * $clk_period] $result_outputs
set_output_delay -clock clk -min 0 $result_outputs
