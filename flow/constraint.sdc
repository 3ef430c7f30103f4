# ---------------------------------------------------------------------------
# constraint.sdc  sar_ctrl timing on the 1.2 V rail
# ---------------------------------------------------------------------------
# Times in ns and loads in pF, the units of the sg13g2 Liberty.

current_design sar_ctrl

# ABC reads the synthesis target from this line (the platform's config.mk).
set clk_period 833.33

# ---- clock ----
# Both edges are used: fire_n and sampt_n are falling-edge flip-flops, so the default waveform
# {0 T/2} times every rising-to-falling path in half a cycle. No exception removes that half.
create_clock -name clk -period $clk_period [get_ports clk]
# jitter for setup, margin for hold
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# on-chip variation, 5 % early and late on cells and nets
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# port groups
set clk_port [get_ports clk]
set det_inputs [get_ports {pm pap pan valid validm}]
set pin_inputs [get_ports {rst_n tap[*]}]
set dac_outputs [get_ports {dac[*] samp}]
set edge_outputs [get_ports {fire sampt}]
set result_outputs [get_ports {code[*] done flag ncomp[*] ninv[*] inv_total[*]}]

# drivers, the chip's clock buffer and the up-shifters' inverters
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $clk_port
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [concat $det_inputs $pin_inputs]

# one sg13g2 buffer and some wire on each output
set_load 0.010 [all_outputs]

# ---- inputs ----
# fire rises at the falling edge, and the adc bench's smallest capture margin (275.7 ns at ss)
# puts the last VALID 558 ns into the cycle, inside 70 % of it. The minimum is taken as 0, so the
# flow repairs hold against the tree's latency.
set_input_delay -clock clk -max [expr 0.70 * $clk_period] $det_inputs
set_input_delay -clock clk -min 0 $det_inputs
# rst_n and tap (a pin fixed at test) get a quarter cycle. rst_n reaches only the two flip-flops
# of its synchroniser, which resolves a release inside their recovery window.
set_input_delay -clock clk -max [expr 0.25 * $clk_period] $pin_inputs
set_input_delay -clock clk -min 0 $pin_inputs

# ---- outputs ----
# The DAC code and SAMP leave at a rising edge and must settle before fire rises at the next
# falling edge, so they are timed against that edge with the 300 ns settling budget outside.
set_output_delay -clock clk -clock_fall -max 300 $dac_outputs
set_output_delay -clock clk -clock_fall -min 0 $dac_outputs
# fire and sampt change at both clock edges (the XOR of a rising- and a falling-edge flip-flop),
# so they are timed against both, a quarter cycle outside each.
set_output_delay -clock clk -max [expr 0.25 * $clk_period] $edge_outputs
set_output_delay -clock clk -min 0 $edge_outputs
set_output_delay -clock clk -clock_fall -add_delay -max [expr 0.25 * $clk_period] $edge_outputs
set_output_delay -clock clk -clock_fall -add_delay -min 0 $edge_outputs
# results and counts, read at the rising edge, a quarter cycle outside
set_output_delay -clock clk -max [expr 0.25 * $clk_period] $result_outputs
set_output_delay -clock clk -min 0 $result_outputs
