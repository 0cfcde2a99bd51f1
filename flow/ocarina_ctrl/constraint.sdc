# ocarina_ctrl at 20 MHz inside the macro
current_design ocarina_ctrl

set period 50.0

# Clocks
create_clock -name clk -period $period [get_ports CLK]

# In a read SAE comes back from the replica about 0.6 ns after CLK rises (ff_hot, code 0), and
# up to about 1.8 ns after it (ss_cold, code 7). Its rising edge clocks the done flop, whose reset CLK
# has just released, so the clock is placed at the earliest return and the latency adds the rest.
create_clock -name sae -period $period -waveform [list 0.6 [expr {$period / 2 + 0.6}]] [get_ports SAE]
set_clock_latency -source -early 0.0 [get_clocks sae]
set_clock_latency -source -late 1.2 [get_clocks sae]

# Propagated once the tree is built
if { [info exists ::clock_tree_built] && $::clock_tree_built } {
  set_propagated_clock [all_clocks]
}

# act_dly keeps the input latches shut until precharge is back, so it only delays their
# opening edge, and it closes a loop through sel. The timer takes the latch enable from CLK
# alone, and the macro bench checks the ordering that act_dly guards.
set_disable_timing -from B -to X [get_cells latch_gate]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Inputs
# The latches are dont_touch, so no hold buffer can go in front of them: the host must hold
# A, D, CEN, WEN and RST_N for 1 ns after CLK rises at the pins.
set host_inputs [get_ports {A[*] D[*] CEN WEN RST_N}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_input_delay -clock clk -max 10.0 $host_inputs
set_input_delay -clock clk -min 1.0 $host_inputs

# Loads
# Gate capacitance of the macro's blocks on each line, with some route
set_load 0.020 [get_ports {a_q[*]}]
set_load 0.010 [get_ports {d_q[*]}]
set_load 0.050 [get_ports wl_en]
set_load 0.020 [get_ports rd_en]
set_load 0.130 [get_ports wr_en]
set_load 0.060 [get_ports pre_n]
set_load 0.070 [get_ports q_clr_n]

# Outputs
# Address and data settle before the next access, enables are low again before it, and
# precharge is back on 2 ns ahead of it, so that the bitlines and RBL are restored and SAE
# has fallen.
set_output_delay -clock clk 0.5 [get_ports {a_q[*] d_q[*] wl_en rd_en wr_en q_clr_n}]
set_output_delay -clock clk 2.0 [get_ports pre_n]
