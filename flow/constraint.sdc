current_design pll_ctrl

# CLOCKS
create_clock -name ref_clk -period 10.0 [get_ports ref_clk]

# The divided clock at its fastest, 2.02 GHz at ff and -40 C over 8
create_clock -name div_clk -period 3.9 [get_ports div_clk]

# GRAY COUNT CROSSING
# The Gray count is the only signal from div_clk to ref_clk, and it is taken
# on the falling edge of ref_clk. Each bit is bounded by one divided period
# without clock latency, so at most one bit moves at a capture whatever the
# phase of the clocks. It has no hold check.
set_max_delay 3.9 -ignore_clock_latency -from [get_clocks div_clk] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks div_clk] -to [get_clocks ref_clk]

# The synchroniser's second stage takes the falling-edge capture on the next
# rising edge. That half cycle is the resolution time and is timed as one.

# MOVE CROSSING
# Two signals cross from ref_clk into div_clk. The toggles of align_move are
# taken by the synchroniser move_sync, and only one bit toggles for a move.
# Each bit is bounded by one divided period without clock latency, so that a
# toggle is taken on the first divided edge after its reference edge, or on
# the second when a divided edge falls within its delay. The synchroniser
# resolves a toggle that arrives at the capture edge, so there is no hold
# check.
set_max_delay 3.9 -ignore_clock_latency -from [get_clocks ref_clk] -to [get_clocks div_clk]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks div_clk]

# The other is the release of the reset of the div_clk flops, which is
# harmless at any time, because the count is only checked in increments and
# align_move is still at its reset value.
set_false_path -from [get_clocks ref_clk] -through [get_pins -hierarchical */RESET_B] -to [get_clocks div_clk]

# RESET
set_false_path -from [get_ports rst_n]

# INPUTS
# lead comes from the detector's retiming flop on the falling edge of ref
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports {lead reg_we reg_addr* reg_wdata*}]
set_input_delay 1.0 -clock ref_clk -clock_fall [get_ports lead]
set_input_delay 2.0 -clock ref_clk [get_ports {reg_we reg_addr* reg_wdata*}]

# OUTPUTS
# Code, band, tracking word and the base program of ratio must settle within
# 4 ns of the edge, because the DAC's settling counts in the loop's latency
# and a hop moves the tracking word on the same edge as the code.
set_load 0.02 [all_outputs]
set_output_delay 6.0 -clock ref_clk [get_ports {code* band* track* ratio*}]
set_output_delay 2.0 -clock ref_clk [get_ports {bias_en locked cal_fail reg_rdata*}]

# A move's step reaches ratio from the div_clk flops of the program and must
# settle within 3.0 ns of the divided edge at the port, ahead of the divider
# cells' readings (about 6.5 ns after it at N = 10). The output delay leaves
# 3.0 ns of the fastest divided period. The step is not timed against ref_clk,
# and the programs registered on ref_clk change only at a CTRL write, which
# starts the loop cold, so they are not timed against div_clk.
set_output_delay [expr {3.9 - 3.0}] -clock div_clk -add_delay [get_ports ratio*]
set_false_path -from [get_clocks div_clk] -through [get_ports ratio*] -to [get_clocks ref_clk]
set_false_path -from [get_clocks ref_clk] -through [get_ports ratio*] -to [get_clocks div_clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
